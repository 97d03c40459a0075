* ============================================================================
* settled.spice   Settled state for the steady-state testbenches
* ============================================================================

* ---------------------------------------------------------------- outputs
.ic v(vdig)=1.0 v(vana)=1.0

* ---------------------------------------------------------------- flying capacitors
* The arbiter leaves reset with P = 0, so cell A has just finished its
* parallel phase (low voltage) and cell B its series phase (high voltage).
* The 0.15 V offsets are half the swing of a 23 pC cell charge on 70 pF.
.ic v(xdut.xcore.topa)={0.5*vdd-0.15} v(xdut.xcore.bota)=0
.ic v(xdut.xcore.topb)={vdd}          v(xdut.xcore.botb)={0.5*vdd-0.15}
