* ============================================================================
* gate_drive.spice   Non-overlap logic, level shifters and switch drivers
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

.subckt logic_nor Y A B VDD VSS wn=0.5u wp=2u
XNA Y  A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XNB Y  B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XPA MID A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XPB Y  B MID VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends logic_nor

.subckt logic_nor3 Y A B C VDD VSS wn=0.5u wp=3u
XNA Y  A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XNB Y  B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XNC Y  C VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XPA M1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XPB M2 B M1  VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XPC Y  C M2  VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends logic_nor3

* ---------------------------------------------------------------- level-down sensors
* Thick-oxide gates on VDD12 read the VIN-swing switch gates. The pull-up only
* conducts once the gate is below VDD12 - |Vtp|, so a falling gate is reported
* late (0.4 to 0.6 V), which errs toward more dead time.
.subckt level_down Y A VDD VSS wn=0.5u wp=4u
XN Y A VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XP Y A VDD VDD sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends level_down

.subckt level_down_nor Y A B VDD VSS wn=0.6u wp=3u
XNA Y  A VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XNB Y  B VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XPA MID A VDD VDD sg13_hv_pmos w={wp} l=0.4u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XPB Y  B MID VDD sg13_hv_pmos w={wp} l=0.4u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends level_down_nor

* ---------------------------------------------------------------- level shifter
* X follows IN on VIN. HOLD pulls X low while RUN opens the IN branch, so a
* half-powered VDD12 input can never fight the hold. Each pull-up is in series
* with a pmos gated by its own input, which drops to about a fifth of its
* current while that side is pulled down, because at ss_cold the thick-oxide
* input devices see only 1.08 V of gate drive.
.subckt level_shifter X XB IN INB HOLD RUN VIN VSS wn=12u wp=4u wh=2u
XNI XB  IN   CUT VSS sg13_hv_nmos w={wn} l=0.45u ng=2 as={wn/2*0.68u} ad={wn*0.19u} ps={2*(wn+0.68u)} pd={wn+0.76u}
XNR CUT RUN  VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=2 as={wn/2*0.68u} ad={wn*0.19u} ps={2*(wn+0.68u)} pd={wn+0.76u}
XNJ X   INB  VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=2 as={wn/2*0.68u} ad={wn*0.19u} ps={2*(wn+0.68u)} pd={wn+0.76u}
XPI XB  X    PI  VIN sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XQI PI  IN   VIN VIN sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XPJ X   XB   PJ  VIN sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XQJ PJ  INB  VIN VIN sg13_hv_pmos w={wp} l=0.4u  ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XNH X   HOLD VSS VSS sg13_hv_nmos w={wh} l=0.45u ng=1 as={wh*0.34u} ad={wh*0.34u} ps={2*(wh+0.34u)} pd={2*(wh+0.34u)}
.ends level_shifter

* ---------------------------------------------------------------- VIN inverter
* The junction formulas hold for even finger counts only.
.subckt vin_inverter Y A VIN VSS wn=1u wp=2u ngn=2 ngp=2
XN Y A VSS VSS sg13_hv_nmos w={wn} l=0.45u ng={ngn}
+ as={wn/ngn*(0.68u+(ngn-2)*0.19u)} ad={wn*0.19u} ps={2*(wn/ngn*(ngn/2+1)+0.68u+(ngn-2)*0.19u)} pd={wn+0.38u*ngn}
XP Y A VIN VIN sg13_hv_pmos w={wp} l=0.4u ng={ngp}
+ as={wp/ngp*(0.68u+(ngp-2)*0.19u)} ad={wp*0.19u} ps={2*(wp/ngp*(ngp/2+1)+0.68u+(ngp-2)*0.19u)} pd={wp+0.38u*ngp}
.ends vin_inverter

* ---------------------------------------------------------------- gate_drive
.subckt gate_drive VIN VDD12 VSS EN PHASE SELD SELA
+ G1A G4A G1B G4B G2DA G3DA G2DB G3DB G2AA G3AA G2AB G3AB

* ---------------------------------------------------------------- requests
XIPH  PHASEB PHASE       VDD12 VSS logic_inverter wn=1u wp=2u
XIEN  ENB    EN          VDD12 VSS logic_inverter
XRQ1  REQ1B  PHASE  EN   VDD12 VSS logic_nand wn=2u wp=2u
XRQ0  REQ0B  PHASEB EN   VDD12 VSS logic_nand wn=2u wp=2u
XRQD  REQDB  SELD   EN   VDD12 VSS logic_nand
XRQA  REQAB  SELA   EN   VDD12 VSS logic_nand

