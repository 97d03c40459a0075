* ============================================================================
* harness.spice   Sources and loads around the scsido pins
* ============================================================================

* ---------------------------------------------------------------- input rail
* The pre-regulator reaches the pin through 0.5 ohm and 1 nH, and the rail
* carries 1 nF of cap_cmim at the pin.
.subckt input_rail SOURCE PIN VSS
RSERIES  SOURCE MIDDLE  0.5
LSERIES  MIDDLE PIN     1n
XDECAP   PIN    VSS     cap_cmim w=816.5u l=816.5u
.ends input_rail

* ---------------------------------------------------------------- logic rail
.subckt logic_rail SOURCE PIN
RSERIES  SOURCE PIN     1
.ends logic_rail

* ---------------------------------------------------------------- reference
.subckt reference_source SOURCE PIN
RSERIES  SOURCE PIN     1k
.ends reference_source

* ---------------------------------------------------------------- output load
* Draws SET milliamps at 1.0 V and behaves as a resistor below 1.0 V, so a
* rail that starts from zero is not pulled negative.
.subckt load_model PIN VSS SET
BLOAD    PIN    VSS     I = 1m*v(SET)*min(max(v(PIN,VSS), 0), 1.0)
.ends load_model

* ---------------------------------------------------------------- output capacitors
.subckt output_capacitors VDIG VANA VSS
XCDIG    VDIG   VSS     cap_cmim w=816.5u  l=816.5u
XCANA    VANA   VSS     cap_cmim w=1154.7u l=1154.7u
.ends output_capacitors
