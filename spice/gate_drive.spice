* ============================================================================
* gate_drive.spice   Per-cell non-overlap, level shifters and switch drivers
* ============================================================================

* ---------------------------------------------------------------- VDD12 gates
.subckt logic_inverter Y A VDD VSS wn=0.5u wp=1u
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends logic_inverter

.subckt logic_nand Y A B VDD VSS wn=1u wp=1u
XNA Y  A MID VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XNB MID B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XPA Y  A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XPB Y  B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends logic_nand

* ---------------------------------------------------------------- VIN gates
* The junction formulas of the inverter hold for even finger counts only.
.subckt vin_inverter Y A VIN VSS wn=1u wp=2u ngn=2 ngp=2
XN Y A VSS VSS sg13_hv_nmos w={wn} l=0.45u ng={ngn}
+ as={wn/ngn*(0.68u+(ngn-2)*0.19u)} ad={wn*0.19u} ps={2*(wn/ngn*(ngn/2+1)+0.68u+(ngn-2)*0.19u)} pd={wn+0.38u*ngn}
XP Y A VIN VIN sg13_hv_pmos w={wp} l=0.4u ng={ngp}
+ as={wp/ngp*(0.68u+(ngp-2)*0.19u)} ad={wp*0.19u} ps={2*(wp/ngp*(ngp/2+1)+0.68u+(ngp-2)*0.19u)} pd={wp+0.38u*ngp}
.ends vin_inverter

.subckt vin_nor2 Y A B VIN VSS wn=1u wp=4u
XNA Y   A VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XNB Y   B VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XPA MID A VIN VIN sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XPB Y   B MID VIN sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends vin_nor2

.subckt vin_nor3 Y A B C VIN VSS wn=1u wp=6u
XNA Y  A VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XNB Y  B VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XNC Y  C VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XPA M1 A VIN VIN sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XPB M2 B M1  VIN sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XPC Y  C M2  VIN sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends vin_nor3


.subckt vin_nand2 Y A B VIN VSS wn=3u wp=2u
XNB Y  B M1  VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XNA M1 A VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XPA Y  A VIN VIN sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XPB Y  B VIN VIN sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends vin_nand2

* C, or B of vin_nand2, is the last input to arrive and sits next to the output.
.subckt vin_nand3 Y A B C VIN VSS wn=3u wp=2u
XNC Y  C M1  VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XNB M1 B M2  VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XNA M2 A VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XPA Y  A VIN VIN sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XPB Y  B VIN VIN sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XPC Y  C VIN VIN sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends vin_nand3

* S reads the S1 gate. Its pmos (ws) outweighs the nmos stack, so Y stays
* high until S reaches about VIN - |Vtp|, where S1 itself turns off. The
* pmos on A (wa) starts the turn-off of the driven switch and is sized apart.
.subckt vin_nand4 Y A B C S VIN VSS wn=4u wp=2u ws=8u wa=2u
XNS Y  S M1  VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XNC M1 C M2  VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XNB M2 B M3  VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XNA M3 A VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XPA Y  A VIN VIN sg13_hv_pmos w={wa} l=0.4u  ng=1 as={wa*0.34u} ad={wa*0.34u} ps={2*(wa+0.34u)} pd={2*(wa+0.34u)}
XPB Y  B VIN VIN sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XPC Y  C VIN VIN sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XPS Y  S VIN VIN sg13_hv_pmos w={ws} l=0.4u  ng=1 as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)}
.ends vin_nand4

