quiescent testbench
* ============================================================================
* quiescent.sp   VDD12 power of the comparators and the clock
* ============================================================================

.include $ROOT/benches/harness.spice

.param vdd=2.4 vlogic=1.2

* ---------------------------------------------------------------- supplies
VLOGIC   LOGICSRC 0 {vlogic}
XVLOG    LOGICSRC VDD12 logic_rail
VREFER   REFSRC   0 1.0
XVREF    REFSRC   VREF reference_source

* ---------------------------------------------------------------- clock and enable
VCLOCK  CLKSRC 0 pulse(0 {vlogic} 0 100p 100p 4.9n 10n)
VSEN    ENSRC  0 {vlogic}
XBCLK   CLKI   CLKSRC VDD12 0 sg13g2_buf_4
XBEN    ENI    ENSRC  VDD12 0 sg13g2_buf_2

* ---------------------------------------------------------------- comparators
* Each output crosses VREF by 10 mV between comparisons, VDIG every third
* cycle and VANA every second, about as often as their requests change at
* 1.5 mA, so the latches and request buffers switch as in operation.
VDIG    VDIG 0 pulse(0.99 1.01 7n 0.5n 0.5n 29.5n 60n)
VANA    VANA 0 pulse(0.99 1.01 7n 0.5n 0.5n 19.5n 40n)
* The comparators take VDD12 through a meter of their own.
VMCMP   VDD12 VDD12CMP 0
XCMPD   VDD12CMP 0 CLKI VDIG VREF REQD comparator
XCMPA   VDD12CMP 0 CLKI VANA VREF REQA comparator
XBRQD   REQDI REQD VDD12 0 sg13g2_buf_1
XBRQA   REQAI REQA VDD12 0 sg13g2_buf_1

* ---------------------------------------------------------------- wire loads
XWCK    CLKI 0 cparasitic c=60f
XWEN    ENI  0 cparasitic c=40f
XWRD    REQD 0 cparasitic c=10f
XWRA    REQA 0 cparasitic c=10f

.options method=gear reltol=1e-3

.control
set num_threads=1
save i(vlogic) v(logicsrc) i(vmcmp) v(vdd12)
tran 20p 140n 0 100p
let logic_power = -v(logicsrc) * i(vlogic)
let comparator_power = v(vdd12) * i(vmcmp)

* The first two cycles start the comparators from their operating point, and
* the window holds whole periods of both inputs.
meas tran clock_logic avg logic_power      from=20n to=140n > /dev/null
meas tran comparators avg comparator_power from=20n to=140n > /dev/null
let clock_logic_uw = clock_logic * 1e6
let comparators_uw = comparators * 1e6
print clock_logic_uw comparators_uw
.endc

.end
