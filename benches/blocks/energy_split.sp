energy split testbench
* ============================================================================
* energy_split.sp   Switching energy of a cell pulse split by cause
* ============================================================================

.include $ROOT/benches/harness.spice

.param vdd=2.4 vlogic=1.2

* ---------------------------------------------------------------- supplies
* The gate drive, the power stage and the kit buffers each take their supply
* through a meter of their own.
VINPUT  VINSRC   0 {vdd}
XVIN    VINSRC   VIN 0 input_rail
VLOGIC  LOGICSRC 0 {vlogic}
XVLOG   LOGICSRC VDD12 logic_rail
VMVIN   VIN      VINDRIVE   0
VMSTAGE VIN      VINSTAGE   0
VMVDD   VDD12    VDD12DRIVE 0
VMBUF   VDD12    VDD12BUF   0

* ---------------------------------------------------------------- inputs
* The pattern of the cell pulse testbench: 30 ns at rest, then one-cell
* pulses in every second cycle, the cells taking turns, two to VDIG and two
* to VANA in each 80 ns.
VSEN   ENSRC  0 {vlogic}
VSGA   GASRC  0 PULSE(0 {vlogic} 30.45n 0.1n 0.1n 9.9n 40n)
VSGB   GBSRC  0 PULSE(0 {vlogic} 50.45n 0.1n 0.1n 9.9n 40n)
VSPA   PASRC  0 PULSE(0 {vlogic} 30.45n 0.1n 0.1n 39.9n 80n)
VSPB   PBSRC  0 PULSE(0 {vlogic} 50.45n 0.1n 0.1n 39.9n 80n)
VSSEL  SELSRC 0 PULSE({vlogic} 0 70.45n 0.1n 0.1n 39.9n 80n)
XBEN   EN  ENSRC  VDD12BUF 0 sg13g2_buf_2
XBPA   PA  PASRC  VDD12BUF 0 sg13g2_buf_2
XBPB   PB  PBSRC  VDD12BUF 0 sg13g2_buf_2
XBGA   GA  GASRC  VDD12BUF 0 sg13g2_buf_2
XBGB   GB  GBSRC  VDD12BUF 0 sg13g2_buf_2
XBSEL  SEL SELSRC VDD12BUF 0 sg13g2_buf_2
XWEN   EN  0 cparasitic c=40f
XWPA   PA  0 cparasitic c=40f
XWPB   PB  0 cparasitic c=40f
XWGA   GA  0 cparasitic c=40f
XWGB   GB  0 cparasitic c=40f
XWSEL  SEL 0 cparasitic c=60f

* ---------------------------------------------------------------- core
* power_core's three blocks, with a meter in every switch gate line.
XDRIVE VINDRIVE VDD12DRIVE 0 EN PA PB GA GB SEL
+      D1A D4A D1B D4B D2DA D3DA D2DB D3DB D2AA D3AA D2AB D3AB gate_drive
XSTAGE VINSTAGE 0 TOPA BOTA TOPB BOTB G1A G4A G1B G4B power_stage
XDEMUX TOPA BOTA TOPB BOTB VDIG VANA 0
+      G2DA G3DA G2DB G3DB G2AA G3AA G2AB G3AB demux

VM1A  D1A  G1A  0
VM1B  D1B  G1B  0
VM4A  D4A  G4A  0
VM4B  D4B  G4B  0
VM2DA D2DA G2DA 0
VM2DB D2DB G2DB 0
VM2AA D2AA G2AA 0
VM2AB D2AB G2AB 0
VM3DA D3DA G3DA 0
VM3DB D3DB G3DB 0
VM3AA D3AA G3AA 0
VM3AB D3AB G3AB 0

* ---------------------------------------------------------------- level shifters alone
* One phase and one conduction level shifter of the drive's sizes, toggled
* every 10 ns with 10 fF on each output for the gates they drive.
VLSIN   LSIN  0 PULSE(0 {vlogic} 30.45n 0.1n 0.1n 9.9n 20n)
VLSINB  LSINB 0 PULSE({vlogic} 0 30.45n 0.1n 0.1n 9.9n 20n)
VLSHOLD LSHOLD 0 0
VMLSP   VIN   VINLSP 0
VMLSC   VIN   VINLSC 0
XLSP    LSPX LSPXB LSIN LSINB LSHOLD VINLSP VINLSP 0 level_shifter wn=18u wp=4u wr=28u
XLSC    LSCX LSCXB LSIN LSINB LSHOLD VINLSC VINLSC 0 level_shifter wn=18u wp=4u wr=28u
XWLSP1  LSPX  0 cparasitic c=10f
XWLSP2  LSPXB 0 cparasitic c=10f
XWLSC1  LSCX  0 cparasitic c=10f
XWLSC2  LSCXB 0 cparasitic c=10f

* ---------------------------------------------------------------- outputs
VDIG   VDIG 0 1.0
VANA   VANA 0 1.0

* S1 conducts once its gate is 0.7 V below VIN.
BS1LEVEL S1LEVEL 0 V = v(vin) - 0.7

.nodeset v(topa)=1.2 v(bota)=0 v(topb)=1.2 v(botb)=0

.options method=gear reltol=1e-3 rshunt=1e12

.control
set num_threads=1
save v(vinsrc) v(vin) v(vdd12) v(s1level) v(g1a) v(g2da) v(g3aa) v(g4a)
+ i(vdig) i(vana) i(vmvin) i(vmstage) i(vmvdd) i(vmbuf) i(vmlsp) i(vmlsc)
+ i(vm1a) i(vm1b) i(vm4a) i(vm4b) i(vm2da) i(vm2db) i(vm2aa) i(vm2ab)
+ i(vm3da) i(vm3db) i(vm3aa) i(vm3ab)
tran 20p 431n 0 100p

