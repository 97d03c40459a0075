* ============================================================================
* power_stage.spice   Two interleaved 2:1 series-parallel cells
* ============================================================================

.subckt power_stage VIN VSS TOPA BOTA TOPB BOTB G1A G4A G1B G4B

* ---------------------------------------------------------------- cell A
* S1 at 23 ohm and S4 at 15 ohm at ss_cold, 27 and 23 ohm at ss_hot. The
* rest of each loop is in demux. S1 takes the shortest hv pmos length,
* 0.4 um. The switches grew by a fifth for 15 pC a cell pulse at ss_hot.
XS1A TOPA G1A VIN VIN sg13_hv_pmos w=310u l=0.4u ng=31 as=62.48p ad=58.9p ps=346.4u pd=321.8u
XS4A BOTA G4A VSS VSS sg13_hv_nmos w=105u l=0.45u ng=10 as=23.88p ad=20p ps=135.8u pd=108.8u

* Fifteen separate 7 pF units make 105 pF, so cell A and cell B draw their own
* mismatch. With 70 pF the extracted core missed its efficiency at ss_cold.
XCA0  TOPA BOTA cap_cmim w=68.3u l=68.3u
XCA1  TOPA BOTA cap_cmim w=68.3u l=68.3u
XCA2  TOPA BOTA cap_cmim w=68.3u l=68.3u
XCA3  TOPA BOTA cap_cmim w=68.3u l=68.3u
XCA4  TOPA BOTA cap_cmim w=68.3u l=68.3u
XCA5  TOPA BOTA cap_cmim w=68.3u l=68.3u
XCA6  TOPA BOTA cap_cmim w=68.3u l=68.3u
XCA7  TOPA BOTA cap_cmim w=68.3u l=68.3u
XCA8  TOPA BOTA cap_cmim w=68.3u l=68.3u
XCA9  TOPA BOTA cap_cmim w=68.3u l=68.3u
XCA10 TOPA BOTA cap_cmim w=68.3u l=68.3u
XCA11 TOPA BOTA cap_cmim w=68.3u l=68.3u
XCA12 TOPA BOTA cap_cmim w=68.3u l=68.3u
XCA13 TOPA BOTA cap_cmim w=68.3u l=68.3u
XCA14 TOPA BOTA cap_cmim w=68.3u l=68.3u

* ---------------------------------------------------------------- cell B
XS1B TOPB G1B VIN VIN sg13_hv_pmos w=310u l=0.4u ng=31 as=62.48p ad=58.9p ps=346.4u pd=321.8u
XS4B BOTB G4B VSS VSS sg13_hv_nmos w=105u l=0.45u ng=10 as=23.88p ad=20p ps=135.8u pd=108.8u

XCB0  TOPB BOTB cap_cmim w=68.3u l=68.3u
XCB1  TOPB BOTB cap_cmim w=68.3u l=68.3u
XCB2  TOPB BOTB cap_cmim w=68.3u l=68.3u
XCB3  TOPB BOTB cap_cmim w=68.3u l=68.3u
XCB4  TOPB BOTB cap_cmim w=68.3u l=68.3u
XCB5  TOPB BOTB cap_cmim w=68.3u l=68.3u
XCB6  TOPB BOTB cap_cmim w=68.3u l=68.3u
XCB7  TOPB BOTB cap_cmim w=68.3u l=68.3u
XCB8  TOPB BOTB cap_cmim w=68.3u l=68.3u
XCB9  TOPB BOTB cap_cmim w=68.3u l=68.3u
XCB10 TOPB BOTB cap_cmim w=68.3u l=68.3u
XCB11 TOPB BOTB cap_cmim w=68.3u l=68.3u
XCB12 TOPB BOTB cap_cmim w=68.3u l=68.3u
XCB13 TOPB BOTB cap_cmim w=68.3u l=68.3u
XCB14 TOPB BOTB cap_cmim w=68.3u l=68.3u

* ---------------------------------------------------------------- VIN decoupling
* Three units (21 pF) beside the cells carry the edge current of S1 that the
* bond wire cannot.
XDEC0 VIN  VSS  cap_cmim w=68.3u l=68.3u
XDEC1 VIN  VSS  cap_cmim w=68.3u l=68.3u
XDEC2 VIN  VSS  cap_cmim w=68.3u l=68.3u

.ends power_stage