* ---------------------------------------------------------------- level shifters
* X follows IN on VIN. Each pull-up is in series with a pmos gated by its own
* input, which drops to about a fifth of its current while that side is pulled
* down, because at ss_cold the thick-oxide input devices see only 1.08 V of
* gate drive. X falls first and XB rises one pull-up delay later. While RUN
* is low, HOLD pulls X low, the IN branch is open and XB is pulled up, so the
* state is defined even with VDD12 absent or half up.
.subckt level_shifter X XB IN INB HOLD RUN VIN VSS wn=12u wp=4u wr=6u wh=2u
XNI XB  IN   CUT VSS sg13_hv_nmos w={wn} l=0.45u ng=2 as={wn/2*0.68u} ad={wn*0.19u} ps={2*(wn+0.68u)} pd={wn+0.76u}
XNR CUT RUN  VSS VSS sg13_hv_nmos w={wr} l=0.45u ng=2 as={wr/2*0.68u} ad={wr*0.19u} ps={2*(wr+0.68u)} pd={wr+0.76u}
XNJ X   INB  VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=2 as={wn/2*0.68u} ad={wn*0.19u} ps={2*(wn+0.68u)} pd={wn+0.76u}
XPI XB  X    PI  VIN sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XQI PI  IN   VIN VIN sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XPJ X   XB   PJ  VIN sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XQJ PJ  INB  VIN VIN sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XNH X   HOLD VSS VSS sg13_hv_nmos w={wh} l=0.45u ng=1 as={wh*0.34u} ad={wh*0.34u} ps={2*(wh+0.34u)} pd={2*(wh+0.34u)}
XPH XB  RUN  VIN VIN sg13_hv_pmos w={wh} l=0.4u  ng=1 as={wh*0.34u} ad={wh*0.34u} ps={2*(wh+0.34u)} pd={2*(wh+0.34u)}
.ends level_shifter

* ---------------------------------------------------------------- one cell
* The switches of one cell form two sides, S1 with S2D or S2A (series) and S4
* with S3D or S3A (parallel). A side turns on only once the gates of the other
* side read off. S1 is read by the pmos of vin_nand4, S4 by the nmos of
* OFFPARALLEL, both at the threshold of the switch itself. S2 and S3 are read
* by nmos gates too, which wait for the gate to fall below about 0.6 V
* although those switches are off below 1.7 V. That margin is part of the
* dead time.
.subckt cell_drive P PB CD CA RUN VIN VSS G1 G4 G2D G3D G2A G3A

* ---------------------------------------------------------------- sensing
XOFS  OFFSERIES   G2D G2A      VIN VSS vin_nor2 wn=1u wp=4u
XOFP  OFFPARALLEL G4  G3D G3A  VIN VSS vin_nor3 wn=1u wp=8u

* ---------------------------------------------------------------- S1
* Three stages, because S1 with its wire is about 0.7 pF.
XN1   N1   P   OFFPARALLEL     VIN VSS vin_nand2 wn=4u wp=6u
XD1   D1   N1                  VIN VSS vin_inverter wn=6u  wp=12u ngn=2 ngp=2
XG1   G1   D1                  VIN VSS vin_inverter wn=14u wp=52u ngn=2 ngp=4

* ---------------------------------------------------------------- S4
* The pull-ups of the NANDs and drivers set the turn-on edge, the nmos the
* turn-off edge that the other side waits for. The phase pmos (wa) of N4, N3D
* and N3A is wide because it starts the turn-off at a phase change. The other
* pull-ups serve enable, the end of conduction and the feedback, which are
* not on the timed path.
XN4   N4   PB  RUN OFFSERIES G1 VIN VSS vin_nand4 wn=6u wp=3u ws=10u wa=9u
XG4   G4   N4                  VIN VSS vin_inverter wn=10u wp=24u ngn=2 ngp=2

* ---------------------------------------------------------------- S2
XN2D  N2D  P   CD  OFFPARALLEL VIN VSS vin_nand3 wn=5u wp=6u
XG2D  G2D  N2D                 VIN VSS vin_inverter wn=14u wp=36u ngn=2 ngp=4
XN2A  N2A  P   CA  OFFPARALLEL VIN VSS vin_nand3 wn=5u wp=6u
XG2A  G2A  N2A                 VIN VSS vin_inverter wn=14u wp=36u ngn=2 ngp=4

* ---------------------------------------------------------------- S3
XN3D  N3D  PB  CD  OFFSERIES G1 VIN VSS vin_nand4 wn=6u wp=3u ws=10u wa=8u
XG3D  G3D  N3D                 VIN VSS vin_inverter wn=14u wp=36u ngn=2 ngp=4
XN3A  N3A  PB  CA  OFFSERIES G1 VIN VSS vin_nand4 wn=6u wp=3u ws=10u wa=8u
XG3A  G3A  N3A                 VIN VSS vin_inverter wn=14u wp=36u ngn=2 ngp=4

.ends cell_drive

