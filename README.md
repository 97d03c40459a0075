# scsido

scsido is a dual-output switched-capacitor step-down converter IP on IHP SG13G2. Two interleaved 2:1 series-parallel cells, each with a 70 pF cap_cmim flying capacitor and sg13_hv switches, are shared in time between two 1.0 V rails: VDIG for the digital core and VANA for the sensor front end. Two clocked StrongARM comparators ask for charge, and a SystemVerilog arbiter grants at most one pulse per 10 ns cycle, steered by eight demultiplexing switches to the rail that asked. Each cell has its own phase and conduction bit, so a pulse uses one cell or both. Each output has its own gear: in gear 1 its pulses use one cell, the cells taking turns, and in gear 2 both. The arbiter raises an output to gear 2 when its landed pulses keep falling short, and lowers it after five quiet comparisons, so the charge of a pulse follows the load of its own output and not the corner. VANA is served first, and VDIG's load steps never change the size of VANA's pulses.

## 1. Block diagram

The blocks and their signals are shown below.

```
                      VIN
                       │
 EN ──┬──►┌────────────┴────────┐ S1, S4 gates ┌──────────────┐ TOPA BOTA ┌────────────┐
      │   │ gate_drive          │─────────────►│ power_stage  │──────────►│ demux      │──► VDIG (1 nF)
      │   │ non-overlap per     │              │ 2 × 70 pF    │ TOPB BOTB │ 8 × S2, S3 │──► VANA (2 nF)
      │   │ cell, level shifters│ S2, S3 gates └──────────────┘           └─────▲──────┘
      │   │ drivers, VIN hold   │───────────────────────────────────────────────┘
      │   └────────────▲────────┘
      │                │ PA, PB, GA, GB, SEL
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

## 3. Operation

Both comparators evaluate on the rising edge of CLK and hold their decision in an SR latch. The arbiter registers the requests on the falling edge and, on the same edge, sets the select bit SEL, the conduction bits GA and GB of the cells that conduct, and toggles the phase bit PA or PB of each conducting cell. A cell whose conduction bit is low keeps its phase and its output switches open. The pulse conducts until the next falling edge. The arbiter keeps the rules below, each checked in every cycle by its testbench (section 6).

| Rule | Content |
|---|---|
| priority | VANA is served first. A pending VDIG request is served after at most 2 cycles. No pulse goes to an output that did not request it. |
| quantum | In gear 1 a pulse uses one cell, the cells taking turns across both outputs. In gear 2 it uses both. An output rises to gear 2 when, twice within 8 cycles, its comparison two cycles after a pulse to it (with none between) still requests. It falls to gear 1 after 5 comparisons in a row without a request. |
| start | After EN rises each output stays in gear 1 until one of its comparisons is satisfied or 64 cycles have passed. |
| landing | In gear 1, and until the first pulse of a new gear has been served, an output served in one cycle is not served in the next. |

The power switches are held open by the VIN domain itself. A detector of sg13_hv devices senses VDD12, and while VDD12 is below about 0.8 V or EN is low it holds every level shifter at its off side and every driver off, so either rail may come up first.

## 4. Results

Every figure below is simulated from the schematic (transistors with junction areas and estimated wire loads). Nothing is drawn or extracted yet, so the rows that name the extracted core (vana_step, vana_ripple, efficiency) are met on the schematic only, and the real-number model is not built. The figures come from one complete `.ci/run` of commit 36ea0df on a clean clone with an empty HOME ("the CI run"), read from its testbench outputs. A worst figure is the worst over the runs of its row, and the margin is its distance to the nearer limit.

| Row | Limit | Worst figure | Corner | Margin | From | Run |
|---|---|---|---|---|---|---|
| function_tt | ≤ 30 mV | 3.65 mV (VDIG 1.0037 V, VANA 1.0024 V) | tt | 26.4 mV | schematic | CI run |
| function | ≤ 30 mV | 4.41 mV (ss_cold 2.68, tt 3.65) | ff_hot | 25.6 mV | schematic | CI run |
| vana_step | ≤ 20 mV | 0.21 mV (tt and ff_hot 0) | ss_cold | 19.8 mV | schematic, not yet the extracted core | CI run |
| vana_step_stretch | ≤ 10 mV (stretch) | 0.21 mV | ss_cold | 9.8 mV | schematic | CI run |
| vana_mean | 0.970 to 1.030 V | 1.0212 V, lowest 0.9999 V | tt, 0.2 mA, sample 3 | 8.8 mV | schematic | CI run, 16 of 18 runs. Two runs stopped (design failures, section 7) and the row is on the pending list |
| vana_ripple | ≤ 60 mV | 15.9 mV | ff_hot | 44.1 mV | schematic, not yet the extracted core | CI run |
| vin_rejection | ≤ 5 mV | 0.99 mV | ss_cold | 4.0 mV | schematic | CI run |
| efficiency | ≥ 55% | 59.3% (ss_cold 60.0, tt 60.1) | ff_hot, VIN 2.4 V | 4.3 points | schematic, not yet the extracted core | CI run |
| efficiency_stretch | ≥ 70% (stretch) | 60.1% | tt, VIN 2.4 V | missed by 9.9 points | schematic | CI run |
| startup | ≤ 3 µs | 0.749 µs (tt 0.608, ff_hot 0.548) | ss_cold | 2.25 µs | schematic | CI run |
| idle_current | ≤ 200 µA | 36.6 µA (VIN 2.4 µA, VDD12 34.3 µA) | tt | 163 µA | schematic | CI run |
| model_agreement | ≤ 3 pp | not measured | | | | the model is not built |
| logic_bench, logic_reset | 0 | not measured | | | | not built |
| flow_violations, flow_setup, flow_hold | 0, ≥ 0 ns | not measured | | | | not built |
| arbiter_duty (own) | ≤ 80% | 78.0% (samples 1 and 2 at 71.5 and 71.0%) | ss_cold, 0.8 mA, sample 3 | 2.0 points | schematic | CI run |
| startup_noload (own) | ≤ 3 µs | 0.448 µs, VDIG peak 1.0046 V | ff_hot | 2.55 µs | schematic | CI run |
| startup_hold_current (own) | ≤ 50 µA | 0.141 µA (tt 0.113, ss_cold 0.088) | ff_hot | 49.9 µA | schematic | CI run |
| startup_enable_current (own) | ≤ 50 µA | 2.44 µA (tt 2.38, ss_cold 2.24) | ff_hot | 47.6 µA | schematic | CI run |
| startup_hold_outputs (own) | ≤ 0.1 V | 17 µV | ss_cold | 0.1 V | schematic | CI run |
| supply_loss_current (own) | ≤ 50 µA | 0.037 µA (tt 0.015, ss_cold 0.010) | ff_hot | 50 µA | schematic | CI run |
| supply_loss_outputs (own) | ≤ 1.05 V | 1.0000 V (tt 0.996, ff_hot 0.989) | ss_cold | 50 mV | schematic | CI run |

The figures that the plan aims at are gathered below from the same CI run.

| Figure | Aim | Worst | Corner |
|---|---|---|---|
| VANA mean | 1.000 ± 0.020 V | 1.0212 V, missed by 1.2 mV | tt, 0.2 mA, sample 3 |
| efficiency | ≥ 58% on the extracted core | 59.3% on the schematic | ff_hot |
| VANA ripple | ≤ 45 mV | 15.9 mV | ff_hot |
| VANA excursion under the VDIG step | ≤ 10 mV | 0.21 mV | ss_cold |
| arbiter duty at 2.0 mA | ≤ 80% | 78.0% | ss_cold, sample 3 |
| VDIG peak after a no-load start | ≤ 1.045 V | 1.0046 V | ff_hot |
| VDIG ripple at nominal load | recorded | 71.9 mV (ss_cold 51.9, ff_hot 31.5) | tt |
| VDIG low after the 0.2 to 1.2 mA step | recorded | 0.954 V (tt 0.969, ff_hot 0.974) | ss_cold |
| charge of one cell at 1.5 mA | recorded | 21.3 pC (tt 23.2, ff_hot 23.7) | ss_cold |
| switching energy of one cell's pulse | recorded | 10.3 pJ (tt 9.8, ss_cold 9.4) | ff_hot |

## 5. Blocks

Each block budget of the architecture is held by a row of benches/blocks/blocks.toml, which `make blocks` runs through `signoff sim` at the three locked corners, 30 mismatch samples for the comparator offset. The figures below come from one `make blocks` run of commit 36ea0df, made at the lowest priority while the CI run used the machine. In that run the comparator testbench at ss_cold ran out of its 30-minute limit for lack of processor time, so its figures at ss_cold are from a `signoff sim` run of the same testbench on the same circuit made while the comparator was designed, and the 30-sample offset runs, which `make blocks` runs last, did not start. The offset figures are from `signoff sim benches/blocks/blocks.toml comparator_offset --corner C --samples 30 --seed 1` on the same circuit. The comparator solver testbench stopped at all three corners (design failures, section 7). The table gives the figures at tt, ss_cold and ff_hot.

| Budget | Limit | tt | ss_cold | ff_hot | Met |
|---|---|---|---|---|---|
| comparator offset sigma, 30 samples | ≤ 2.5 mV | 7.51 mV | 8.71 mV | 6.96 mV | no |
| comparator decision at 1 mV | ≤ 2 ns | 1.18 ns | 1.74 ns | 1.02 ns | yes |
| comparator solver testbench, 200 cycles | runs through | stopped at 0.016 µs | stopped at 0.67 µs | stopped at 0.37 µs | no |
| comparator power at 100 MHz | ≤ 20 µW | 14.5 µW | 10.9 µW | 19.3 µW | yes |
| gate drive, phase edge to switch on | ≤ 1.5 ns at ss_cold | 1.89 ns | 2.46 ns | 1.67 ns | no |
| gate drive, least dead time | ≥ 150 ps | 388 ps | 499 ps | 309 ps | yes |
| switching energy per cell and pulse | ≤ 7 pJ | 8.79 pJ | 7.42 pJ | 10.46 pJ | no |
| loop resistance (S1 + S2 or S4 + S3) | ≤ 55 Ω at ss_cold | 44.2 Ω | 52.8 Ω | 43.7 Ω | yes |

The comparator offset, the drive delay and the switching energy miss their budgets and stand on the pending list with their attempts (design failures, sections 8 and 10). None of them makes a row of section 4 fail: the VANA mean keeps its margin because a gear-1 pulse is half the first cut's, and the duty at ss_cold stays within 80% with the slower drive.

## 6. Arbiter testbench

tests/arbiter/arbiter_bench.sv runs rtl/arbiter.sv against model/scsido_model.sv, a cycle-level load model with real-valued outputs. Each cell's pulse carries Q = C·(VIN − 2·VOUT)·tanh(t/2τ) and lands exponentially with the loop time constant, the loads draw their current at 1.0 V and act as resistors below it, and each comparator compares its output at the rising edge with VREF plus an offset. The corner data are those of the architecture's budget (15, 24 and 35 pC a cell at ss_cold, tt and ff_hot). Every cycle is checked against a second, separately written reading of the rules, and 14,110 cycles of random requests with EN dropped in mid-pulse are run as well. `make arbiter` runs it in Icarus and fails unless it ends with `bench_failures = 0`. In the CI run of commit 36ea0df it ended with `bench_failures = 0`, and a run of the same RTL during design passed 162 checks and listed 5 misses, which are kept as cases and do not count (design failures, section 11).

The figures of the architecture's cycle-level calculation are repeated on the RTL below, with the expected figure first and the testbench's second.

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| VANA mean, 0.2 mA, VDIG 1.2 mA, offset +7.5 mV | 1.010 / 1.0099 V | 1.012 / 1.0120 V | 1.014 / 1.0140 V |
| VANA mean, 0.8 mA, VDIG 1.2 mA, offset −7.5 mV | 0.996 / 0.9967 V | 0.993 / 0.9935 V | 0.995 / 0.9959 V |
| duty, VANA 0.8 mA, VDIG 1.2 mA | 63 / 61.0% | 55 / 54.0% | 54 / 53.5% |
| VDIG range, VANA 0.5 mA, VDIG 1.0 mA | 0.973 to 1.023 / 0.971 to 1.025 V | 0.985 to 1.035 / 0.981 to 1.036 V | 0.979 to 1.019 / 0.979 to 1.020 V |
| VDIG in gear 2 after a 0.2 to 1.2 mA step | 4 / 7 cycles | 5 / 6 cycles | never / never |
| VDIG low after the step | 0.961 / 0.9442 V | 0.970 / 0.9704 V | 0.976 / 0.9755 V |
| VDIG peak, no-load start | 1.011 / 1.0105 V | 1.005 / 1.0053 V | 1.012 / 1.0115 V |
| VDIG peak after a 1.2 to 0.2 mA step | 1.017 / 1.0140 V | 1.028 / 1.0216 V | 1.030 / 1.0295 V |

With the worst offsets held constant (±10.5 mV, the 3σ budget and 3 mV of coupling), the no-load start at ff_hot ended in gear 1 with VDIG at most 1.0115 V, and at ff_hot with VANA at 0.2 mA both outputs stayed in gear 1 with a VANA mean of 1.0171 V. At ss_cold with VANA at 0.8 mA both outputs ran in gear 2 at 60.0% duty with a VANA mean of 0.9928 V. In the step case at ss_cold VANA never left gear 1 and moved 0.01 mV beyond its band, while VDIG reached gear 2 seven cycles after the step.

## 7. Run time

Every steady-state testbench starts from the settled state, with both outputs 12 mV above 1.0 V and each flying capacitor half a swing below VIN/2 with its bottom plate at VSS, so the first comparisons are satisfied and both outputs enter their window in gear 1. It opens its window 0.15 µs later. The windows are 1 µs for function and efficiency, 2 µs for mean and supply, 0.5 µs before and 0.7 µs after the load step, 0.5 µs for idle and 0.4 µs after VDD12 is lost for hold. The startup testbench raises the rails and EN in its first 0.4 µs and ends 1.6 µs after EN, which leaves at least 0.8 µs after the slowest settling of the CI run. A startup run whose outputs end outside the 5% band prints no settling time, so its row fails. The decks use trapezoidal integration at reltol=1e-3 and trtol 2, abstol at 10 nA and the default sparse solver, because runs stopped with abstol at 0.1 nA under every integration setting and with KLU (design failures, section 7).

A 0.25 µs slice of the function testbench at tt, taken from the CI run's own deck, was profiled with `rusage all` while that run was going. The table gives its figures beside those of the first cut from the architecture's profile.

| Quantity | Present | First cut |
|---|---|---|
| MOSFETs of the whole circuit | 349, of which gate_drive holds 231 and the comparators 62 | about 370 |
| circuit equations | 2149 | |
| accepted time points a clock cycle | 141 | 206 |
| rejected time points a clock cycle | 39 | 67 |
| Newton iterations a time point | 3.54 | 3.4 |
| share of device evaluation | 85% (78.9 s of 92.8 s) | 88% |
| one iteration | 4.9 ms, nine runs on eight cores | about 4 ms |

The CI run of commit 36ea0df spent 3063 s in the testbenches of signoff and 3505 s (58 minutes) in all, on 8 cores, against an aim of 45 minutes and a limit of 90. A `make blocks` and a `make crossed` run shared the machine at the lowest priority. The completed whole-circuit runs took 373 core-minutes for 62.3 simulated µs, 6.0 core-minutes a simulated µs with eight runs sharing the machine, and the longest, the mean testbench at ss_cold with VANA at 0.8 mA, took 18.5 minutes. The extracted core does not exist yet, so its cost is not known. The run ended SIGNOFF FAIL, because its two stopped mean runs and the planted fault, whose patched run stopped too, were not yet on the pending list. They are now, with no change to any circuit or testbench, and the stops repeat exactly.

## 8. Sweeps outside CI

Three make targets run the sweeps that are too long for CI and keep their printouts in build/sweeps. `make blocks` runs the block testbenches (section 5). `make mismatch` runs 30 mismatch samples of the mean testbench at ff_hot with VANA at 0.2 mA and at ss_cold with VANA at 0.8 mA, and 10 samples of a no-load start at ff_hot. `make crossed` runs each block testbench and the function testbench at the crossings of the specification's ranges in benches/crossed.toml: sf and fs at tt conditions, ss at 85 °C, ff at −20 °C, ff at VIN 2.3 V, ss at VIN 2.5 V, and ss and ff with the flying capacitance crossed (cap wcs at ss, bcs at ff).

`make blocks` ran once, with the gaps given in section 5. `make mismatch` has not been run on the present testbenches, so the 30-sample figures of the VANA mean and the 10-sample no-load start are not known yet. `make crossed` was started after the CI run at the lowest priority and had not finished when this was written, so the crossed corners have no results yet, and no crossed case is held by a row.

## 9. Use

Two commands do all the set-up on a fresh machine with the ihp-sg13g2 kit, ngspice, Verilator, Icarus and signoff installed. `make sim` builds the arbiter's co-simulation library and runs the function testbench at the typical corner, printing both output means and ripples. `make test` runs the unit tests of the measurement code, the arbiter testbench and then `signoff run` on each configuration in signoff/. `.ci/run` installs the packages that these need and calls `make test`. `make blocks`, `make mismatch` and `make crossed` run the sweeps of section 8 and keep their printouts in build/sweeps.

`signoff` is a tool that the project needs: it runs the testbenches at the corners and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list, signoff/pending, which CI prints.

## 10. Files

The repository holds the directories below.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, power_core and the top level |
| rtl/ | the arbiter and its d_cosim wrapper |
| model/ | the cycle-level load model used by the arbiter testbench |
| benches/ | the ngspice testbenches, their harness, measure.py, which turns waveforms into figures, and the crossed-corner configuration |
| benches/blocks/ | block testbenches and their configuration for signoff sim |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, the arbiter testbench, planted faults and test cases |
| doc/ | the design review and the design failures |