* ---------------------------------------------------------------- switch gate sensing
* S1 and S4 of each phase are read separately. S1 is reported as soon as its
* gate leaves 0 V, so S4 sets the timing and S1 only covers a missing edge.
XS4A  OFF4A  G4A         VDD12 VSS level_down wn=0.5u wp=8u
XS4B  OFF4B  G4B         VDD12 VSS level_down wn=0.5u wp=8u
XS1A  ON1A   G1A         VDD12 VSS level_down wn=1u wp=8u
XS1B  ON1B   G1B         VDD12 VSS level_down wn=1u wp=8u
XN4A  ON4A   OFF4A       VDD12 VSS logic_inverter wn=1.5u wp=3u
XN4B  ON4B   OFF4B       VDD12 VSS logic_inverter wn=1.5u wp=3u
XSD1  OFFD1  G2DA G3DB   VDD12 VSS level_down_nor
XSD0  OFFD0  G3DA G2DB   VDD12 VSS level_down_nor
XSA1  OFFA1  G2AA G3AB   VDD12 VSS level_down_nor
XSA0  OFFA0  G3AA G2AB   VDD12 VSS level_down_nor
XOND  OND    OFFD1 OFFD0 VDD12 VSS logic_nand
XONA  ONA    OFFA1 OFFA0 VDD12 VSS logic_nand

* ---------------------------------------------------------------- phase non-overlap
XPH1  PH1    REQ1B ON4A ON1B VDD12 VSS logic_nor3 wn=4u wp=12u
XPH0  PH0    REQ0B ON4B ON1A VDD12 VSS logic_nor3 wn=4u wp=12u
XPH1B PH1B   PH1         VDD12 VSS logic_inverter wn=3u wp=6u
XPH0B PH0B   PH0         VDD12 VSS logic_inverter wn=3u wp=6u

* ---------------------------------------------------------------- select non-overlap
XSD   SD     REQDB ONA   VDD12 VSS logic_nor
XSA   SA     REQAB OND   VDD12 VSS logic_nor

* ---------------------------------------------------------------- demux gating
XGD1B GD1B   SD PH1      VDD12 VSS logic_nand wn=2u wp=2u
XGD0B GD0B   SD PH0      VDD12 VSS logic_nand wn=2u wp=2u
XGA1B GA1B   SA PH1      VDD12 VSS logic_nand wn=2u wp=2u
XGA0B GA0B   SA PH0      VDD12 VSS logic_nand wn=2u wp=2u
XGD1  GD1    GD1B        VDD12 VSS logic_inverter wn=2u wp=4u
XGD0  GD0    GD0B        VDD12 VSS logic_inverter wn=2u wp=4u
XGA1  GA1    GA1B        VDD12 VSS logic_inverter wn=2u wp=4u
XGA0  GA0    GA0B        VDD12 VSS logic_inverter wn=2u wp=4u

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
XLEN  RUN ENVB EN ENB VLOW VOK VIN VSS level_shifter
XHLD  HOLD   RUN   VIN VSS vin_inverter wn=4u wp=2u ngn=2 ngp=2

* ---------------------------------------------------------------- level shifters
XLP1  L1  L1B  PH1 PH1B HOLD RUN VIN VSS level_shifter
XLP0  L0  L0B  PH0 PH0B HOLD RUN VIN VSS level_shifter
XLD1  LD1 LD1B GD1 GD1B HOLD RUN VIN VSS level_shifter
XLD0  LD0 LD0B GD0 GD0B HOLD RUN VIN VSS level_shifter
XLA1  LA1 LA1B GA1 GA1B HOLD RUN VIN VSS level_shifter
XLA0  LA0 LA0B GA0 GA0B HOLD RUN VIN VSS level_shifter

* ---------------------------------------------------------------- S1 drivers
XD1A1 D1A1  L1       VIN VSS vin_inverter wn=1u   wp=2u   ngn=2 ngp=2
XD1A2 D1A2  D1A1     VIN VSS vin_inverter wn=4u   wp=8u   ngn=2 ngp=4
XD1A3 G1A   D1A2     VIN VSS vin_inverter wn=16u  wp=40u  ngn=4 ngp=10
XD1B1 D1B1  L0       VIN VSS vin_inverter wn=1u   wp=2u   ngn=2 ngp=2
XD1B2 D1B2  D1B1     VIN VSS vin_inverter wn=4u   wp=8u   ngn=2 ngp=4
XD1B3 G1B   D1B2     VIN VSS vin_inverter wn=16u  wp=40u  ngn=4 ngp=10

