comparator solver testbench
* ============================================================================
* comparator_solver.sp   Step-size control across comparator regeneration
* ============================================================================

* ---------------------------------------------------------------- corner
* Set corner to 0 for tt, 1 for ss_cold or 2 for ff_hot, and run
* ngspice -b comparator_solver.sp from benches/blocks.
.param corner = 2
.if (corner == 0)
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib   res_typ
.lib cornerCAP.lib   cap_typ
.temp 27
.param vdd12 = 1.2
.elseif (corner == 1)
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib   res_wcs
.lib cornerCAP.lib   cap_bcs
.temp -20
.param vdd12 = 1.08
.else
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib   res_bcs
.lib cornerCAP.lib   cap_wcs
.temp 85
.param vdd12 = 1.32
.endif

.include sg13g2_stdcell.spice
.include ../../spice/comparator.spice

* The whole-circuit decks run reltol=1e-3 with xtrtol=2. At ff_hot this
* testbench stops with a timestep too small at reltol=3e-4 and trtol=7.
.options method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10 trtol=2 klu

* ---------------------------------------------------------------- supplies and clock
VDD     VDD12   0        {vdd12}
VCK     CKSRC   0        PULSE(0 {vdd12} 5n 100p 100p 4.9n 10n)
XDRV    CLK     CKSRC    VDD12 0 sg13g2_buf_4

* ---------------------------------------------------------------- inputs
* Both rails wander 2 mV around VREF at unrelated rates, so that the two
* comparators often regenerate together from nearly equal inputs.
VREFSRC REFSRC  0        1.0
RREF    REFSRC  VREF     1k
VDIG    DIGSRC  0        SIN(1.0 2m 3.1MEG)
RDIG    DIGSRC  VSDIG    0.1
VANA    ANASRC  0        SIN(1.0 2m 2.3MEG 0 0 90)
RANA    ANASRC  VSANA    0.1

* ---------------------------------------------------------------- comparators
XCMPD   VDD12   0  CLK   VSDIG  VREF  REQD  comparator
XCMPA   VDD12   0  CLK   VSANA  VREF  REQA  comparator
XBRQD   REQDB   REQD     VDD12 0 sg13g2_buf_1
XBRQA   REQAB   REQA     VDD12 0 sg13g2_buf_1

.tran 20p 2u 0 200p

.control
set num_threads=1
run
rusage time
.endc

.end