* ---------------------------------------------------------------- window
* Eight pulses in 160 ns, after three periods that bring the plates to their
* periodic swing. The rest comes from the first 30 ns.
let drive_power = v(vin) * i(vmvin)
let stage_power = v(vin) * i(vmstage)
let logic_power  = v(vdd12) * i(vmvdd)
let buffer_power = v(vdd12) * i(vmbuf)
meas tran vin_level     avg v(vin)       from=270.45n to=430.45n > /dev/null
meas tran rest_drive    avg drive_power  from=10n to=30n > /dev/null
meas tran rest_stage    avg stage_power  from=10n to=30n > /dev/null
meas tran drive_energy  integ drive_power from=270.45n to=430.45n > /dev/null
meas tran stage_energy  integ stage_power from=270.45n to=430.45n > /dev/null
meas tran logic_energy  integ logic_power  from=270.45n to=430.45n > /dev/null
meas tran buffer_energy integ buffer_power from=270.45n to=430.45n > /dev/null
meas tran charge_dig    integ i(vdig)    from=270.45n to=430.45n > /dev/null
meas tran charge_ana    integ i(vana)    from=270.45n to=430.45n > /dev/null

* ---------------------------------------------------------------- switch gates
* A gate takes its charge from VIN once for each pulse it serves, while the
* drive pulls it up, so its energy is VIN times the charge that flows in.
let q1 = (i(vm1a) + abs(i(vm1a)) + i(vm1b) + abs(i(vm1b))) / 2
let q4 = (i(vm4a) + abs(i(vm4a)) + i(vm4b) + abs(i(vm4b))) / 2
let q2 = (i(vm2da) + abs(i(vm2da)) + i(vm2db) + abs(i(vm2db)) + i(vm2aa) + abs(i(vm2aa)) + i(vm2ab) + abs(i(vm2ab))) / 2
let q3 = (i(vm3da) + abs(i(vm3da)) + i(vm3db) + abs(i(vm3db)) + i(vm3aa) + abs(i(vm3aa)) + i(vm3ab) + abs(i(vm3ab))) / 2
meas tran gate1 integ q1 from=270.45n to=430.45n > /dev/null
meas tran gate4 integ q4 from=270.45n to=430.45n > /dev/null
meas tran gate2 integ q2 from=270.45n to=430.45n > /dev/null
meas tran gate3 integ q3 from=270.45n to=430.45n > /dev/null

* ---------------------------------------------------------------- level shifters alone
meas tran ls_phase integ i(vmlsp) from=70.45n to=430.45n > /dev/null
meas tran ls_cond  integ i(vmlsc) from=70.45n to=430.45n > /dev/null

* ---------------------------------------------------------------- conduction
* The pulse at 270.45 ns is cell A's series pulse into VDIG: S1 and S2D are
* on together from the later of their turn-on edges to the earlier of their
* turn-off edges. S1 is on below VIN - 0.7 V, S2D above VDIG + 0.7 V.
meas tran s1_on  when v(g1a)=v(s1level)  fall=1 td=270n > /dev/null
meas tran s1_off when v(g1a)=v(s1level)  rise=1 td=272n > /dev/null
meas tran s2_on  when v(g2da)=1.7           rise=1 td=270n > /dev/null
meas tran s2_off when v(g2da)=1.7           fall=1 td=272n > /dev/null

let charge           = charge_dig + charge_ana
let pulse_charge_pc  = charge / 8 * 1e12
let gate_s1_pj       = gate1 * vin_level / 8 * 1e12
let gate_s2_pj       = gate2 * vin_level / 8 * 1e12
let gate_s3_pj       = gate3 * vin_level / 8 * 1e12
let gate_s4_pj       = gate4 * vin_level / 8 * 1e12
let switch_gates_pj  = gate_s1_pj + gate_s2_pj + gate_s3_pj + gate_s4_pj
let drive_vin_pj     = (drive_energy - rest_drive * 160n) / 8 * 1e12
let drive_rest_pj    = drive_vin_pj - switch_gates_pj
let stage_extra_pj   = (stage_energy - rest_stage * 160n - vin_level * charge / 2) / 8 * 1e12
let drive_logic_pj   = logic_energy / 8 * 1e12
let buffers_pj       = buffer_energy / 8 * 1e12
* Each pulse toggles one phase shifter once and one conduction shifter on
* and off. The lone shifters toggle 36 times in their window.
let ls_phase_pj      = ls_phase * vin_level / 36 * 1e12
let ls_cond_pj       = ls_cond * vin_level / 36 * 1e12
let shifters_pj      = ls_phase_pj + 2 * ls_cond_pj
let conduction_ns    = (min(s1_off, s2_off) - max(s1_on, s2_on)) * 1e9
let switch_on_ns     = (max(s1_on, s2_on) - 270.45n) * 1e9
let switch_off_ns    = (min(s1_off, s2_off) - 280.45n) * 1e9
print pulse_charge_pc switch_gates_pj gate_s1_pj gate_s2_pj gate_s3_pj gate_s4_pj
+ drive_vin_pj drive_rest_pj shifters_pj ls_phase_pj ls_cond_pj stage_extra_pj
+ drive_logic_pj buffers_pj conduction_ns switch_on_ns switch_off_ns
.endc

.end
