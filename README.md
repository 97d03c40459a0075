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

Every figure below is simulated from the schematic (transistors with junction areas and estimated wire loads). Nothing is drawn or extracted yet, and the real-number model is not built. Three kinds of run made the figures. The partial CI run is `.ci/run` on a clean clone of the commit before the KLU solver was added, stopped after 36 minutes with 14 of its whole-circuit runs finished. The corner runs are `signoff sim signoff/scsido.toml BENCH --corner CORNERS` on the present decks, for the benches and conditions named. The tt runs are the same command at tt alone. A worst figure is the worst over the runs listed, and a run that was not made in this session is named as such.

| Row | Limit | Worst figure | At | Met | From | Run |
|---|---|---|---|---|---|---|
| function_tt | ≤ 30 mV | 10.95 mV (VDIG 1.011 V, VANA 1.006 V) | tt | yes | schematic | partial CI run |
| function | ≤ 30 mV | 10.95 mV | tt (ss_cold 7.9, ff_hot 9.3) | yes | schematic | partial CI run |
| vana_step | ≤ 20 mV | 0.27 mV | ss_cold | yes, on the schematic, not yet on the extracted core | schematic | partial CI run |
| vana_step_stretch | ≤ 10 mV (stretch) | 0.27 mV | ss_cold | yes | schematic | partial CI run |
| vana_mean | 0.970 to 1.030 V | 1.028 V | ff_hot, 0.2 mA, sample 3 | no, one run stopped (timestep too small at ff_hot, 0.8 mA, sample 3), the 17 others within | schematic | partial CI run (tt), corner runs (ss_cold and ff_hot at both loads) |
| vana_ripple | ≤ 60 mV | 26.5 mV | ff_hot | yes, on the schematic, not yet on the extracted core | schematic | partial CI run |
| vin_rejection | ≤ 5 mV | 2.22 mV | ss_cold | yes | schematic | corner runs of supply |
| efficiency | ≥ 55% | 60.2% | ss_cold, VIN 2.4 V | yes, on the schematic, not yet on the extracted core | schematic | corner runs of efficiency |
| efficiency_stretch | ≥ 70% (stretch) | 62.5% | tt, VIN 2.4 V | no | schematic | corner runs of efficiency |
| startup | ≤ 3 µs | 2.95 µs (tt 0.27, ss_cold 0.35) | ff_hot | yes | schematic | corner runs of startup |
| idle_current | ≤ 200 µA | 36.6 µA (VIN 2.4 µA, VDD12 34.2 µA) | tt | yes | schematic | tt run of idle |
| model_agreement | ≤ 3 pp | not measured | | no, the model is not built | | |
| logic_bench, logic_reset | 0 | not measured | | no, not built | | |
| flow_violations, flow_setup, flow_hold | 0, ≥ 0 ns | not measured | | no, not built | | |
| startup_hold_current (own) | ≤ 50 µA | 0.105 µA | ff_hot | yes | schematic | corner runs of startup |
| startup_enable_current (own) | ≤ 50 µA | 2.43 µA | ff_hot | yes | schematic | corner runs of startup |
| startup_hold_outputs (own) | ≤ 0.1 V | 8 µV | ss_cold | yes | schematic | corner runs of startup |
| supply_loss_current (own) | ≤ 50 µA | 0.0035 µA | tt | yes | schematic | tt and corner runs of hold |
| supply_loss_outputs (own) | ≤ 1.05 V | 0.999 V | ss_cold | yes | schematic | tt and corner runs of hold |
| arbiter_duty (own) | ≤ 80% | 86.5% | ss_cold, 0.8 mA, sample 3 | no | schematic | partial CI run (tt, 48.5 to 51%), corner runs (ss_cold, and ff_hot at 34.5% in two samples, the third stopped) |
| startup_noload (own) | ≤ 3 µs | not settled within 3.5 µs, VDIG peaks at 1.070 V | ff_hot | no | schematic | corner run of startup at ff_hot |

The plan's first-cut figures at tt are compared below with the simulated ones. The charge, energy and efficiency come from the efficiency testbench at VIN 2.4 V and 1.5 mA, and the other figures from the testbench named beside them.

| Quantity | Plan at tt | Simulated at tt |
|---|---|---|
| charge per pulse | 46 pC | 40.5 pC |
| arbiter duty at 1.5 mA | 33 pulses per µs | 37 pulses per µs |
| arbiter duty at 2.0 mA | 43% | 48.5 to 51% (mean testbench, 3 samples) |
| switching energy per pulse from VIN | 14 pJ (gate drive) | 14.9 pJ (gate drive and plate parasitics) |
| efficiency | 64% | 62.5% |
| VANA ripple | 40 mV at most | 21.7 mV (step testbench) |
| VANA mean | 1.0 V + up to 27 mV | 1.004 to 1.026 V (mean testbench, 3 samples) |

The comparator misses its offset budget: a 20-sample mismatch run of its block testbench at tt gave 5.6 mV sigma against 2.5 mV. The gate drive misses its delay budget, 3.6 ns at ss_cold against 1.5 ns, while its dead time is at least 738 ps at every corner. Both come from benches/blocks and are block budgets, not rows of the specification.

## 4. Run time

Every steady-state testbench starts from the settled state (outputs at 1.0 V, each flying capacitor at its periodic voltage) and runs its 2 µs window plus 0.3 µs. The decks use Gear integration with reltol=3e-4 and the KLU solver, and keep ngspice's trtol at 7 although the arbiter's bridges are present. Looser settings stopped the runs with a timestep too small (doc/failures.rst, section 3).

A whole-circuit run of 2.3 µs took 15 minutes on one thread at tt (step testbench, with other runs sharing the machine), against a budget of 10 minutes. The longest runs are the start-up runs of 4.3 µs. The whole CI run, with about 38 whole-circuit runs on 8 cores, is estimated at 95 to 100 minutes against an aim of 30 and a budget of 45, from the partial CI run, which finished 14 runs in 36 minutes. A complete CI run was not made in this session, so its wall time is not yet recorded.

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
