loop resistance testbench
* ============================================================================
* loop_block.sp   Series and parallel loop resistance of the power core
* ============================================================================

.include $ROOT/benches/harness.spice

* series_a = 1 puts cell A in its series phase and cell B in its parallel
* phase, both on VDIG. series_a = 0 swaps the phases and serves VANA. Each
* plate is held by a source at its working voltage, so the drop across every
* closed switch is known and its current is read from the sources.
.param vdd=2.4 vlogic=1.2
.param series_a=1
.param vseries=0.01 vparallel=0.01

* ---------------------------------------------------------------- supplies
VINPUT  VINSRC   0 {vdd}
XVIN    VINSRC   VIN 0 input_rail
VLOGIC  LOGICSRC 0 {vlogic}
XVLOG   LOGICSRC VDD12 logic_rail

* ---------------------------------------------------------------- inputs
VSEN  ENSRC  0 {vlogic}
VSPA  PASRC  0 {vlogic*series_a}
VSPB  PBSRC  0 {vlogic*(1-series_a)}
VSGA  GASRC  0 {vlogic}
VSGB  GBSRC  0 {vlogic}
VSSEL SELSRC 0 {vlogic*series_a}
XBEN  EN  ENSRC  VDD12 0 sg13g2_buf_2
XBPA  PA  PASRC  VDD12 0 sg13g2_buf_2
XBPB  PB  PBSRC  VDD12 0 sg13g2_buf_2
XBGA  GA  GASRC  VDD12 0 sg13g2_buf_2
XBGB  GB  GBSRC  VDD12 0 sg13g2_buf_2
XBSEL SEL SELSRC VDD12 0 sg13g2_buf_2

* ---------------------------------------------------------------- outputs and plates
* Every closed switch has 10 mV across it, which reads its small-signal
* on-resistance at the working voltages. A second reading with vparallel at
* 0.2 V lifts the parallel top plate to 1.2 V and takes S3 as a chord.
VDIG  VDIG 0 1.0
VANA  VANA 0 1.0
VTOPA TOPA 0 {series_a*(vdd-vseries) + (1-series_a)*(1.0+vparallel)}
VBOTA BOTA 0 {series_a*(1.0+vseries) + (1-series_a)*vseries}
VTOPB TOPB 0 {(1-series_a)*(vdd-vseries) + series_a*(1.0+vparallel)}
VBOTB BOTB 0 {(1-series_a)*(1.0+vseries) + series_a*vseries}

* ---------------------------------------------------------------- core
XDRIVE VIN VDD12 0 EN PA PB GA GB SEL
+      G1A G4A G1B G4B G2DA G3DA G2DB G3DB G2AA G3AA G2AB G3AB gate_drive
XSTAGE VIN 0 TOPA BOTA TOPB BOTB G1A G4A G1B G4B power_stage
XDEMUX TOPA BOTA TOPB BOTB VDIG VANA 0
+      G2DA G3DA G2DB G3DB G2AA G3AA G2AB G3AB demux

* The gates start near the levels that the drivers settle to, because the
* operating point of the latched drive failed in one mismatch sample at
* ss_cold without them.
.nodeset v(G1A)={(1-series_a)*vdd} v(G4A)={(1-series_a)*vdd}
+ v(G2DA)={series_a*vdd} v(G3AA)={(1-series_a)*vdd}
+ v(G1B)={series_a*vdd} v(G4B)={series_a*vdd}
+ v(G3DB)={series_a*vdd} v(G2AB)={(1-series_a)*vdd}
+ v(G3DA)=0 v(G2AA)=0 v(G2DB)=0 v(G3AB)=0

* The detector and hold start at their running levels, and rshunt puts
* 1 Tohm from every node to ground. Without them the operating point found
* no solution at fs, and at sf it settled S3 at twice its resistance.
.options rshunt=1e12
.nodeset v(xdrive.det)=0 v(xdrive.vok)={vdd} v(xdrive.vlow)=0 v(xdrive.run)={vdd} v(xdrive.hold)=0

* The level shifters start at their states too. With the wider switches the
* operating point with cell A parallel failed at ss, -20 C and VIN 2.5 V.
.nodeset v(xdrive.pah)={series_a*vdd}    v(xdrive.pahb)={(1-series_a)*vdd}
+ v(xdrive.pbh)={(1-series_a)*vdd}       v(xdrive.pbhb)={series_a*vdd}
+ v(xdrive.cdah)={series_a*vdd}          v(xdrive.cdahb)={(1-series_a)*vdd}
+ v(xdrive.caah)={(1-series_a)*vdd}      v(xdrive.caahb)={series_a*vdd}
+ v(xdrive.cdbh)={series_a*vdd}          v(xdrive.cdbhb)={(1-series_a)*vdd}
+ v(xdrive.cabh)={(1-series_a)*vdd}      v(xdrive.cabhb)={series_a*vdd}

.control
set num_threads=1

* Each op reads one series and one parallel switch pair. Shell variables
* carry the worst readings across the resets.
set series = 0
set parallel = 0
set parallelchord = 0
set worst = ( 0 0 0 0 0 )
foreach state 1 0
  foreach top 0.01 0.2
    alterparam series_a = $state
    alterparam vparallel = $top
    reset
    op
    if $state eq 1
      let s1 = (v(vin) - v(topa))/i(vtopa)
      let s2 = (v(bota) - v(vdig))/(-i(vbota))
      let s3 = (v(topb) - v(vdig))/(-i(vtopb))
      let s4 = v(botb)/(-i(vbotb))
    else
      let s1 = (v(vin) - v(topb))/i(vtopb)
      let s2 = (v(botb) - v(vana))/(-i(vbotb))
      let s3 = (v(topa) - v(vana))/(-i(vtopa))
      let s4 = v(bota)/(-i(vbota))
    end
    let loopseries   = s1 + s2
    let loopparallel = s3 + s4
    if $top eq 0.01
      if loopseries gt $series
        set series = "$&loopseries"
      end
      if loopparallel gt $parallel
        set parallel = "$&loopparallel"
      end
      let worst1 = $worst[1]
      let worst2 = $worst[2]
      let worst3 = $worst[3]
      let worst4 = $worst[4]
      if s1 gt worst1
        let worst1 = s1
      end
      if s2 gt worst2
        let worst2 = s2
      end
      if s3 gt worst3
        let worst3 = s3
      end
      if s4 gt worst4
        let worst4 = s4
      end
      set worst = ( $&worst1 $&worst2 $&worst3 $&worst4 $worst[5] )
    else
      if loopparallel gt $parallelchord
        set parallelchord = "$&loopparallel"
      end
      let worst5 = $worst[5]
      if s3 gt worst5
        set worst = ( $worst[1] $worst[2] $worst[3] $worst[4] $&s3 )
      end
    end
  end
end

* ---------------------------------------------------------------- figures
* The chord figures read S3 from a 1.2 V top plate and are not part of
* loop_ohm.
let s1_ohm = $worst[1]
let s2_ohm = $worst[2]
let s3_ohm = $worst[3]
let s4_ohm = $worst[4]
let s3_chord_ohm = $worst[5]
let loop_series_ohm = $series
let loop_parallel_ohm = $parallel
let loop_parallel_chord_ohm = $parallelchord
let loop_ohm = loop_series_ohm
if loop_parallel_ohm gt loop_ohm
  let loop_ohm = loop_parallel_ohm
end
print s1_ohm s2_ohm s3_ohm s4_ohm s3_chord_ohm
print loop_series_ohm loop_parallel_ohm loop_ohm loop_parallel_chord_ohm
.endc

.end
