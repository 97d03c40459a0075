select change testbench
* ============================================================================
* select_change.sp   Output switches of the core at every select change
* ============================================================================

.include $ROOT/benches/harness.spice

.param vdd=2.4 vlogic=1.2

* ---------------------------------------------------------------- supplies
VINPUT   VINSRC   0 {vdd}
XVIN     VINSRC   VIN 0 input_rail
VLOGIC   LOGICSRC 0 {vlogic}
XVLOG    LOGICSRC VDD12 logic_rail

* ---------------------------------------------------------------- inputs
* Both cells conduct in every cycle, in opposite phases, and SEL changes at
* every edge, so that each cell serves one output and then the other in
* consecutive cycles. Up to 75 ns VANA takes cell A's series side and cell
* B's parallel side. SEL then holds for one cycle, and from 85 ns VANA takes
* the other sides, so that every output switch is once the one that must
* stay off at a select change. Each input changes 0.2 ns after the cycle's
* edge at 5 ns, with 200 ps edges.
VSEN   ENSRC  0 {vlogic}
VSGA   GASRC  0 {vlogic}
VSGB   GBSRC  0 {vlogic}
VSPA   PASRC  0 PULSE(0 {vlogic} 5.2n 0.2n 0.2n 9.8n 20n)
VSPB   PBSRC  0 PULSE({vlogic} 0 5.2n 0.2n 0.2n 9.8n 20n)
VSSEL  SELSRC 0 PWL(0 {vlogic} 5.2n {vlogic} 5.4n 0 15.2n 0 15.4n {vlogic}
+ 25.2n {vlogic} 25.4n 0 35.2n 0 35.4n {vlogic} 45.2n {vlogic} 45.4n 0
+ 55.2n 0 55.4n {vlogic} 65.2n {vlogic} 65.4n 0 85.2n 0 85.4n {vlogic}
+ 95.2n {vlogic} 95.4n 0 105.2n 0 105.4n {vlogic} 115.2n {vlogic} 115.4n 0
+ 125.2n 0 125.4n {vlogic} 135.2n {vlogic} 135.4n 0)
XBEN   EN  ENSRC  VDD12 0 sg13g2_buf_2
XBPA   PA  PASRC  VDD12 0 sg13g2_buf_2
XBPB   PB  PBSRC  VDD12 0 sg13g2_buf_2
XBGA   GA  GASRC  VDD12 0 sg13g2_buf_2
XBGB   GB  GBSRC  VDD12 0 sg13g2_buf_2
XBSEL  SEL SELSRC VDD12 0 sg13g2_buf_2

* ---------------------------------------------------------------- wire loads
* The top level's loads on the core inputs.
XWEN   EN  0 cparasitic c=40f
XWPA   PA  0 cparasitic c=40f
XWPB   PB  0 cparasitic c=40f
XWGA   GA  0 cparasitic c=40f
XWGB   GB  0 cparasitic c=40f
XWSEL  SEL 0 cparasitic c=60f

* ---------------------------------------------------------------- outputs
* Each output is held at 1.0 V through 1 ohm with its output capacitor, and
* the core's pins reach it through meters of their own.
VHDIG   HOLDDIG 0 1.0
VHANA   HOLDANA 0 1.0
RHDIG   HOLDDIG VDIG 1
RHANA   HOLDANA VANA 1
XCOUT   VDIG VANA 0 output_capacitors
VMDIG   DIGPIN VDIG 0
VMANA   ANAPIN VANA 0

* ---------------------------------------------------------------- core
XCORE  VIN VDD12 0 EN PA PB GA GB SEL DIGPIN ANAPIN power_core

.nodeset v(xcore.topa)=1.2 v(xcore.bota)=0 v(xcore.topb)=1.2 v(xcore.botb)=0

* Without 1 Tohm on every node the operating point failed at ff, -20 C.
.options method=gear reltol=1e-3 rshunt=1e12

.control
set num_threads=1
save v(pa) v(sel) v(vdd12) v(vin) i(vmdig) i(vmana) v(digpin) v(anapin)
+ v(xcore.topa) v(xcore.bota) v(xcore.topb) v(xcore.botb)
+ v(xcore.g2da) v(xcore.g3da) v(xcore.g2aa) v(xcore.g3aa)
+ v(xcore.g2db) v(xcore.g3db) v(xcore.g2ab) v(xcore.g3ab) v(xcore.g1a) v(xcore.g1b)
+ v(xcore.xdrive.pah) v(xcore.xdrive.pahb) v(xcore.xdrive.pbh) v(xcore.xdrive.pbhb)
+ v(xcore.xdrive.cdah) v(xcore.xdrive.caah) v(xcore.xdrive.cdbh) v(xcore.xdrive.cabh)
+ v(xcore.xdrive.xcela.offseries) v(xcore.xdrive.xcela.offparallel)
+ v(xcore.xdrive.xcelb.offseries) v(xcore.xdrive.xcelb.offparallel)
tran 20p 146n 0 50p
set wr_singlescale
set wr_vecnames
wrdata select_change.dat v(pa) v(sel) v(vdd12) v(vin) i(vmdig) i(vmana) v(digpin) v(anapin)
+ v(xcore.topa) v(xcore.bota) v(xcore.topb) v(xcore.botb)
+ v(xcore.g2da) v(xcore.g3da) v(xcore.g2aa) v(xcore.g3aa)
+ v(xcore.g2db) v(xcore.g3db) v(xcore.g2ab) v(xcore.g3ab) v(xcore.g1a) v(xcore.g1b)
+ v(xcore.xdrive.pah) v(xcore.xdrive.pahb) v(xcore.xdrive.pbh) v(xcore.xdrive.pbhb)
+ v(xcore.xdrive.cdah) v(xcore.xdrive.caah) v(xcore.xdrive.cdbh) v(xcore.xdrive.cabh)
+ v(xcore.xdrive.xcela.offseries) v(xcore.xdrive.xcela.offparallel)
+ v(xcore.xdrive.xcelb.offseries) v(xcore.xdrive.xcelb.offparallel)
.endc

.end
