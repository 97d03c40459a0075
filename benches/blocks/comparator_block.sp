comparator block testbench
* ============================================================================
* comparator_block.sp   Block testbench for the StrongARM comparator
* ============================================================================

.options method=gear reltol=1e-4

* ---------------------------------------------------------------- supplies
* The clock driver, the loads and the second comparator run from VAUX so that
* VDUT carries only the current of the block under test.
VDUT    DUTSRC 0      {vlogic}
RDUT    DUTSRC VDD12  1
VAUX    VAUX   0      {vlogic}

* ---------------------------------------------------------------- clock
VCK     CKSRC  0      PULSE(0 {vlogic} 5n 100p 100p 4.9n 10n)
XDRV    CLK    CKSRC  VAUX 0  sg13g2_buf_2

* ---------------------------------------------------------------- reference
VREFSRC REFSRC 0      1.0
RREF    REFSRC VREF   1k

* ---------------------------------------------------------------- sensed rail
* Each new level is applied 3 ns before the CLK edge that compares it.
VSNS    SNSSRC 0  PWL(
+      0 1.050     12n 1.050   12.1n 0.950     22n 0.950
+  22.1n 1.001     32n 1.001   32.1n 0.999     42n 0.999
+  42.1n 1.001     52n 1.001   52.1n 0.999     62n 0.999
+  62.1n 1.050     72n 1.050   72.1n 0.999     82n 0.999
+  82.1n 0.950     92n 0.950   92.1n 1.001    102n 1.001
+ 102.1n 1.003    112n 1.003  112.1n 0.997    122n 0.997
+ 122.1n 1.003    132n 1.003  132.1n 0.997    142n 0.997
+ 142.1n 1.003    152n 1.003  152.1n 0.997    162n 0.997
+ 162.1n 1.003    172n 1.003  172.1n 0.997    182n 0.997
+ 182.1n 1.003    192n 1.003  192.1n 0.997 )
RSNS    SNSSRC VSENSE 0.1
XCSNS   VSENSE 0      cap_cmim w=816.5u l=816.5u

* ---------------------------------------------------------------- device under test
XDUT    VDD12  0      CLK VSENSE VREF REQ comparator
XLOAD   REQBUF REQ    VAUX 0  sg13g2_buf_1
XWREQ   REQ    0      cparasitic c=10f

* ---------------------------------------------------------------- second comparator
VANASRC ANASRC 0      1.0
RANA    ANASRC VANA   0.1
XCANA   VANA   0      cap_cmim w=1154.7u l=1154.7u
XCMPA   VAUX   0      CLK VANA VREF REQA comparator
XLOADA  REQABUF REQA  VAUX 0  sg13g2_buf_1
XWREQA  REQA   0      cparasitic c=10f

.control
save v(clk) v(req) v(vdd12) i(vdut) v(xdut.vref_filt)
tran 5p 206n

* overdrive of VSENSE over VREF per cycle, in mV
compose overdrive values 50 (-50) 1 (-1) 1 (-1) 50 (-1) (-50) 1 3 (-3) 3 (-3) 3 (-3) 3 (-3) 3 (-3)

meas tran vsupply find v(vdd12) at=1n
let vhalf = vsupply/2
let errors = 0
let delay_1mv_max_ns = 0
let delay_50mv_max_ns = 0
let precharge_glitch_mv = 0
let previous = 0

* ---------------------------------------------------------------- per cycle checks
let k = 0
while k < 20
  let start    = 4.5e-9 + k*10e-9
  let finish   = start + 9.8e-9
  let check    = start + 9.3e-9
  let holdfrom = start + 5.6e-9
  let holdto   = start + 10.55e-9
  meas tran tclk when v(clk)=$&vhalf rise=1 from=$&start
  meas tran vreq find v(req) at=$&check
  meas tran reqhigh max v(req) from=$&holdfrom to=$&holdto
  meas tran reqlow min v(req) from=$&holdfrom to=$&holdto
  let wanted  = overdrive[k] lt 0
  let decided = vreq gt vhalf
  let errors  = errors + abs(decided - wanted)
  let swing   = 1000*(reqhigh - reqlow)
  if swing gt precharge_glitch_mv
    let precharge_glitch_mv = swing
  end
  if (k gt 0) and (wanted ne previous) and (decided eq wanted)
    meas tran treq when v(req)=$&vhalf cross=1 from=$&start to=$&finish
    let delay = 1e9*(treq - tclk)
    if (abs(overdrive[k]) eq 1) and (delay gt delay_1mv_max_ns)
      let delay_1mv_max_ns = delay
    end
    if (abs(overdrive[k]) eq 50) and (delay gt delay_50mv_max_ns)
      let delay_50mv_max_ns = delay
    end
  end
  let previous = wanted
  let k = k + 1
end

* ---------------------------------------------------------------- power and reference
meas tran iavg avg i(vdut) from=104.5n to=204.5n
meas tran refhigh max v(xdut.vref_filt) from=104.5n to=204.5n
meas tran reflow min v(xdut.vref_filt) from=104.5n to=204.5n
meas tran refsample find v(xdut.vref_filt) at=$&tclk
let power_uw            = -1e6*iavg*vsupply
let vref_filt_ripple_mv = 1000*(refhigh - reflow)
let vref_filt_offset_mv = 1000*(refsample - 1.0)

print errors delay_1mv_max_ns delay_50mv_max_ns power_uw precharge_glitch_mv vref_filt_ripple_mv vref_filt_offset_mv
.endc

.end
