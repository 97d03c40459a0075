gate drive block testbench
* ============================================================================
* gate_drive_block.sp   Timing, energy and hold of the gate drive
* ============================================================================

.include $ROOT/benches/harness.spice

.param vdd=2.4 vlogic=1.2

* ---------------------------------------------------------------- supplies
* VDD12 is absent for the first 10 ns, ramps up with EN low, and is removed
* at 335 ns while VIN stays. The gate drive takes its supplies through the
* meters VMVIN and VMVDD, so they carry its current alone.
VINPUT  VINSRC   0 {vdd}
XVIN    VINSRC   VIN 0 input_rail
VLOGIC  LOGICSRC 0 PWL(0 0 10n 0 30n {vlogic} 335n {vlogic} 340n 0)
XVLOG   LOGICSRC VDD12 logic_rail
VMVIN   VIN      VINDRIVE  0
VMVDD   VDD12    VDD12DRIVE 0

* ---------------------------------------------------------------- inputs
* The arbiter's pattern, one change 0.5 ns after each falling clock edge:
* each cell alone, both cells, back-to-back pulses on one cell with an output
* swap, idle cycles, eight single-cell pulses for the energy (190 to 270 ns),
* a request while EN is low, and a pulse that is on when VDD12 goes.
VEN     ENSRC 0 PWL(0 0 50.45n 0 50.55n {vlogic} 300.45n {vlogic} 300.55n 0
+ 325.45n 0 325.55n {vlogic})
VPA    PASRC 0 PWL(0n 0 60.45n 0 60.55n {vlogic} 90.45n {vlogic} 90.55n 0
+ 100.45n 0 100.55n {vlogic} 110.45n {vlogic} 110.55n 0 120.45n 0
+ 120.55n {vlogic} 190.45n {vlogic} 190.55n 0 210.45n 0 210.55n {vlogic}
+ 230.45n {vlogic} 230.55n 0 250.45n 0 250.55n {vlogic} 310.45n {vlogic}
+ 310.55n 0 330.45n 0 330.55n {vlogic})
VPB    PBSRC 0 PWL(0n {vlogic} 80.45n {vlogic} 80.55n 0 100.45n 0
+ 100.55n {vlogic} 110.45n {vlogic} 110.55n 0 120.45n 0 120.55n {vlogic}
+ 150.45n {vlogic} 150.55n 0 160.45n 0 160.55n {vlogic} 170.45n {vlogic}
+ 170.55n 0 200.45n 0 200.55n {vlogic} 220.45n {vlogic} 220.55n 0 240.45n 0
+ 240.55n {vlogic} 260.45n {vlogic} 260.55n 0)
VGA    GASRC 0 PWL(0n 0 60.45n 0 60.55n {vlogic} 70.45n {vlogic} 70.55n 0
+ 90.45n 0 90.55n {vlogic} 130.45n {vlogic} 130.55n 0 190.45n 0
+ 190.55n {vlogic} 200.45n {vlogic} 200.55n 0 210.45n 0 210.55n {vlogic}
+ 220.45n {vlogic} 220.55n 0 230.45n 0 230.55n {vlogic} 240.45n {vlogic}
+ 240.55n 0 250.45n 0 250.55n {vlogic} 260.45n {vlogic} 260.55n 0 310.45n 0
+ 310.55n {vlogic} 320.45n {vlogic} 320.55n 0 330.45n 0 330.55n {vlogic})
VGB    GBSRC 0 PWL(0n 0 80.45n 0 80.55n {vlogic} 90.45n {vlogic} 90.55n 0
+ 100.45n 0 100.55n {vlogic} 130.45n {vlogic} 130.55n 0 150.45n 0
+ 150.55n {vlogic} 180.45n {vlogic} 180.55n 0 200.45n 0 200.55n {vlogic}
+ 210.45n {vlogic} 210.55n 0 220.45n 0 220.55n {vlogic} 230.45n {vlogic}
+ 230.55n 0 240.45n 0 240.55n {vlogic} 250.45n {vlogic} 250.55n 0 260.45n 0
+ 260.55n {vlogic} 270.45n {vlogic} 270.55n 0 310.45n 0 310.55n {vlogic}
+ 320.45n {vlogic} 320.55n 0)
VSEL   SELSRC 0 PWL(0n {vlogic} 80.45n {vlogic} 80.55n 0 100.45n 0
+ 100.55n {vlogic} 110.45n {vlogic} 110.55n 0 120.45n 0 120.55n {vlogic}
+ 170.45n {vlogic} 170.55n 0 190.45n 0 190.55n {vlogic} 200.45n {vlogic}
+ 200.55n 0 210.45n 0 210.55n {vlogic} 220.45n {vlogic} 220.55n 0 240.45n 0
+ 240.55n {vlogic} 250.45n {vlogic} 250.55n 0 260.45n 0 260.55n {vlogic})
XBEN    EN  ENSRC  VDD12 0 sg13g2_buf_2
XBPA    PA  PASRC  VDD12 0 sg13g2_buf_2
XBPB    PB  PBSRC  VDD12 0 sg13g2_buf_2
XBGA    GA  GASRC  VDD12 0 sg13g2_buf_2
XBGB    GB  GBSRC  VDD12 0 sg13g2_buf_2
XBSEL   SEL SELSRC VDD12 0 sg13g2_buf_2
* Input wires as estimated at the top level.
XWEN    EN  0 cparasitic c=40f
XWPA    PA  0 cparasitic c=40f
XWPB    PB  0 cparasitic c=40f
XWGA    GA  0 cparasitic c=40f
XWGB    GB  0 cparasitic c=40f
XWSEL   SEL 0 cparasitic c=60f