* ---------------------------------------------------------------- gate_drive
.subckt gate_drive VIN VDD12 VSS EN PA PB GA GB SEL
+   G1A G4A G1B G4B G2DA G3DA G2DB G3DB G2AA G3AA G2AB G3AB

* ---------------------------------------------------------------- inputs
XIEN  ENB    EN          VDD12 VSS logic_inverter
XIPA  PAB    PA          VDD12 VSS logic_inverter wn=2u wp=4u
XIPB  PBB    PB          VDD12 VSS logic_inverter wn=2u wp=4u

* ---------------------------------------------------------------- conduction per cell and output
* At a select change the old output's conduction bit must clear before the
* new phase reaches that output's S2 or S3, so its gates and level shifters
* match the phase path. Each cell inverts SEL beside its own gates, because
* one SELB line along the whole row, beside SEL, took 1.6 ns at ss, -20 C.
XISLA SELBA  SEL         VDD12 VSS logic_inverter wn=2u wp=4u
XISLB SELBB  SEL         VDD12 VSS logic_inverter wn=2u wp=4u
XCDAB CDAB   GA SEL      VDD12 VSS logic_nand wn=2u wp=4u
XCAAB CAAB   GA SELBA    VDD12 VSS logic_nand wn=2u wp=4u
XCDBB CDBB   GB SEL      VDD12 VSS logic_nand wn=2u wp=4u
XCABB CABB   GB SELBB    VDD12 VSS logic_nand wn=2u wp=4u
XCDA  CDA    CDAB        VDD12 VSS logic_inverter wn=2u wp=4u
XCAA  CAA    CAAB        VDD12 VSS logic_inverter wn=2u wp=4u
XCDB  CDB    CDBB        VDD12 VSS logic_inverter wn=2u wp=4u
XCAB  CAB    CABB        VDD12 VSS logic_inverter wn=2u wp=4u

* ---------------------------------------------------------------- VDD12 detector
* The 2.4 uA pull-up is the only static current from VIN. The sense device
* overcomes it above 0.73 V (ff) to 0.87 V (ss). The capacitor to VIN keeps
* DET high while VIN ramps up without VDD12.
XDTP  DET    VSS   VIN  VIN sg13_hv_pmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XDTN  DET    VDD12 VSS  VSS sg13_hv_nmos w=2u   l=2u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XDTC  VIN    DET   cap_cmim w=3u l=3u
XDT1  VOK    DET   VIN VSS vin_inverter wn=1u wp=1u ngn=2 ngp=2
XDT2  VLOW   VOK   VIN VSS vin_inverter wn=1u wp=1u ngn=2 ngp=2

* ---------------------------------------------------------------- enable and hold
* HOLD clears every level shifter. RUN also gates S4, because a held phase
* shifter asks for the parallel side.
XLEN  RUN ENVB EN ENB VLOW VOK VIN VSS level_shifter
XHLD  HOLD   RUN   VIN VSS vin_inverter wn=4u wp=2u ngn=2 ngp=2

* ---------------------------------------------------------------- level shifters
XLPA  PAH  PAHB  PA  PAB  HOLD RUN VIN VSS level_shifter wn=18u wp=4u wr=28u
XLPB  PBH  PBHB  PB  PBB  HOLD RUN VIN VSS level_shifter wn=18u wp=4u wr=28u
XLDA  CDAH CDAHB CDA CDAB HOLD RUN VIN VSS level_shifter wn=18u wp=4u wr=28u
XLAA  CAAH CAAHB CAA CAAB HOLD RUN VIN VSS level_shifter wn=18u wp=4u wr=28u
XLDB  CDBH CDBHB CDB CDBB HOLD RUN VIN VSS level_shifter wn=18u wp=4u wr=28u
XLAB  CABH CABHB CAB CABB HOLD RUN VIN VSS level_shifter wn=18u wp=4u wr=28u

* ---------------------------------------------------------------- cells
XCELA PAH PAHB CDAH CAAH RUN VIN VSS G1A G4A G2DA G3DA G2AA G3AA cell_drive
XCELB PBH PBHB CDBH CABH RUN VIN VSS G1B G4B G2DB G3DB G2AB G3AB cell_drive

.ends gate_drive
