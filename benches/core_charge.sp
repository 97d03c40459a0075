core charge testbench
* ============================================================================
* core_charge.sp   Charge of one cell pulse into VDIG
* ============================================================================

.include $ROOT/benches/harness.spice

.param vdd=2.4 vlogic=1.2

* ---------------------------------------------------------------- supplies
VINPUT   VINSRC   0 {vdd}
XVIN     VINSRC   VIN 0 input_rail
VLOGIC   LOGICSRC 0 {vlogic}
XVLOG    LOGICSRC VDD12 logic_rail

* ---------------------------------------------------------------- inputs
* Cell A alone serves VDIG and changes phase 0.5 ns after every falling clock
* edge, so each 10 ns cycle is one pulse. Cell B stays idle in its parallel
* phase.
VSEN   ENSRC  0 {vlogic}
VSPA   PASRC  0 PULSE(0 {vlogic} 5.45n 0.1n 0.1n 9.9n 20n)
VSPB   PBSRC  0 0
VSGA   GASRC  0 {vlogic}
VSGB   GBSRC  0 0
VSSEL  SELSRC 0 {vlogic}
XBEN   EN  ENSRC  VDD12 0 sg13g2_buf_2
XBPA   PA  PASRC  VDD12 0 sg13g2_buf_2
XBPB   PB  PBSRC  VDD12 0 sg13g2_buf_2
XBGA   GA  GASRC  VDD12 0 sg13g2_buf_2
XBGB   GB  GBSRC  VDD12 0 sg13g2_buf_2
XBSEL  SEL SELSRC VDD12 0 sg13g2_buf_2

* ---------------------------------------------------------------- outputs
* Both outputs are held at 1.0 V, so the charge of a pulse is the integral of
* the VDIG source current.
VDIG   VDIG 0 1.0
VANA   VANA 0 1.0

* ---------------------------------------------------------------- core
XCORE  VIN VDD12 0 EN PA PB GA GB SEL VDIG VANA power_core

* The operating point is seeded with the plates near the middle of their
* periodic swing. Held there by .ic, it failed to converge at tt once the
* cells had 105 pF.
.nodeset v(xcore.topa)=1.2 v(xcore.bota)=0 v(xcore.topb)=1.2 v(xcore.botb)=0

* Every node gets 1 Tohm to ground, because the operating point at tt failed
* once the gate drive's conduction path was resized.
.options method=gear reltol=1e-3 rshunt=1e12

.control
set num_threads=1
save i(vdig) v(pa)
tran 20p 66n 0 100p

* ---------------------------------------------------------------- figures
* Cycles 1 to 4 bring the capacitor to its periodic swing. The figure is the
* mean of the last two pulses, one series and one parallel.
meas tran charge integ i(vdig) from=45.5n to=65.5n > /dev/null
let charge_pc = charge / 2 * 1e12
print charge_pc
.endc

.end
