gate_drive block testbench
* ============================================================================
* gate_drive_block.sp   Block testbench for the switch gate drive
* ============================================================================

* ---------------------------------------------------------------- corner
* Set for tt. Use mos_ss, res_wcs, cap_bcs, -20 C, VIN 2.3 V and VDD12 1.08 V
* for ss_cold, and mos_ff, res_bcs, cap_wcs, 85 C, VIN 2.5 V and VDD12 1.32 V
* for ff_hot.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib   res_typ
.lib cornerCAP.lib   cap_typ
.temp 27
.param vin = 2.4 vdd12 = 1.2

.include sg13g2_stdcell.spice
.include ../../spice/gate_drive.spice
.include ../../spice/power_stage.spice
.include ../../spice/demux.spice

.options method=gear reltol=1e-4

* ---------------------------------------------------------------- supplies
* VDD12 is absent at first, ramps up with EN low and collapses at 800 ns
* while VIN stays. VSVIN and VSVDD carry only the current of the block.
VVDD    VDD12   0        PWL(0 0 50n 0 250n {vdd12} 800n {vdd12} 900n 0)
VSVDD   VDD12   VDD12DUT 0
VVIN    VINSRC  0        {vin}
RVIN    VINSRC  VIN      0.5
CVIN    VIN     0        1n
VSVIN   VIN     VINDUT   0

* ---------------------------------------------------------------- outputs
VREF    REF     0        1.0
CVDIG   VDIG    0        1n
CVANA   VANA    0        2n
RVDIG   VDIG    REF      1k
RVANA   VANA    REF      1k
.ic v(VDIG)=1.0 v(VANA)=1.0

* ---------------------------------------------------------------- inputs
* Eight mixed pulses from 320 ns (select swaps and idle cycles), 20 pulses to
* VDIG from 420 ns with PHASE toggling every cycle, and one pulse at 780 ns
* that is still on when VDD12 collapses.
VEN EN_SRC 0 PWL(0 0 299.95n 0 300.05n {vdd12})
VPHASE PHASE_SRC 0 PWL(0 0 319.95n 0 320.05n {vdd12} 329.95n {vdd12}
+ 330.05n 0 339.95n 0 340.05n {vdd12} 349.95n {vdd12} 350.05n 0 359.95n 0
+ 360.05n {vdd12} 379.95n {vdd12} 380.05n 0 419.95n 0 420.05n {vdd12}
+ 429.95n {vdd12} 430.05n 0 439.95n 0 440.05n {vdd12} 449.95n {vdd12}
+ 450.05n 0 459.95n 0 460.05n {vdd12} 469.95n {vdd12} 470.05n 0 479.95n 0
+ 480.05n {vdd12} 489.95n {vdd12} 490.05n 0 499.95n 0 500.05n {vdd12}
+ 509.95n {vdd12} 510.05n 0 519.95n 0 520.05n {vdd12} 529.95n {vdd12}
+ 530.05n 0 539.95n 0 540.05n {vdd12} 549.95n {vdd12} 550.05n 0 559.95n 0
+ 560.05n {vdd12} 569.95n {vdd12} 570.05n 0 579.95n 0 580.05n {vdd12}
+ 589.95n {vdd12} 590.05n 0 599.95n 0 600.05n {vdd12} 609.95n {vdd12}
+ 610.05n 0 779.95n 0 780.05n {vdd12})
VSELD SELD_SRC 0 PWL(0 0 319.95n 0 320.05n {vdd12} 339.95n {vdd12} 340.05n 0
+ 359.95n 0 360.05n {vdd12} 369.95n {vdd12} 370.05n 0 419.95n 0
+ 420.05n {vdd12} 619.95n {vdd12} 620.05n 0 779.95n 0 780.05n {vdd12})
VSELA SELA_SRC 0 PWL(0 0 339.95n 0 340.05n {vdd12} 359.95n {vdd12} 360.05n 0
+ 379.95n 0 380.05n {vdd12} 389.95n {vdd12} 390.05n 0)
XBEN    EN      EN_SRC    VDD12 0 sg13g2_buf_2
XBPH    PHASE   PHASE_SRC VDD12 0 sg13g2_buf_2
XBSD    SELD    SELD_SRC  VDD12 0 sg13g2_buf_2
XBSA    SELA    SELA_SRC  VDD12 0 sg13g2_buf_2

* ---------------------------------------------------------------- block and loads
XDUT    VINDUT VDD12DUT 0 EN PHASE SELD SELA
+       G1A G4A G1B G4B G2DA G3DA G2DB G3DB G2AA G3AA G2AB G3AB gate_drive
XPWR    VIN 0 TOPA BOTA TOPB BOTB G1A G4A G1B G4B power_stage
XDMX    TOPA BOTA TOPB BOTB VDIG VANA 0
+       G2DA G3DA G2DB G3DB G2AA G3AA G2AB G3AB demux

.control
set num_threads=1
save v(VIN) v(VDD12) v(EN) v(PHASE) v(SELD) v(SELA) i(VSVIN) i(VSVDD)
+ v(G1A) v(G1B) v(G4A) v(G4B) v(G2DA) v(G3DA) v(G2DB) v(G3DB)
+ v(G2AA) v(G3AA) v(G2AB) v(G3AB)

* ---------------------------------------------------------------- hold at VDD12 = 0
op
let hold_op_ua = 1e6*(i(VSVIN) + i(VSVDD))
print hold_op_ua

tran 10p 1000n 0 100p

meas tran vinpin find v(VIN) at=310n
meas tran vlogic find v(VDD12) at=310n
let vhalf = vlogic/2

