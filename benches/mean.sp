* scsido mean testbench: VANA mean at light and full load, VDIG at 1.2 mA

.include $ROOT/spice/scsido.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/settled.spice

.param vdd=2.4 vlogic=1.2 iana=0.0008

* ---------------------------------------------------------------- supplies
VINPUT  vinsource    0 {vdd}
VLOGIC  vlogicsource 0 {vlogic}
VREFER  refsource    0 1.0
XVIN    vinsource    vin   0 input_rail
XVLOG   vlogicsource vdd12   logic_rail
XVREF   refsource    vref    reference_source

* ---------------------------------------------------------------- clock and enable
* EN rises 2.5 ns after the first rising clock edge, away from both edges.
VCLOCK  clocksource  0 pulse(0 {vlogic} 0 100p 100p 4.9n 10n)
VENABLE enablesource 0 pwl(0 0 2.5n 0 2.6n {vlogic})
XBCLK   clk clocksource  vlogicsource 0 sg13g2_buf_2
XBEN    en  enablesource vlogicsource 0 sg13g2_buf_2

* ---------------------------------------------------------------- converter
* The meters sit between the pins and the output capacitors, so they read
* the charge that the converter delivers.
XDUT      vin vdd12 0 digpin anapin vref clk en scsido
VMETERDIG digpin vdig 0
VMETERANA anapin vana 0
XCOUT     vdig vana 0 output_capacitors

* ---------------------------------------------------------------- loads
VSETDIG   setdig 0 1.2
VSETANA   setana 0 {1000*iana}
XLOADDIG  vdig   0 setdig load_model
XLOADANA  vana   0 setana load_model

* The step is held to 100 ps. With 200 ps it grew to 150 ps inside a
* comparator regeneration, and about one run in ten then stopped with
* "timestep too small" (design failures, section 7).
.options method=trap reltol=1e-3 vntol=1e-5 abstol=1e-8
.tran 20p 2.15u 0 100p

.control
set xtrtol=2
save v(vdig) v(vana) v(vdd12) v(xdut.ga) v(xdut.gb) v(xdut.sel) v(xdut.reqdi) v(xdut.reqai)
run
linearize v(vdig) v(vana) v(vdd12) v(xdut.ga) v(xdut.gb) v(xdut.sel) v(xdut.reqdi) v(xdut.reqai)
set wr_singlescale
set wr_vecnames
wrdata mean.dat v(vdig) v(vana) v(vdd12) v(xdut.ga) v(xdut.gb) v(xdut.sel) v(xdut.reqdi) v(xdut.reqai)
.endc

.end