* ---------------------------------------------------------------- S4 drivers
XD4A1 D4A1  L0B      VIN VSS vin_inverter wn=1u   wp=2u   ngn=2 ngp=2
XD4A2 D4A2  D4A1     VIN VSS vin_inverter wn=2u   wp=4u   ngn=2 ngp=2
XD4A3 G4A   D4A2     VIN VSS vin_inverter wn=8u   wp=16u  ngn=2 ngp=4
XD4B1 D4B1  L1B      VIN VSS vin_inverter wn=1u   wp=2u   ngn=2 ngp=2
XD4B2 D4B2  D4B1     VIN VSS vin_inverter wn=2u   wp=4u   ngn=2 ngp=2
XD4B3 G4B   D4B2     VIN VSS vin_inverter wn=8u   wp=16u  ngn=2 ngp=4

* ---------------------------------------------------------------- VDIG demux drivers
XD2DA1 D2DA1 LD1B     VIN VSS vin_inverter wn=1u   wp=2u   ngn=2 ngp=2
XD2DA2 D2DA2 D2DA1    VIN VSS vin_inverter wn=3u   wp=6u   ngn=2 ngp=2
XD2DA3 G2DA  D2DA2    VIN VSS vin_inverter wn=10u  wp=24u  ngn=2 ngp=6
XD3DB1 D3DB1 LD1B     VIN VSS vin_inverter wn=1u   wp=2u   ngn=2 ngp=2
XD3DB2 D3DB2 D3DB1    VIN VSS vin_inverter wn=2u   wp=4u   ngn=2 ngp=2
XD3DB3 G3DB  D3DB2    VIN VSS vin_inverter wn=8u   wp=16u  ngn=2 ngp=4
XD3DA1 D3DA1 LD0B     VIN VSS vin_inverter wn=1u   wp=2u   ngn=2 ngp=2
XD3DA2 D3DA2 D3DA1    VIN VSS vin_inverter wn=2u   wp=4u   ngn=2 ngp=2
XD3DA3 G3DA  D3DA2    VIN VSS vin_inverter wn=8u   wp=16u  ngn=2 ngp=4
XD2DB1 D2DB1 LD0B     VIN VSS vin_inverter wn=1u   wp=2u   ngn=2 ngp=2
XD2DB2 D2DB2 D2DB1    VIN VSS vin_inverter wn=3u   wp=6u   ngn=2 ngp=2
XD2DB3 G2DB  D2DB2    VIN VSS vin_inverter wn=10u  wp=24u  ngn=2 ngp=6

* ---------------------------------------------------------------- VANA demux drivers
XD2AA1 D2AA1 LA1B     VIN VSS vin_inverter wn=1u   wp=2u   ngn=2 ngp=2
XD2AA2 D2AA2 D2AA1    VIN VSS vin_inverter wn=3u   wp=6u   ngn=2 ngp=2
XD2AA3 G2AA  D2AA2    VIN VSS vin_inverter wn=10u  wp=24u  ngn=2 ngp=6
XD3AB1 D3AB1 LA1B     VIN VSS vin_inverter wn=1u   wp=2u   ngn=2 ngp=2
XD3AB2 D3AB2 D3AB1    VIN VSS vin_inverter wn=2u   wp=4u   ngn=2 ngp=2
XD3AB3 G3AB  D3AB2    VIN VSS vin_inverter wn=8u   wp=16u  ngn=2 ngp=4
XD3AA1 D3AA1 LA0B     VIN VSS vin_inverter wn=1u   wp=2u   ngn=2 ngp=2
XD3AA2 D3AA2 D3AA1    VIN VSS vin_inverter wn=2u   wp=4u   ngn=2 ngp=2
XD3AA3 G3AA  D3AA2    VIN VSS vin_inverter wn=8u   wp=16u  ngn=2 ngp=4
XD2AB1 D2AB1 LA0B     VIN VSS vin_inverter wn=1u   wp=2u   ngn=2 ngp=2
XD2AB2 D2AB2 D2AB1    VIN VSS vin_inverter wn=3u   wp=6u   ngn=2 ngp=2
XD2AB3 G2AB  D2AB2    VIN VSS vin_inverter wn=10u  wp=24u  ngn=2 ngp=6

* ---------------------------------------------------------------- wire loads
XWG1A G1A  VSS cparasitic c=150f
XWG1B G1B  VSS cparasitic c=150f
XWG4A G4A  VSS cparasitic c=100f
XWG4B G4B  VSS cparasitic c=100f
XW2DA G2DA VSS cparasitic c=100f
XW3DA G3DA VSS cparasitic c=100f
XW2DB G2DB VSS cparasitic c=100f
XW3DB G3DB VSS cparasitic c=100f
XW2AA G2AA VSS cparasitic c=100f
XW3AA G3AA VSS cparasitic c=100f
XW2AB G2AB VSS cparasitic c=100f
XW3AB G3AB VSS cparasitic c=100f
XWPH1 PH1  VSS cparasitic c=10f
XWPH0 PH0  VSS cparasitic c=10f
XWHLD HOLD VSS cparasitic c=20f

.ends gate_drive