* ---------------------------------------------------------------- gate drive and its loads
XDRIVE  VINDRIVE VDD12DRIVE 0 EN PA PB GA GB SEL
+       G1A G4A G1B G4B G2DA G3DA G2DB G3DB G2AA G3AA G2AB G3AB gate_drive
XSTAGE  VIN 0 TOPA BOTA TOPB BOTB G1A G4A G1B G4B power_stage
XDEMUX  TOPA BOTA TOPB BOTB VDIG VANA 0
+       G2DA G3DA G2DB G3DB G2AA G3AA G2AB G3AB demux

* ---------------------------------------------------------------- outputs
* 20 ohm to a 1.0 V rail stands for the regulated load, so the outputs stay
* within about 30 mV of 1.0 V.
XCOUT   VDIG VANA 0 output_capacitors
VOUT    OUTSRC 0 1.0
RLDIG   VDIG OUTSRC 20
RLANA   VANA OUTSRC 20

* The flying capacitors start at VIN/2, cell A in its parallel phase and
* cell B in its series phase, as PA and PB give at enable.
.ic v(TOPA)=1.2 v(BOTA)=0 v(TOPB)={vdd} v(BOTB)={vdd-1.2} v(VDIG)=1.0 v(VANA)=1.0

* ---------------------------------------------------------------- threshold references
* Switch thresholds at the corner, read at 0.1 uA/um: hv nmos from VSS, hv
* nmos from a 1.0 V output, hv pmos from VIN. The sweep runs before the
* transient, in which the references idle.
VREFG   REFGATE 0 0
VREFDN  REFDN   0 1.0
VREFDS  REFDS   0 1.2
VREFSS  REFSS   0 1.0
VREFIN  REFIN   0 {vdd}
VREFDP  REFDP   0 {vdd-1.0}
XREFN   REFDN REFGATE 0     0     sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XREFS   REFDS REFGATE REFSS 0     sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XREFP   REFDP REFGATE REFIN REFIN sg13_hv_pmos w=10u l=0.4u  ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* rshunt puts 1 Tohm from every node to ground. Without it the operating
* point at ss_cold found no solution, with or without a seed for the VDD12
* detector and the hold.
.options method=gear reltol=1e-3 rshunt=1e12

.control
set num_threads=1
save v(vin) v(vdd12) v(en) v(pa) v(pb) v(ga) v(gb) v(sel) i(vmvin) i(vmvdd)
+ v(g1a) v(g4a) v(g2da) v(g3da) v(g2aa) v(g3aa)
+ v(g1b) v(g4b) v(g2db) v(g3db) v(g2ab) v(g3ab)
+ i(vrefdn) i(vrefds) i(vrefdp)

* ---------------------------------------------------------------- thresholds
dc VREFG 0 2.6 0.01
let drainlow  = -i(vrefdn)
let drainout  = -i(vrefds)
let drainhigh = i(vrefdp)
meas dc gatelow  when drainlow=1u  cross=1 > /dev/null
meas dc gateout  when drainout=1u  cross=1 > /dev/null
meas dc gatehigh when drainhigh=1u cross=1 > /dev/null
set thresholds = ( $&gatelow $&gateout $&gatehigh )

tran 20p 400n 0 100p
let gatelow  = $thresholds[1]
let gateout  = $thresholds[2]
let gatehigh = $thresholds[3]

meas tran vinpin    find v(vin)   at=280n > /dev/null
meas tran vlogicpin find v(vdd12) at=280n > /dev/null
let vhalf = vlogicpin/2

