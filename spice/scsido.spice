* ============================================================================
* scsido.spice   Dual-output switched-capacitor converter, top level
* ============================================================================

.subckt scsido VIN VDD12 VSS VDIG VANA VREF CLK EN

* ---------------------------------------------------------------- clock and enable
XBCLK  CLKI  CLK   VDD12 VSS sg13g2_buf_4
XBEN   ENI   EN    VDD12 VSS sg13g2_buf_2

* ---------------------------------------------------------------- comparators
XCMPD  VDD12 VSS CLKI VDIG VREF REQD comparator
XCMPA  VDD12 VSS CLKI VANA VREF REQA comparator

XBRQD  REQDI REQD  VDD12 VSS sg13g2_buf_1
XBRQA  REQAI REQA  VDD12 VSS sg13g2_buf_1

* ---------------------------------------------------------------- arbiter
* The bridges are the only event-driven parts. Every net they drive is
* buffered by a kit cell, so the analog blocks see real edges.
* d_cosim maps the first node of a vector to the most significant bit.
AIN    [REQAI REQDI ENI CLKI]           [REQAD REQDD END CLKD]           bridge_in
AARB   [REQAD REQDD END CLKD]           [SELDD GOBD GOAD PHBD PHAD]       arbiter_cosim
AOUT   [SELDD GOBD GOAD PHBD PHAD]      [SELDR GOBR GOAR PHBR PHAR]       bridge_out

* The input bridges switch at 60% rising and 40% falling, and d_cosim keeps
* the last value while an input is between them. With one shared threshold
* a mean run at ff_hot stopped with a timestep too small.
.model bridge_in     adc_bridge (in_low={0.4*vlogic} in_high={0.6*vlogic}
+                                rise_delay=20p fall_delay=20p)
.model bridge_out    dac_bridge (out_low=0 out_high={vlogic} out_undef={0.5*vlogic}
+                                input_load=1f t_rise=50p t_fall=50p)
* The 200 ps output delay is the clock-to-output delay of the kit's
* sg13g2_dfrbp_1 at tt.
.model arbiter_cosim d_cosim    (simulation="$ROOT/build/cosim/arbiter_cosim.so"
+                                delay=200p)

XBPA   PA     PHAR   VDD12 VSS sg13g2_buf_2
XBPB   PB     PHBR   VDD12 VSS sg13g2_buf_2
XBGA   GA     GOAR   VDD12 VSS sg13g2_buf_2
XBGB   GB     GOBR   VDD12 VSS sg13g2_buf_2
XBSEL  SEL    SELDR  VDD12 VSS sg13g2_buf_2

* ---------------------------------------------------------------- power core
XCORE  VIN VDD12 VSS ENI PA PB GA GB SEL VDIG VANA power_core

* ---------------------------------------------------------------- wire loads
XWCK   CLKI  VSS cparasitic c=60f
XWEN   ENI   VSS cparasitic c=40f
XWPA   PA    VSS cparasitic c=40f
XWPB   PB    VSS cparasitic c=40f
XWGA   GA    VSS cparasitic c=40f
XWGB   GB    VSS cparasitic c=40f
XWSEL  SEL   VSS cparasitic c=60f
XWRD   REQD  VSS cparasitic c=10f
XWRA   REQA  VSS cparasitic c=10f

.ends scsido
