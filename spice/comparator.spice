* ============================================================================
* comparator.spice   Clocked StrongARM lower-bound comparator
* ============================================================================

.subckt comparator VDD12 VSS CLK VSENSE VREF REQ

* ---------------------------------------------------------------- reference filter
* About 25 kohm and 2.4 pF (tau near 60 ns) settle VREF to 0.1 mV in about
* 0.6 us and attenuate the 100 MHz kickback by about 30 dB.
XRF     VREF      VREF_FILT VSS    rppd w=0.5u l=48u b=0
XCF     VREF_FILT VSS              cap_cmim w=40u l=40u

* ---------------------------------------------------------------- input sampling
* Both gates are sampled on the CLK pin edge, two inverter delays before the
* tail turns on, and float during evaluation. The channel charge of the input
* pair is then drawn from CS and CR instead of VREF_FILT, so kickback is common
* mode. The 37 fF hold caps are small on purpose because the gates sag about
* 0.4 V, which limits the channel charge and the supply current.
XSWS    GSENSE    CLK       VSENSE    VDD12  sg13_lv_pmos w=2u    l=0.13u ng=2 as=0.68p  ad=0.38p  ps=5.36u pd=2.76u
XSWR    GREF      CLK       VREF_FILT VDD12  sg13_lv_pmos w=2u    l=0.13u ng=2 as=0.68p  ad=0.38p  ps=5.36u pd=2.76u
XCS     GSENSE    VSS                        cap_cmim w=5u l=5u
XCR     GREF      VSS                        cap_cmim w=5u l=5u

* ---------------------------------------------------------------- clock buffer
XCKBN   CLKB      CLK       VSS       VSS    sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCKBP   CLKB      CLK       VDD12     VDD12  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
XCKEN   CLKE      CLKB      VSS       VSS    sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCKEP   CLKE      CLKB      VDD12     VDD12  sg13_lv_pmos w=0.9u  l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

* ---------------------------------------------------------------- StrongARM latch
XTAIL   TAIL      CLKE      VSS       VSS    sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

* 6 um2 per device gives 2.2 mV sigma for the pair.
XINS    PSENSE    GSENSE    TAIL      VSS    sg13_lv_nmos w=4u    l=1.5u  ng=2 as=1.36p  ad=0.76p  ps=9.36u pd=4.76u
XINR    PREF      GREF      TAIL      VSS    sg13_lv_nmos w=4u    l=1.5u  ng=2 as=1.36p  ad=0.76p  ps=9.36u pd=4.76u

* XLNS and XLNR set most of the offset because about 0.6 of their threshold
* mismatch reaches the input. Larger devices load OUTSENSE and OUTREF, which
* costs supply current and decision time at ss_cold.
XLNS    OUTSENSE  OUTREF    PSENSE    VSS    sg13_lv_nmos w=1u    l=0.3u  ng=2 as=0.34p  ad=0.19p  ps=3.36u pd=1.76u
XLNR    OUTREF    OUTSENSE  PREF      VSS    sg13_lv_nmos w=1u    l=0.3u  ng=2 as=0.34p  ad=0.19p  ps=3.36u pd=1.76u
XLPS    OUTSENSE  OUTREF    VDD12     VDD12  sg13_lv_pmos w=1u    l=0.3u  ng=2 as=0.34p  ad=0.19p  ps=3.36u pd=1.76u
XLPR    OUTREF    OUTSENSE  VDD12     VDD12  sg13_lv_pmos w=1u    l=0.3u  ng=2 as=0.34p  ad=0.19p  ps=3.36u pd=1.76u

* precharge
XPOS    OUTSENSE  CLKE      VDD12     VDD12  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPOR    OUTREF    CLKE      VDD12     VDD12  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPPS    PSENSE    CLKE      VDD12     VDD12  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPPR    PREF      CLKE      VDD12     VDD12  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---------------------------------------------------------------- output latch
* The inverters isolate the StrongARM from the state of the SR latch, whose
* input load would otherwise favour the previous decision by several mV. Their
* threshold is skewed low so that the common-mode dip of both outputs at small
* overdrive never sets and resets the latch together.
XISN    RESET     OUTSENSE  VSS       VSS    sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XISP    RESET     OUTSENSE  VDD12     VDD12  sg13_lv_pmos w=0.3u  l=0.3u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XIRN    SET       OUTREF    VSS       VSS    sg13_lv_nmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XIRP    SET       OUTREF    VDD12     VDD12  sg13_lv_pmos w=0.3u  l=0.3u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NOR latch
XSN1    STATE     RESET     VSS       VSS    sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSN2    STATE     STATEB    VSS       VSS    sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSP1    STATE     RESET     SET_MID   VDD12  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XSP2    SET_MID   STATEB    VDD12     VDD12  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRN1    STATEB    SET       VSS       VSS    sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRN2    STATEB    STATE     VSS       VSS    sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRP1    STATEB    SET       RESET_MID VDD12  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XRP2    RESET_MID STATE     VDD12     VDD12  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output driver
XON     REQ       STATEB    VSS       VSS    sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XOP     REQ       STATEB    VDD12     VDD12  sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* ---------------------------------------------------------------- wire loads
XW1     PSENSE    VSS  cparasitic c=2f
XW2     PREF      VSS  cparasitic c=2f
XW3     OUTSENSE  VSS  cparasitic c=3f
XW4     OUTREF    VSS  cparasitic c=3f
XW5     TAIL      VSS  cparasitic c=2f
XW6     CLKE      VSS  cparasitic c=5f
XW7     VREF_FILT VSS  cparasitic c=5f
XW8     GSENSE    VSS  cparasitic c=1f
XW9     GREF      VSS  cparasitic c=1f

.ends comparator