* ---------------------------------------------------------------- switch table
* Gates in the order of the foreach lists below. kind 1 is S1 (on below
* gatehigh), 4 is S4 (on above gatelow), 2 and 3 are S2 and S3 (on above
* gateout). output 1 is VDIG and 2 is VANA.
compose gkind   values 1 4 2 3 2 3 1 4 2 3 2 3
compose gcell   values 0 0 0 0 0 0 1 1 1 1 1 1
compose goutput values 0 0 1 1 2 2 0 0 1 1 2 2
let gthreshold = (gkind eq 1)*gatehigh + (gkind eq 4)*gatelow + (gkind gt 1)*(gkind lt 4)*gateout
let gpolarity  = 1 - 2*(gkind eq 1)

* Pairs that must never conduct together, within one cell.
compose pairfirst  values 0 0 0 1 1 2 4 2 4 2 3
compose pairsecond values 1 3 5 2 4 3 5 5 3 4 5

compose events values 60.5e-9 70.5e-9 80.5e-9 90.5e-9 100.5e-9 110.5e-9
+ 120.5e-9 130.5e-9 140.5e-9 150.5e-9 160.5e-9 170.5e-9 180.5e-9 190.5e-9
+ 200.5e-9 210.5e-9 220.5e-9 230.5e-9 240.5e-9 250.5e-9 260.5e-9 270.5e-9
+ 300.5e-9 310.5e-9 320.5e-9 325.5e-9 330.5e-9

let logic_errors = 0
let dead_min_ps  = 1e6
let delay_max_ns = 0
let ontime  = vector(12)
let offtime = vector(12)

* ---------------------------------------------------------------- each input change
let k = 0
while k < length(events)
  let before = events[k] - 0.3e-9
  let after  = events[k] + 8e-9
  if k lt length(events) - 1
    if events[k+1] - 0.3e-9 lt after
      let after = events[k+1] - 0.3e-9
    end
  else
    let after = 334.5e-9
  end

  * The first input to cross half VDD12 starts the delay.
  let inputtime = 1
  foreach input pa pb ga gb sel
    meas tran levelold find v($input) at=$&before > /dev/null
    meas tran levelnew find v($input) at=$&after  > /dev/null
    if (levelold gt vhalf) ne (levelnew gt vhalf)
      meas tran crossing when v($input)=$&vhalf cross=1 from=$&before to=$&after > /dev/null
      if crossing lt inputtime
        let inputtime = crossing
      end
    end
  end

  meas tran enabled  find v(en)  at=$&after > /dev/null
  meas tran phasea   find v(pa)  at=$&after > /dev/null
  meas tran phaseb   find v(pb)  at=$&after > /dev/null
  meas tran conducta find v(ga)  at=$&after > /dev/null
  meas tran conductb find v(gb)  at=$&after > /dev/null
  meas tran select   find v(sel) at=$&after > /dev/null
  let run = enabled gt vhalf
  let selectdig = select gt vhalf

  let ontime  = vector(12)*0
  let offtime = vector(12)*0
  let j = 0
  foreach gate g1a g4a g2da g3da g2aa g3aa g1b g4b g2db g3db g2ab g3ab
    let threshold = gthreshold[j]
    let polarity  = gpolarity[j]
    let kind      = gkind[j]
    let phase     = (1 - gcell[j])*(phasea gt vhalf) + gcell[j]*(phaseb gt vhalf)
    let conduct   = (1 - gcell[j])*(conducta gt vhalf) + gcell[j]*(conductb gt vhalf)
    let selected  = (goutput[j] eq 1)*selectdig + (goutput[j] eq 2)*(1 - selectdig)
    let wanted    = run*((kind eq 1)*phase + (kind eq 4)*(1 - phase) + (kind eq 2)*phase*conduct*selected + (kind eq 3)*(1 - phase)*conduct*selected)

    meas tran gateold find v($gate) at=$&before > /dev/null
    meas tran gatenew find v($gate) at=$&after  > /dev/null
    let wason = polarity*(gateold - threshold) gt 0
    let ison  = polarity*(gatenew - threshold) gt 0
    let logic_errors = logic_errors + abs(ison - wanted)

    if ison eq wason
      * A gate that keeps its state must not cross its threshold on the way.
      if polarity*(1 - 2*ison) gt 0
        meas tran extreme max v($gate) from=$&before to=$&after > /dev/null
      else
        meas tran extreme min v($gate) from=$&before to=$&after > /dev/null
      end
      let glitch = (polarity*(extreme - threshold) gt 0) ne ison
      let logic_errors = logic_errors + glitch
    else
      meas tran crossing when v($gate)=$&threshold cross=1 from=$&before to=$&after > /dev/null
      let settled = crossing + 20e-12
      if polarity*(2*ison - 1) gt 0
        meas tran extreme min v($gate) from=$&settled to=$&after > /dev/null
      else
        meas tran extreme max v($gate) from=$&settled to=$&after > /dev/null
      end
      let logic_errors = logic_errors + ((polarity*(extreme - threshold) gt 0) ne ison)
      if ison
        let ontime[j] = crossing
        if inputtime lt 1
          let delay = 1e9*(crossing - inputtime)
          if delay gt delay_max_ns
            let delay_max_ns = delay
          end
        end
      else
        let offtime[j] = crossing
      end
    end
    let j = j + 1
  end

  * Dead time from one switch of a pair turning off to the other turning on.
  let cell = 0
  while cell < 2
    let p = 0
    while p < length(pairfirst)
      let first  = pairfirst[p] + 6*cell
      let second = pairsecond[p] + 6*cell
      if (offtime[first] gt 0) and (ontime[second] gt 0)
        let dead = 1e12*(ontime[second] - offtime[first])
        if dead lt dead_min_ps
          let dead_min_ps = dead
        end
      end
      if (offtime[second] gt 0) and (ontime[first] gt 0)
        let dead = 1e12*(ontime[first] - offtime[second])
        if dead lt dead_min_ps
          let dead_min_ps = dead
        end
      end
      let p = p + 1
    end
    let cell = cell + 1
  end
  let k = k + 1
