comparator solver testbench
* ============================================================================
* comparator_solver.sp   Step-size control across comparator regeneration
* ============================================================================

* ---------------------------------------------------------------- solver
* Same settings as the whole-circuit testbenches, so that a stop here
* predicts a stop there. ngspice applies xtrtol only where XSPICE devices are
* present, so trtol=2 is set as well. With the step up to 200 ps this run
* stopped at all three corners.
.options method=trap reltol=1e-3 vntol=1e-5 abstol=1e-8 trtol=2

* ---------------------------------------------------------------- supplies and clock
VLOGIC  LOGICSRC 0        {vlogic}
RLOGIC  LOGICSRC VDD12    1
VCK     CKSRC    0        PULSE(0 {vlogic} 5n 100p 100p 4.9n 10n)
XDRV    CLK      CKSRC    LOGICSRC 0 sg13g2_buf_4

* ---------------------------------------------------------------- inputs
* Both rails wander 1.5 mV around VREF at unrelated rates, and a 0.4 mV step
* that flips in every precharge is added on top. The comparators therefore
* alternate near each crossing and often regenerate together from nearly
* equal inputs.
VREFSRC REFSRC   0        1.0
RREF    REFSRC   VREF     1k
VDIG    DIGSRC   0        SIN(1.0 1.5m 3.1MEG)
VDIGALT DIGSTEP  DIGSRC   PULSE(-0.4m 0.4m 10.5n 100p 100p 9.9n 20n)
RDIG    DIGSTEP  VSDIG    0.1
VANA    ANASRC   0        SIN(1.0 1.5m 2.3MEG 0 0 90)
VANAALT ANASTEP  ANASRC   PULSE(0.4m -0.4m 10.5n 100p 100p 9.9n 20n)
RANA    ANASTEP  VSANA    0.1

* ---------------------------------------------------------------- comparators
XCMPD   VDD12    0  CLK   VSDIG  VREF  REQD  comparator
XCMPA   VDD12    0  CLK   VSANA  VREF  REQA  comparator
XBRQD   REQDB    REQD     LOGICSRC 0 sg13g2_buf_1
XBRQA   REQAB    REQA     LOGICSRC 0 sg13g2_buf_1

.tran 20p 2u 0 100p

.control
set xtrtol=2
save v(reqd) v(reqa) v(vdd12)
run
rusage all
meas tran vsupply find v(vdd12) at=1n

* ---------------------------------------------------------------- decisions
* Each decision is read 9 ns after its CLK edge, and a flip of either
* request from one cycle to the next counts once.
let flips    = 0
let lastdig  = 0
let lastana  = 0
let k = 0
while k < 199
  let check = 14e-9 + k*10e-9
  meas tran reqdig find v(reqd) at=$&check
  meas tran reqana find v(reqa) at=$&check
  let nowdig = reqdig gt vsupply/2
  let nowana = reqana gt vsupply/2
  if k gt 0
    let flips = flips + abs(nowdig - lastdig) + abs(nowana - lastana)
  end
  let lastdig = nowdig
  let lastana = nowana
  let k = k + 1
end
let decision_flips = flips
print decision_flips
.endc

.end
