cell pulse testbench
* ============================================================================
* cell_pulse.sp   Charge and energy of a cell pulse, and the core at rest
* ============================================================================

.include $ROOT/benches/harness.spice

.param vdd=2.4 vlogic=1.2

* ---------------------------------------------------------------- supplies
VINPUT   VINSRC   0 {vdd}
XVIN     VINSRC   VIN 0 input_rail
VLOGIC   LOGICSRC 0 {vlogic}
XVLOG    LOGICSRC VDD12 logic_rail

* ---------------------------------------------------------------- inputs
* The core rests for 30 ns. Then an 80 ns pattern repeats: one-cell pulses
* in every second cycle, the cells taking turns, two to VDIG and two to
* VANA, so each cell runs one series and one parallel pulse a period and SEL
* changes every second pulse, as at the 2:1 load of the efficiency
* testbench. Every input changes 0.45 ns after the cycle's edge.
VSEN   ENSRC  0 {vlogic}
VSGA   GASRC  0 PULSE(0 {vlogic} 30.45n 0.1n 0.1n 9.9n 40n)
VSGB   GBSRC  0 PULSE(0 {vlogic} 50.45n 0.1n 0.1n 9.9n 40n)
VSPA   PASRC  0 PULSE(0 {vlogic} 30.45n 0.1n 0.1n 39.9n 80n)
VSPB   PBSRC  0 PULSE(0 {vlogic} 50.45n 0.1n 0.1n 39.9n 80n)
VSSEL  SELSRC 0 PULSE({vlogic} 0 70.45n 0.1n 0.1n 39.9n 80n)
XBEN   EN  ENSRC  VDD12 0 sg13g2_buf_2
XBPA   PA  PASRC  VDD12 0 sg13g2_buf_2
XBPB   PB  PBSRC  VDD12 0 sg13g2_buf_2
XBGA   GA  GASRC  VDD12 0 sg13g2_buf_2
XBGB   GB  GBSRC  VDD12 0 sg13g2_buf_2
XBSEL  SEL SELSRC VDD12 0 sg13g2_buf_2

* ---------------------------------------------------------------- outputs
* Both outputs are held at 1.0 V, so the charge of the pulses is the
* integral of the two source currents.
VDIG   VDIG 0 1.0
VANA   VANA 0 1.0

* ---------------------------------------------------------------- core
XCORE  VIN VDD12 0 EN PA PB GA GB SEL VDIG VANA power_core

* The plates float between open switches while the core rests, so every
* node gets 1 Tohm to ground, as in the gate drive testbench.
.nodeset v(xcore.topa)=1.2 v(xcore.bota)=0 v(xcore.topb)=1.2 v(xcore.botb)=0

.options method=gear reltol=1e-3 rshunt=1e12

.control
set num_threads=1
save i(vdig) i(vana) i(vinput) i(vlogic) v(vinsrc) v(logicsrc)
tran 20p 431n 0 100p
let vin_power   = -v(vinsrc) * i(vinput)
let logic_power = -v(logicsrc) * i(vlogic)

* ---------------------------------------------------------------- rest
meas tran vin_level  avg v(vinsrc)    from=10n to=30n > /dev/null
meas tran rest_vin   avg vin_power    from=10n to=30n > /dev/null
meas tran rest_logic avg logic_power  from=10n to=30n > /dev/null
let rest_vin_uw   = rest_vin * 1e6
let rest_logic_uw = rest_logic * 1e6

* ---------------------------------------------------------------- pulses
* The plates reach their periodic swing within three periods, and the next
* two hold eight pulses.
meas tran charge_dig  integ i(vdig)      from=270.45n to=430.45n > /dev/null
meas tran charge_ana  integ i(vana)      from=270.45n to=430.45n > /dev/null
meas tran pulse_vin   integ vin_power    from=270.45n to=430.45n > /dev/null
meas tran pulse_logic integ logic_power  from=270.45n to=430.45n > /dev/null
let charge          = charge_dig + charge_ana
let pulse_charge_pc = charge / 8 * 1e12
let pulse_vin_pj    = (pulse_vin - rest_vin * 160n - vin_level * charge / 2) / 8 * 1e12
let pulse_logic_pj  = (pulse_logic - rest_logic * 160n) / 8 * 1e12
print rest_vin_uw rest_logic_uw pulse_charge_pc pulse_vin_pj pulse_logic_pj
.endc

.end
