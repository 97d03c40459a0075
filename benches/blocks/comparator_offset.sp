comparator offset testbench
* ============================================================================
* comparator_offset.sp   Input offset of one mismatch sample
* ============================================================================

.options method=gear reltol=1e-4

* ---------------------------------------------------------------- supplies
VLOGIC  LOGICSRC 0        {vlogic}
RLOGIC  LOGICSRC VDD12    1

* ---------------------------------------------------------------- clock
* The first rising edge comes at 5 ns, after the operating point has
* precharged the comparator.
VCLOCK  CLOCKSRC 0        PULSE(0 {vlogic} 4.95n 100p 100p 4.9n 10n)
XBCLK   CLK      CLOCKSRC LOGICSRC 0 sg13g2_buf_2

* ---------------------------------------------------------------- inputs
* Both inputs are constant in a trial, so the operating point settles the
* reference filter exactly and no settling time is simulated.
VREFER  REFSRC   0        1.0
RREFER  REFSRC   VREF     1k
VSENSE  SENSESRC 0        1.0
RSENSE  SENSESRC VSENSE   0.1
XCSENSE VSENSE   0        cap_cmim w=816.5u l=816.5u

* ---------------------------------------------------------------- comparator
XDUT    VDD12    0        CLK VSENSE VREF REQ comparator
XLOAD   REQBUF   REQ      LOGICSRC 0 sg13g2_buf_1

.control
save v(req) v(vdd12)

* ---------------------------------------------------------------- bisection
* Each trial runs two comparisons at one input and reads the held decision
* of the second, because TAIL starts near 1.0 V at the operating point and
* only the second comparison starts from the settled precharge. REQ high
* means VSENSE was taken as below VREF, so the trip point lies above the
* trial input. Ten halvings of +-25 mV leave 0.05 mV.
let low   = -25e-3
let high  = 25e-3
let trial = 0
while trial < 10
  let middle = (low + high)/2
  let level  = 1.0 + middle
  alter vsense dc = $&level
  tran 20p 24n
  meas tran vsupply find v(vdd12) at=1n
  meas tran vreq find v(req) at=23.5n
  let above = vreq gt vsupply/2
  set above = $&above
  destroy all
  setplot const
  if $above
    let low = middle
  else
    let high = middle
  end
  let trial = trial + 1
end

let offset_mv = 1000*(low + high)/2
print offset_mv
.endc

.end