* ---------------------------------------------------------------- switch table
* type 1 is S1 (on below VIN - 0.6 V), 2 is S4 (on above 0.6 V) and 3 is S2
* or S3 (on above 1.6 V). phase and select give the state that turns it on.
compose gtype   values 1 1 2 2 3 3 3 3 3 3 3 3
compose gphase  values 1 0 0 1 1 0 0 1 1 0 0 1
compose gselect values 0 0 0 0 1 1 1 1 2 2 2 2
let gthreshold = (gtype eq 1)*(vinpin - 0.6) + (gtype eq 2)*0.6 + (gtype eq 3)*1.6
let gpolarity  = 1 - 2*(gtype eq 1)
let lastontime = vector(12)*0

compose events values 320e-9 330e-9 340e-9 350e-9 360e-9 370e-9 380e-9 390e-9
+ 420e-9 430e-9 440e-9 450e-9 460e-9 470e-9 480e-9 490e-9 500e-9 510e-9
+ 520e-9 530e-9 540e-9 550e-9 560e-9 570e-9 580e-9 590e-9 600e-9 610e-9
+ 620e-9 780e-9

let logic_errors     = 0
let dead_min_ps      = 1e6
let delay_max_ps     = 0
let edge_max_ps      = 0
let conduction_min_ns = 1e6

* ---------------------------------------------------------------- per event checks
let k = 0
while k < length(events)
  let before = events[k] - 0.2e-9
  let after  = events[k] + 8e-9
  meas tran phasebefore find v(PHASE) at=$&before
  meas tran levelenable find v(EN)    at=$&after
  meas tran levelphase  find v(PHASE) at=$&after
  meas tran leveldig    find v(SELD)  at=$&after
  meas tran levelana    find v(SELA)  at=$&after
  let enabled = levelenable gt vhalf
  let phase1  = levelphase gt vhalf
  let seldig  = leveldig gt vhalf
  let selana  = levelana gt vhalf
  if (phasebefore gt vhalf) ne phase1
    meas tran tinput when v(PHASE)=$&vhalf cross=1 from=$&before to=$&after
  end
  let onfirst  = 1
  let onlast   = 0
  let offlast  = 0
  let j = 0
  foreach gate G1A G1B G4A G4B G2DA G3DA G2DB G3DB G2AA G3AA G2AB G3AB
    let threshold = gthreshold[j]
    let polarity  = gpolarity[j]
    meas tran vbefore find v($gate) at=$&before
    meas tran vafter  find v($gate) at=$&after
    let wason = polarity*(vbefore - threshold) gt 0
    let ison  = polarity*(vafter - threshold) gt 0
    let sel    = gselect[j]
    let wanted = enabled*(gphase[j] eq phase1)*((sel eq 0) + (sel eq 1)*seldig + (sel eq 2)*selana)
    let logic_errors = logic_errors + abs(ison - wanted)
    if ison ne wason
      meas tran tcross when v($gate)=$&threshold cross=1 from=$&before to=$&after
      let low  = 0.1*vinpin
      let high = 0.9*vinpin
      meas tran tlow  when v($gate)=$&low  cross=1 from=$&before to=$&after
      meas tran thigh when v($gate)=$&high cross=1 from=$&before to=$&after
      let edge = 1e12*abs(thigh - tlow)
      if edge gt edge_max_ps
        let edge_max_ps = edge
      end
      if ison
        if tcross lt onfirst
          let onfirst = tcross
        end
        if tcross gt onlast
          let onlast = tcross
        end
        let lastontime[j] = tcross
      else
        if tcross gt offlast
          let offlast = tcross
        end
        if (gtype[j] eq 3) and (lastontime[j] gt 0)
          let conduction = 1e9*(tcross - lastontime[j])
          if conduction lt conduction_min_ns
            let conduction_min_ns = conduction
          end
        end
      end
    end
    let j = j + 1
  end
  if (onlast gt 0) and (offlast gt 0)
    let dead = 1e12*(onfirst - offlast)
    if dead lt dead_min_ps
      let dead_min_ps = dead
    end
  end
  if onlast gt 0
    let delay = 1e12*(onlast - tinput)
    if delay gt delay_max_ps
      let delay_max_ps = delay
    end
  end
  let k = k + 1
end

* ---------------------------------------------------------------- energy and static current
let power = v(VIN)*i(VSVIN) + v(VDD12)*i(VSVDD)
let supply = i(VSVIN) + i(VSVDD)
meas tran energy integ power from=415n to=615n
meas tran pstatic avg power from=680n to=770n
meas tran istatic avg supply from=680n to=770n
let energy_pj = 1e12*(energy - pstatic*200e-9)/20
let static_ua = 1e6*istatic

* ---------------------------------------------------------------- hold windows
* Worst gate drive toward on (gate voltage of S2 to S4, VIN - G1 for S1) while
* VDD12 is absent or ramps up with EN low (to 300 ns) and after it has
* collapsed (from 900 ns).
let hold_gate_max_v = 0
foreach gate G4A G4B G2DA G3DA G2DB G3DB G2AA G3AA G2AB G3AB G1A G1B
  meas tran early max v($gate) from=1n to=300n
  meas tran late  max v($gate) from=900n to=1000n
  if ('$gate' eq 'G1A') or ('$gate' eq 'G1B')
    meas tran early min v($gate) from=1n to=300n
    meas tran late  min v($gate) from=900n to=1000n
    let early = vinpin - early
    let late  = vinpin - late
  end
  if early gt hold_gate_max_v
    let hold_gate_max_v = early
  end
  if late gt hold_gate_max_v
    let hold_gate_max_v = late
  end
end

print hold_gate_max_v logic_errors dead_min_ps delay_max_ps edge_max_ps
print conduction_min_ns energy_pj static_ua
.endc

.end
