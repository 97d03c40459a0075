# scsido

scsido is a dual-output switched-capacitor step-down converter IP on IHP SG13G2. One interleaved pair of 2:1 series-parallel cells, with 70 pF cap_cmim flying capacitors and sg13_hv switches, is shared in time between two 1.0 V rails: VDIG for the digital core and VANA for the sensor front end. Two clocked StrongARM comparators ask for charge, and a SystemVerilog arbiter grants at most one pulse per 10 ns cycle, steered by eight demultiplexing switches to the rail that asked. VANA is served first, so VDIG's load steps reach it only through the shared input, reference and flying-capacitor state.

## 1. Block diagram

The blocks and their signals are shown below.

```
                      VIN
                       │
 EN ──┬──►┌────────────┴────────┐ S1, S4 gates ┌──────────────┐ TOPA BOTA ┌────────────┐
      │   │ gate_drive          │─────────────►│ power_stage  │──────────►│ demux      │──► VDIG (1 nF)
      │   │ NOR non-overlap,    │              │ 2 × 70 pF    │ TOPB BOTB │ 8 × S2, S3 │──► VANA (2 nF)
      │   │ level shifters,     │ S2, S3 gates └──────────────┘           └─────▲──────┘
      │   │ drivers, VIN hold   │───────────────────────────────────────────────┘
      │   └────────────▲────────┘
      │                │ PHASE, SELD, SELA
      │   ┌────────────┴────────┐ REQD, REQA       ┌──────────────┐◄── VDIG, VREF
      └──►│ arbiter (SV,        │◄─────────────────│ comparator×2 │◄── VANA, VREF
 CLK ─┬──►│ d_cosim, Verilator) │                  └──────▲───────┘
      │   └─────────────────────┘                         │
      └───────────────────────────────────────────────────┘
```

## 2. Pins

The top-level subcircuit `scsido` in spice/scsido.spice takes its pins in this order.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 2.3 to 2.5 V | power input |
| VDD12 | supply | 1.2 V ±10% | comparators, clocking, logic, level-shifter inputs |
| VSS | ground | 0 V | common ground |
| VDIG | output | 1.0 V | digital core rail, up to 1.2 mA |
| VANA | output | 1.0 V | sensor front-end rail, up to 0.8 mA |
| VREF | input | 1.0 V | reference from the SoC |
| CLK | input | VDD12 | 100 MHz comparator and arbiter clock |
| EN | input | VDD12 | low holds the arbiter in reset and every switch open |

## 3. Results

RESULTS_TABLE

## 4. Run time

Every steady-state testbench starts from the settled state (outputs at 1.0 V, each flying capacitor at its periodic voltage) and runs its 2 µs window plus 0.3 µs. The decks use Gear integration with reltol=3e-4 and the KLU solver, and keep ngspice's trtol at 7 although the arbiter's bridges are present. Looser settings stopped the runs with a timestep too small (doc/failures.rst, section 3).

TIMING_TEXT

## 5. Use

Two commands do all the set-up on a fresh machine with the ihp-sg13g2 kit, ngspice, Verilator and signoff installed. `make sim` builds the arbiter's co-simulation library and runs the function testbench at the typical corner, printing both output means and ripples. `make test` runs the unit tests of the measurement code and then `signoff run` on each configuration in signoff/. `.ci/run` installs the packages that these need and calls `make test`.

`signoff` is a tool that the project needs: it runs the testbenches at the corners and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list, signoff/pending, which CI prints.

## 6. Files

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, power_core and the top level |
| rtl/ | the arbiter and its d_cosim wrapper |
| benches/ | the ngspice testbenches, their harness and measure.py, which turns waveforms into figures |
| benches/blocks/ | block testbenches, run by hand |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code and their cases |
| doc/ | the design review and the design failures |
