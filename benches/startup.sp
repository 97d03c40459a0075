* scsido startup testbench: VIN first, then VDD12, then enable

.include $ROOT/spice/scsido.spice
.include $ROOT/benches/harness.spice

.param vdd=2.4 vlogic=1.2 load=1

* VIN ramps from 0.05 to 0.15 us and VDD12 from 0.25 to 0.3 us. EN rises
* at 0.4 us, between clock edges, and the run ends 1.6 us later. load
* scales both loads from full (1) to none (0).

* ---------------------------------------------------------------- supplies
VINPUT  vinsource    0 pwl(0 0 0.05u 0 0.15u {vdd})
VLOGIC  vlogicsource 0 pwl(0 0 0.25u 0 0.3u {vlogic})
VREFER  refsource    0 1.0
XVIN    vinsource vin 0 input_rail
XVLOG   vlogicsource vdd12 logic_rail
XVREF   refsource vref reference_source

* ---------------------------------------------------------------- clock and enable
VCLOCK  clocksource  0 pulse(0 {vlogic} 0 100p 100p 4.9n 10n)
VENABLE enablesource 0 pwl(0 0 0.4025u 0 0.4035u {vlogic})
XBCLK   clk clocksource  vlogicsource 0 sg13g2_buf_2
XBEN    en  enablesource vlogicsource 0 sg13g2_buf_2

* ---------------------------------------------------------------- converter
XDUT      vin vdd12 0 vdig vana vref clk en scsido
XCOUT     vdig vana 0 output_capacitors

* ---------------------------------------------------------------- loads
VSETDIG   setdig 0 {1.2*load}
VSETANA   setana 0 {0.8*load}
XLOADDIG  vdig   0 setdig load_model
XLOADANA  vana   0 setana load_model

* The step is held to 100 ps. With 200 ps it grew to 150 ps inside a
* comparator regeneration, and about one run in ten then stopped with
* "timestep too small" (design failures, section 7).
.options method=trap reltol=1e-3 vntol=1e-5 abstol=1e-8
.tran 20p 2.0u 0 100p

.control
set xtrtol=2
save v(vdig) v(vana) i(vinput) v(xdut.ga) v(xdut.gb) v(xdut.sel)
run
linearize v(vdig) v(vana) i(vinput) v(xdut.ga) v(xdut.gb) v(xdut.sel)
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdig) v(vana) i(vinput) v(xdut.ga) v(xdut.gb) v(xdut.sel)
.endc

.end
