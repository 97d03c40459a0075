* ============================================================================
* power_core.spice   Power stage, gate drive and demultiplexer
* ============================================================================

.subckt power_core VIN VDD12 VSS EN PA PB GA GB SEL VDIG VANA

* ---------------------------------------------------------------- cells
XSTAGE VIN VSS TOPA BOTA TOPB BOTB G1A G4A G1B G4B power_stage

* ---------------------------------------------------------------- gate drive
XDRIVE VIN VDD12 VSS EN PA PB GA GB SEL
+      G1A G4A G1B G4B G2DA G3DA G2DB G3DB G2AA G3AA G2AB G3AB gate_drive

* ---------------------------------------------------------------- output switches
XDEMUX TOPA BOTA TOPB BOTB VDIG VANA VSS
+      G2DA G3DA G2DB G3DB G2AA G3AA G2AB G3AB demux

.ends power_core