end

* ---------------------------------------------------------------- overlap over the whole run
* Each pair of the table, at every time point, power-up and power-down
* included.
foreach gate g1a g1b
  let on$gate = v($gate) lt gatehigh
end
foreach gate g4a g4b
  let on$gate = v($gate) gt gatelow
end
foreach gate g2da g3da g2aa g3aa g2db g3db g2ab g3ab
  let on$gate = v($gate) gt gateout
end
let overlaps = 0
foreach cell a b
  let overlaps = overlaps + vecmax(ong1$cell*ong4$cell) + vecmax(ong1$cell*ong3d$cell)
  let overlaps = overlaps + vecmax(ong1$cell*ong3a$cell) + vecmax(ong4$cell*ong2d$cell)
  let overlaps = overlaps + vecmax(ong4$cell*ong2a$cell) + vecmax(ong2d$cell*ong3d$cell)
  let overlaps = overlaps + vecmax(ong2a$cell*ong3a$cell) + vecmax(ong2d$cell*ong3a$cell)
  let overlaps = overlaps + vecmax(ong2a$cell*ong3d$cell) + vecmax(ong2d$cell*ong2a$cell)
  let overlaps = overlaps + vecmax(ong3d$cell*ong3a$cell)
end
let logic_errors = logic_errors + overlaps

* ---------------------------------------------------------------- energy and static current
* Eight single-cell pulses from 190.5 to 260.5 ns, each ending 10 ns later.
let power  = v(vin)*i(vmvin) + v(vdd12)*i(vmvdd)
let supply = i(vmvin) + i(vmvdd)
meas tran energy  integ power  from=185n to=279n > /dev/null
meas tran pstatic avg   power  from=282n to=298n > /dev/null
meas tran ienable avg   supply from=282n to=298n > /dev/null
meas tran iearly  avg   i(vmvin) from=2n   to=9n   > /dev/null
meas tran ilate   avg   i(vmvin) from=370n to=400n > /dev/null
let energy_cell_pj = 1e12*(energy - pstatic*94e-9)/8
let static_enable_ua = 1e6*abs(ienable)
let static_unpowered_ua = 1e6*abs(iearly)
if abs(ilate) gt abs(iearly)
  let static_unpowered_ua = 1e6*abs(ilate)
end
let static_ua = static_enable_ua
if static_unpowered_ua gt static_ua
  let static_ua = static_unpowered_ua
end

* ---------------------------------------------------------------- hold
* Gate drive toward on (VIN - G1 for S1, the gate for the others) with VDD12
* absent or ramping and EN low, with EN low, and after VDD12 has gone. The
* windows open 4.5 ns after EN falls and 20 ns after VDD12 is gone, which is
* the time the hold takes to reach the switches (about 13 ns at ss_cold for
* the detector).
compose holdstart values 1e-9  305e-9 360e-9
compose holdend   values 50e-9 325e-9 400e-9
let drivea = v(vin) - v(g1a)
let driveb = v(vin) - v(g1b)
let hold_gate_max_v = 0
let w = 0
while w < length(holdstart)
  let from = holdstart[w]
  let to   = holdend[w]
  foreach gate v(g4a) v(g4b) v(g2da) v(g3da) v(g2db) v(g3db) v(g2aa) v(g3aa) v(g2ab) v(g3ab) drivea driveb
    meas tran gatepeak max $gate from=$&from to=$&to > /dev/null
    if gatepeak gt hold_gate_max_v
      let hold_gate_max_v = gatepeak
    end
  end
  let w = w + 1
end

print delay_max_ns dead_min_ps energy_cell_pj static_ua hold_gate_max_v logic_errors
print static_enable_ua static_unpowered_ua
.endc

.end
