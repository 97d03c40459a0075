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

Every figure below is simulated from the schematic (transistors with junction areas and estimated wire loads). Nothing is drawn or extracted yet, and the real-number model is not built. The figures come from one complete `.ci/run` on a clean clone with an empty HOME, of the commit that gave the circuits and decks their present form ("the CI run" below), except where the table names a `signoff sim` run of a deck that changed after it. A worst figure is the worst over the runs of its row.

| Row | Limit | Worst figure | At | Met | From | Run |
|---|---|---|---|---|---|---|
| function_tt | ≤ 30 mV | 10.31 mV (VDIG 1.010 V, VANA 1.006 V) | tt | yes | schematic | CI run |
| function | ≤ 30 mV | 10.31 mV (ss_cold 7.93, ff_hot 9.33) | tt | yes | schematic | CI run |
| vana_step | ≤ 20 mV | 0.30 mV (tt 0, ff_hot 0.25) | ss_cold | yes, on the schematic, not yet on the extracted core | schematic | CI run |
| vana_step_stretch | ≤ 10 mV (stretch) | 0.30 mV | ss_cold | yes | schematic | CI run |
| vana_mean | 0.970 to 1.030 V | 1.0281 V, lowest 1.0038 V | ff_hot, 0.2 mA, sample 3 | no, one run stopped (timestep too small at 1.41 µs, ss_cold, 0.2 mA, sample 2), the 17 others within | schematic | CI run |
| vana_ripple | ≤ 60 mV | 26.5 mV | ff_hot | yes, on the schematic, not yet on the extracted core | schematic | CI run |
| vin_rejection | ≤ 5 mV | 2.86 mV | ss_cold | yes | schematic | CI run |
| efficiency | ≥ 55% | 60.2% (tt 62.3, ff_hot 61.7) | ss_cold, VIN 2.4 V | yes, on the schematic, not yet on the extracted core | schematic | CI run |
| efficiency_stretch | ≥ 70% (stretch) | 62.3% | tt, VIN 2.4 V | no | schematic | CI run |
| startup | ≤ 3 µs | 2.52 µs (tt 0.27, ss_cold 0.35) | ff_hot | yes | schematic | CI run |
| idle_current | ≤ 200 µA | 36.2 µA (VIN 2.4 µA, VDD12 33.9 µA) | tt | yes | schematic | signoff sim of idle at tt, after the deck's change to xtrtol=1 (its CI run stopped at 41 ns) |
| model_agreement | ≤ 3 pp | not measured | | no, the model is not built | | |
| logic_bench, logic_reset | 0 | not measured | | no, not built | | |
| flow_violations, flow_setup, flow_hold | 0, ≥ 0 ns | not measured | | no, not built | | |
| startup_hold_current (own) | ≤ 50 µA | 0.116 µA | ff_hot | yes | schematic | CI run |
| startup_enable_current (own) | ≤ 50 µA | 2.43 µA | ff_hot | yes | schematic | CI run |
| startup_hold_outputs (own) | ≤ 0.1 V | 9 µV | ss_cold | yes | schematic | CI run |
| supply_loss_current (own) | ≤ 50 µA | 0.065 µA (tt 0.004, ss_cold 0.003) | ff_hot | yes | schematic | signoff sim of hold at ff_hot for the magnitude (the CI run printed −0.065 µA), CI run at tt and ss_cold |
| supply_loss_outputs (own) | ≤ 1.05 V | 0.999 V | ss_cold | yes | schematic | CI run |
| arbiter_duty (own) | ≤ 80% | 86.5% (samples 1 and 2 at 80.0 and 77.5%) | ss_cold, 0.8 mA, sample 3 | no | schematic | mean runs of the CI run (tt 48.5 to 51%, ff_hot 34.5 to 36.5%). The row held tt alone in that run and now names all three corners |
| startup_noload (own) | ≤ 3 µs | not settled within 3.2 µs, VDIG stays at 1.070 V | ff_hot | no | schematic | CI run |

The plan's first-cut figures at tt are compared below with the simulated ones of the CI run. The charge, energy and efficiency come from its efficiency testbench at VIN 2.4 V and 1.5 mA, and the other figures from the testbench named beside them.

| Quantity | Plan at tt | Simulated at tt |
|---|---|---|
| charge per pulse | 46 pC | 40.5 pC |
| arbiter duty at 1.5 mA | 33 pulses per µs | 37 pulses per µs |
| arbiter duty at 2.0 mA | 43% | 48.5 to 51% (mean testbench, 3 samples) |
| switching energy per pulse from VIN | 14 pJ (gate drive) | 15.1 pJ (gate drive and plate parasitics) |
| efficiency | 64% | 62.3% |
| VANA ripple | 40 mV at most | 21.7 mV (step testbench) |
| VANA mean | 1.0 V + up to 27 mV | 1.004 to 1.025 V (mean testbench, 3 samples) |

The comparator misses its offset budget: a 20-sample mismatch run of its block testbench at tt gave 5.6 mV sigma against 2.5 mV. The gate drive misses its delay budget, 3.6 ns at ss_cold against 1.5 ns, while its dead time is at least 738 ps at every corner. Both come from benches/blocks and are block budgets, not rows of the specification.

## 4. Run time

Every steady-state testbench starts from the settled state (outputs at 1.0 V, each flying capacitor at its periodic voltage) and runs its 2 µs window plus 0.3 µs. The startup testbench runs 3.6 µs, in which the rails and EN come up in the first 0.4 µs and the run ends 3.2 µs after EN. The decks use Gear integration at reltol=1e-3 with the KLU solver and set ngspice's truncation-error tolerance to 2 (xtrtol), because a larger one let the time step grow across the comparators' regeneration and stopped the runs (design failures, section 3).

The CI run took 94 minutes on 8 cores (5653 s, of which signoff took 5597 s), against a budget of 45 minutes and an aim of 30. Its whole-circuit runs took 14 to 24 minutes each at 2.3 µs and up to 31 minutes for the startup run at ss_cold, with eight runs sharing the machine, against a budget of 10 minutes a run. The CI run on record before the present decks took 5351 s. Both budgets are missed. A Newton iteration of the whole circuit (about 350 MOSFETs) takes about 4 ms on one thread and a time point takes 3.5 iterations, about 260 time points a clock cycle.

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
