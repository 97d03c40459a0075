* ============================================================================
* settled.spice   Settled state for the steady-state testbenches
* ============================================================================

* ---------------------------------------------------------------- outputs
* Both outputs start 12 mV high, so the first comparisons are satisfied at
* every corner and load, and each output enters its window in gear 1.
.ic v(vdig)=1.012 v(vana)=1.012

* ---------------------------------------------------------------- flying capacitors
* The arbiter leaves reset with both phase bits at 0, so each cell has just
* finished its parallel phase: bottom plate at VSS, top plate half a swing
* below VIN/2. 0.12 V is half the swing of a 25 pC pulse on 105 pF.
.ic v(xdut.xcore.topa)={0.5*vdd-0.12} v(xdut.xcore.bota)=0
.ic v(xdut.xcore.topb)={0.5*vdd-0.12} v(xdut.xcore.botb)=0
