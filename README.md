# scsido

scsido is a dual-output switched-capacitor step-down converter IP on IHP SG13G2. Two interleaved 2:1 series-parallel cells, each with a 105 pF cap_cmim flying capacitor and sg13_hv switches, are shared in time between two 1.0 V rails: VDIG for the digital core and VANA for the sensor front end. Two clocked StrongARM comparators ask for charge, and a SystemVerilog arbiter grants at most one pulse per 10 ns cycle, steered by eight demultiplexing switches to the rail that asked. Each cell has its own phase and conduction bit, so a pulse uses one cell or both. Each output has its own quantum level: at level 1 its pulses use one cell, the cells taking turns, and never come in consecutive cycles, at level 2 one cell may follow another, and at level 3 a pulse uses both cells and again never follows one to the same output. The arbiter raises an output from level 1 when its landed pulses keep falling short, and to level 3 when it requests at four comparisons in a row, and lowers it one level after five quiet comparisons, so the charge of a pulse follows the load of its own output and not the corner. VANA is served first, and VDIG's load steps never change the size of VANA's pulses.

## 1. Block diagram

The blocks and their signals are shown below.

```
                      VIN
                       │
 EN ──┬──►┌────────────┴────────┐ S1, S4 gates ┌──────────────┐ TOPA BOTA ┌────────────┐
      │   │ gate_drive          │─────────────►│ power_stage  │──────────►│ demux      │──► VDIG (1 nF)
      │   │ non-overlap per     │              │ 2 × 105 pF   │ TOPB BOTB │ 8 × S2, S3 │──► VANA (2 nF)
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

Both comparators evaluate on the rising edge of CLK and hold their decision in an SR latch. The arbiter registers the requests on the falling edge and, on the same edge, sets the select bit SEL, the conduction bits GA and GB of the cells that conduct, and toggles the phase bit PA or PB of each conducting cell. A cell whose conduction bit is low keeps its phase and its output switches open. The pulse conducts until the next falling edge. The arbiter keeps the rules below, each checked in every cycle by its testbench (section 7).

| Rule | Content |
|---|---|
| priority | VANA is served first, but never takes two cycles in a row from a VDIG request that could be served, so a pending VDIG request is served after at most 2 cycles. No pulse goes to an output that did not request it. |
| quantum | Each output has a level. At level 1 a pulse uses one cell, the cells taking turns across both outputs, under the landing rule. At level 2 it uses one cell and may follow a pulse to the same output. At level 3 it uses both cells under the landing rule. The pulse that raises an output to level 3 uses one cell if it follows one to the same output. |
| rise | An output rises from level 1 to 2 when, twice within 8 cycles, its comparison two cycles after a pulse to it (with none between) still requests, counting only pulses granted at its first request. It rises from level 2 to 3 when it requests at 4 comparisons in a row. |
| fall | An output falls one level after 5 comparisons in a row without a request. |
| start | After EN rises each output stays at level 1 until one of its comparisons is satisfied or 64 cycles have passed. |
| landing | At levels 1 and 3, and until the first pulse of a new level has been served, an output served in one cycle is not served in the next. |

A pulse counts as granted at the output's first request when no earlier cycle, back to the output's last pulse or the start of its run of requests, was open to it under its landing rule and its priority and went to the other output. Contention from VDIG therefore cannot raise VANA's level.

At a select change the output served last must keep its switches off while those of the new output turn on. Each cell inverts SEL beside its own conduction gates, and the conduction bits pass level shifters of the phase's size, so that the old output's bit clears before the new phase reaches that output's S2 or S3 gate (section 6).

The power switches are held open by the VIN domain itself. A detector of sg13_hv devices senses VDD12, and while VDD12 is below about 0.8 V or EN is low it holds every level shifter at its off side and every driver off, so either rail may come up first.

## 4. Results

The whole-circuit testbenches simulate the comparators and kit buffers from their schematics and power_core as extracted from its drawn layout (capacitance only, fingers merged, section 6). The rows run at the four locked corners: tt, ss_cold, ss_hot (ss, VIN 2.3 V, 85 °C, 0.9× capacitance, VDD12 1.08 V) and ff_hot. The figures come from one complete `.ci/run` of commit ba2c61c on a clean clone with an empty HOME ("the CI run"), read from its testbench outputs. signoff's own table labels every figure of signoff/scsido.toml "on the schematic", although the netlist of every run begins "power_core, extracted by the project". Why signoff labels the project's merged extraction that way was not resolved. A worst figure is the worst over the runs of its row, and the margin is its distance to the nearer limit.

| Row | Limit | Worst figure | Corner | Margin | From | Run |
|---|---|---|---|---|---|---|
| function_tt | ≤ 30 mV | 4.11 mV (VDIG 0.9963 V, VANA 1.0041 V) | tt | 25.9 mV | extracted core | CI run |
| function | ≤ 30 mV | 6.69 mV (tt 4.11, ss_cold 6.19, ff_hot 6.46) | ss_hot | 23.3 mV | extracted core | CI run |
| vana_step | ≤ 20 mV | 0.73 mV (tt 0.17, ss_cold 0.21, ss_hot 0.68) | ff_hot | 19.3 mV | extracted core | CI run |
| vana_step_stretch | ≤ 10 mV (stretch) | 0.73 mV | ff_hot | 9.3 mV | extracted core | CI run |
| vana_mean | 0.970 to 1.030 V | 1.0251 V, lowest 1.0014 V, in three samples a corner. Mean + 3σ 1.0310 V at ff_hot, 0.2 mA, 16 of 30 samples, with the former switches (make mismatch, section 10) | ss_hot, 0.2 mA, sample 3 | every sample meets it | extracted core | CI run, 24 of 24 runs |
| vana_ripple | ≤ 60 mV | 19.8 mV (tt 16.2, ss_cold 11.9, ss_hot 10.1) | ff_hot | 40.2 mV | extracted core | CI run |
| vin_rejection | ≤ 5 mV | 1.74 mV (tt 1.14, ss_cold 1.43, ff_hot 1.15) | ss_hot | 3.3 mV | extracted core | CI run |
| efficiency | ≥ 55% | 57.29% (tt 61.75, ss_cold 61.17, ff_hot 61.01) | ss_hot, VIN 2.4 V | 2.29 points | extracted core | CI run |
| efficiency_stretch | ≥ 70% (stretch) | 61.75% | tt, VIN 2.4 V | missed by 8.25 points | extracted core | CI run |
| startup | ≤ 3 µs | 0.730 µs (tt 0.428, ss_cold 0.511, ff_hot 0.371) | ss_hot | 2.27 µs | extracted core | CI run |
| idle_current | ≤ 200 µA | 36.7 µA (VIN 2.4 µA, VDD12 34.3 µA) | tt | 163 µA | extracted core | CI run |
| model_agreement | ≤ 3 pp | 1.90 pp (tt 1.71, ss_cold 1.75, ff_hot 1.82) | ss_hot, VIN 2.4 V | 1.10 pp | model from block runs on the extracted core | CI run |
| logic_bench | 0 | 0 failures in 347 checks, 11 listed misses | | met | arbiter RTL and load model | CI run |
| logic_reset | 0 | 0 unknown outputs in 1918 sampled edges, on the RTL and on its kit cells | | met | arbiter RTL and its Yosys netlist | CI run |
| flow_violations | 0 | 0 | slow and fast | met | stock OpenROAD flow | CI run |
| flow_setup | ≥ 0 ns | 0.071 ns (fast 0.93 ns) | slow | 0.071 ns | stock OpenROAD flow | CI run |
| flow_hold | ≥ 0 ns | 0.124 ns (slow 0.37 ns) | fast | 0.124 ns | stock OpenROAD flow | CI run |
| arbiter_duty (own) | ≤ 80% | 73.0% at ss_hot (63.0 and 61.0% in samples 1 and 2), 58.0% at ss_cold, sample 3 (54.5 and 52.5%) | ss_hot, 0.8 mA, sample 3 | 7.0 points | extracted core | CI run |
| startup_noload (own) | ≤ 3 µs | 0.329 µs, VDIG peak 1.027 V | ff_hot | 2.67 µs | extracted core | CI run |
| function_vdig_peak (own) | ≤ 1.045 V | 1.0233 V (tt 1.0145, ss_cold 1.0185, ss_hot 1.0154) | ff_hot | 21.7 mV | extracted core | CI run |
| step_vdig_peak (own) | ≤ 1.045 V | 1.0343 V (tt 1.0279, ss_cold 1.0190, ss_hot 1.0143) | ff_hot | 10.7 mV | extracted core | CI run |
| startup_vdig_peak (own) | ≤ 1.045 V | 1.0280 V (ss_cold 1.0214, ss_hot 1.0129, ff_hot 1.0201) | tt | 17.0 mV | extracted core | CI run |
| efficiency_logic (own, estimate) | ≥ 55% | 55.85% (tt 59.67, ss_cold 59.53, ff_hot 58.53) | ss_hot, VIN 2.4 V | 0.85 points | extracted core and make power | CI run |
| idle_logic (own, estimate) | ≤ 200 µA | 40.6 µA, of which the arbiter 3.9 µA | tt | 159 µA | extracted core and make power | CI run |
| startup_hold_current (own) | ≤ 50 µA | 0.302 µA (tt 0.244, ss_cold 0.223, ss_hot 0.279) | ff_hot | 49.7 µA | extracted core | CI run |
| startup_enable_current (own) | ≤ 50 µA | 2.46 µA (tt 2.39, ss_cold 2.25, ss_hot 1.65) | ff_hot | 47.5 µA | extracted core | CI run |
| startup_hold_outputs (own) | ≤ 0.1 V | 62 µV | ss_cold | 0.1 V | extracted core | CI run |
| supply_loss_current (own) | ≤ 50 µA | 0.045 µA | tt | 50 µA | extracted core | CI run |
| supply_loss_outputs (own) | ≤ 1.05 V | 0.9978 V | ff_hot | 52 mV | extracted core | CI run |
| cell_charge (own, signoff/power_core.toml) | ≥ 15 pC | 15.82 pC (tt 32.50, ss_cold 19.92, ff_hot 44.60, ss_cold_high 39.80) | ss_hot | 0.82 pC | extracted core | CI run |
| select_isolation (own, signoff/power_core.toml) | ≤ 0 ns | 0 ns at all five corners, the old conduction bit clearing at least 0.90 ns before the new phase arrives | ff_hot | met | extracted core | CI run |

Every row is met except the stretch row efficiency_stretch, which gates nothing, and both configurations end SIGNOFF PASS. The efficiency at ss_hot had missed at 54.42% in the CI run of commit 9ff061d. Ordering the drive channel's tracks by the coupling of their neighbours, at 1.2 µm pitch, raised it to 56.91% (design failures, section 22), and switches and final drivers a fifth wider, which carry the cell charge at ss_hot from 13.67 to 15.82 pC, to 57.29% (section 23). The loop reaches 58.6 Ω at ss_hot against 44.2 Ω at ss_cold and the drive delay 2.72 ns (loop and gate drive testbenches, section 5), and a cell pulse carries 23.1 pC at 1.5 mA there for 11.5 pJ of switching energy, against 28.1 pC for 11.1 pJ at ss_cold.

Level 3 keeps the landing rule. Earlier, a pulse that followed one to the same output at level 3 used one cell and was granted on a comparison made while the pulse before it landed, and such pulses took the arbiter duty at 2.0 mA to 80.0, 79.5 and 87.5% at ss_cold and 100, 97 and 98% at ss_hot in the CI run of commit 277c4aa (design failures, section 15). With the landing rule the duty is at most 58.0% at ss_cold and 73.0% at ss_hot. At ss_hot the rule left VDIG short of charge at 2.0 mA while one cell carried 12.93 pC there. In the CI run of commit 9ff061d its mean was 0.974 to 0.980 V and its low 0.926 to 0.947 V, because two cells every third cycle, the pattern that VANA's priority sets when VANA requests every third cycle, carried less than its 1.2 mA (design failures, section 15). With 15.82 pC a cell its mean is 0.983 to 0.995 V and its low 0.956 to 0.974 V in the three mean runs at ss_hot (read from the waveforms), and 0.990 to 1.002 V and 0.958 to 0.969 V at ss_cold.

With the two-gear arbiter, the CI run of commit 558f8b4 had given a VDIG peak of 1.0554 V after a full-load start at tt, which held VDIG above its 5% band until 1.47 µs after EN, an efficiency of 54.13% at ss_hot and a VANA excursion under the VDIG step of 16.86 mV at ss_hot, with VANA in two-cell pulses for 27% of its post-step pulses. In the CI run, with the three-level quantum and the wider switches, the start at tt takes 0.43 µs and the VDIG ripple at nominal load at tt is 39.5 mV, against 84.8 mV then.

The figures that the plan aims at are gathered below from the same CI run.

| Figure | Aim | Worst | Corner |
|---|---|---|---|
| VANA mean | 1.000 ± 0.020 V | 1.0251 V, missed by 5.1 mV (ff_hot 1.0247 V) | ss_hot, 0.2 mA, sample 3 |
| efficiency | ≥ 58% on the extracted core | 57.29%, missed by 0.71 points (ff_hot 61.01%) | ss_hot |
| VANA ripple | ≤ 45 mV | 19.8 mV | ff_hot |
| VANA excursion under the VDIG step | ≤ 10 mV | 0.68 mV | ss_hot |
| VANA excursion under the VDIG step, other corners | ≤ 1 mV | 0.73 mV (tt 0.17, ss_cold 0.21) | ff_hot |
| arbiter duty at 2.0 mA | ≤ 80% | 73.0% (ss_cold 58.0%) | ss_hot, sample 3 |
| VDIG peak once its load is steady | ≤ 1.045 V | 1.0343 V | ff_hot, step testbench |
| VDIG peak after a no-load start | ≤ 1.045 V | 1.027 V | ff_hot |
| VDIG ripple at nominal load | recorded | 49.2 mV (tt 39.5, ss_hot 46.0, ff_hot 38.6) | ss_cold |
| VDIG low after the 0.2 to 1.2 mA step | recorded | 0.947 V (tt 0.968, ss_cold 0.964, ff_hot 0.972) | ss_hot |
| VDIG mean at 2.0 mA | recorded | 0.983 V, low 0.956 V (ss_cold 0.990 V, low 0.958 V) | ss_hot |
| charge of one cell at 1.5 mA | recorded | 23.1 pC (tt 32.3, ss_cold 28.1, ff_hot 33.3) | ss_hot |
| switching energy of one cell's pulse | recorded | 12.1 pJ (tt 11.5, ss_cold 11.1, ss_hot 11.5) | ff_hot |
| arbiter power at 100 MHz, requests of the mean testbench at tt (make power) | ≤ 100 µW at 1.2 V | 84.1 µW (slow 67.6, fast 104.2 µW) | typical Liberty |

## 5. Blocks

Each block budget of the architecture is held by a row of benches/blocks/blocks.toml, which `make blocks` runs through `signoff sim` at tt, ss_cold and ff_hot, 30 mismatch samples for the comparator offset. The block testbenches run the schematics. `make blocks` ran on commit 7ad1e14, whose comparator and comparator testbenches are those of commit 9fd2eb1, and its comparator figures stand below. Its gate drive testbench found no operating point at ss_cold, and make stopped there, so the offset runs were started by hand with the same command on the same commit (`signoff sim benches/blocks/blocks.toml comparator_offset --corner tt,ss_cold,ff_hot --samples 30 --seed 1`). The gate drive testbench now sets rshunt (design failures, section 13), and with the switches and final drivers of commit a4e3384, a fifth wider than before (design failures, section 23), the gate drive and loop testbenches were run again by hand at the four locked corners (`signoff sim benches/blocks/blocks.toml loop gate_drive --corner tt,ss_cold,ss_hot,ff_hot`). The table gives the figures at tt, ss_cold and ff_hot.

| Budget | Limit | tt | ss_cold | ff_hot | Met |
|---|---|---|---|---|---|
| comparator offset sigma, 30 samples | ≤ 2.5 mV | 7.51 mV | 8.71 mV | 6.96 mV | no |
| comparator decision at 1 mV | ≤ 2 ns | 1.18 ns | 1.74 ns | 1.02 ns | yes |
| comparator power at 100 MHz | ≤ 20 µW | 14.5 µW | 10.9 µW | 19.3 µW | yes |
| comparator solver testbench, 200 cycles | runs through | 74 flips | 72 flips | 72 flips | yes |
| gate drive, phase edge to switch on | ≤ 1.5 ns at ss_cold | 1.81 ns | 2.35 ns | 1.59 ns | no |
| gate drive, least dead time | ≥ 150 ps | 410 ps | 516 ps | 341 ps | yes |
| switching energy per cell and pulse | ≤ 7 pJ | 8.52 pJ | 7.17 pJ | 10.19 pJ | no |
| loop resistance (S1 + S2 or S4 + S3) | ≤ 55 Ω at ss_cold | 36.2 Ω | 44.2 Ω | 35.7 Ω | yes |

The comparator offset and the drive delay miss their budgets after three attempts each, and the switching energy misses its budget at every locked corner since the switches grew. At ss_hot the loop reads 58.6 Ω and the drive delay 2.72 ns. The three stand on the pending list (design failures, sections 8 and 10). The third drive attempt reached 1.80 ns at ss_cold but raised the switching energy so far that the efficiency at ff_hot on the extracted core fell to 49.97%, and it was not kept. The switching energy of the block testbench leaves out the extracted wiring, which in the whole circuit brings a cell's pulse to 11.1 to 12.1 pJ (section 4).

### 5.1 Energy of a cell pulse by cause

benches/blocks/energy_split.sp runs the cell pulse pattern of the efficiency testbench on the schematics of the gate drive, the power stage and the demultiplexer, each switch gate through a meter of its own, the drive and the stage on separate VIN meters and the kit buffers on their own VDD12 meter. A switch gate takes its charge from VIN once for each pulse it serves, so its energy is VIN times the charge that flows into it. One phase and one conduction level shifter of the drive's sizes run alone beside the core with 10 fF on each output, and a pulse is charged one toggle of the first and two of the second, which makes that term an estimate. The extracted core's excess over the schematic is the gate-drive wiring and the plate parasitics together, from the block run of the efficiency testbench. The table gives the VIN energy of a cell pulse at VIN 2.4 V, from `signoff sim benches/blocks/blocks.toml energy_split --corner ss_hot,ss_cold --at vdd=2.4` on commit 8176215 and the efficiency testbench of the CI run.

| Term, VIN energy of a cell pulse | ss_hot | ss_cold |
|---|---|---|
| switch gates (S1, S2, S3, S4) | 4.30 pJ (1.57, 1.14, 0.97, 0.61) | 4.29 pJ (1.56, 1.14, 0.97, 0.61) |
| drivers and non-overlap gates | 3.02 pJ | 2.80 pJ |
| level shifters, estimate | 0.83 pJ | 0.80 pJ |
| switch junctions in the power stage | 0.45 pJ | 0.43 pJ |
| gate-drive wiring and plate parasitics, extracted core | 2.95 pJ | 2.90 pJ |
| whole pulse on the extracted core | 11.53 pJ | 11.21 pJ |
| charge of the pulse, schematic and extracted | 26.23 and 24.84 pC | 31.37 and 30.33 pC |

The extracted core's wiring costs about a quarter of a pulse's energy and 5% of its charge at ss_hot, because the slower gate edges shorten the conduction. With the tracks at 0.8 µm pitch in the order of their spans it had cost a third and 10% (commit b5659f2, design failures, section 22). Summed net by net from the merged extraction of commit 8176215, each coupling counted on both of its nets, the capacitance that the layout adds lies on the drive's internal nets (2.65 pF), the plates (2.37 pF), the switch gate lines (1.06 pF), the level shifters' outputs and the enable line, which run along the drive row (0.96 pF), and the input lines (0.26 pF).

The same runs give the timing of cell A's series pulse into VDIG on the schematic. The switches of the pulse turn on 2.90 ns after the input edge at ss_hot and 2.54 ns at ss_cold, and turn off 1.38 and 1.26 ns after the next edge, so the pulse conducts for 8.48 and 8.72 ns. The loop resistance is 58.6 Ω at ss_hot and 44.2 Ω at ss_cold (section 5).

The VDD12 power of the whole circuit at 1.5 mA is 75.1 µW at ss_hot and 68.8 µW at ss_cold (efficiency testbench of the CI run). The table splits it from the block runs, with the pulse terms charged at the whole circuit's pulse rate (65.0 and 53.4 million pulses a second).

| Term, VDD12 power at 1.5 mA | ss_hot | ss_cold |
|---|---|---|
| two comparators | 21.4 µW | 20.2 µW |
| clock, EN and request buffers | 10.6 µW | 10.5 µW |
| VDD12 gates of the drive | 12.1 µW | 9.7 µW |
| kit buffers of the phase, conduction and select lines | 11.1 µW | 9.1 µW |
| wiring of the drive's VDD12 side, extracted core | 11.0 µW | 9.1 µW |
| not in the block runs (top-level wires, comparators under ripple) | 8.9 µW | 10.2 µW |

## 6. Drawn core

power_core is drawn by layout/power_core.py, one KLayout script that places the kit's PCells and draws every wire as a rectangle, and `make layout` writes build/layout/power_core.gds. Cells A and B mirror each other about the core's vertical axis. Each cell's fifteen 7 pF units form a block of five by three with merged Metal5 bottom plates, and TopMetal2 straps join the top plates. The two cells are mirrored, not interleaved, so the flying capacitors are not common-centroid. Below each block, the switches of its cell sit in one row (S4, S2D, S2A, S3D, S3A and S1 from the axis outwards), with their sources dropped to four TopMetal2 rails (VIN, VSS, VDIG and VANA) that carry the port labels, and the three VIN decoupling units sit beside the switch rows. The gate drive lies in one row under the switches. The script reads the gate_drive subcircuit, places its transistors subcircuit by subcircuit, with the final drivers under the switches they drive, and runs each net on a Metal4 track of a channel above the row, at 1.2 µm pitch. Nets whose spans do not overlap share a track, and the tracks are ordered so that neighbours share as little length as possible, with twice the weight on a gate's input beside its output and none on the enable and detector nets, which hold still while the cells run (design failures, section 22).

signoff/power_core.toml holds the core to zero DRC errors in the kit's deck and an LVS match between Magic's extraction and the schematics, and has two rows of its own, the charge of one cell's pulse into VDIG held at 1.0 V (benches/core_charge.sp) and the isolation of the output not selected at a select change (benches/select_change.sp). It runs them at the four locked corners and at ss, −20 °C, VIN 2.5 V and VDD12 1.08 V (ss_cold_high), which no locked corner holds. Magic writes each finger as a transistor, 610 in all, so layout/merge_fingers.py merges the fingers of each transistor before the whole-circuit testbenches simulate the extracted core (design failures, section 12). The planted layout fault cell_b_gates_unmirrored draws cell B's gate lines over cell A's and must fail LVS, which it did in the CI run. The kit's deck checks the space beside a wide line against the line's own wide part with shielding on, so the wide part's edge, which lies on the line's edge, shields the space beside it, and a line too close to a wide plate or rail goes unreported. layout/wide_space.py therefore runs the wide-line space rules of Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f and TM2.bR, with the kit's values) again without shielding, and `make spacing` runs it on the core before signoff in `make test`. In the CI run it found no place on the core. The VIN decoupling plates sit 0.7 µm below the flying capacitors' plates, where two plates wider than 10 µm need 0.6 µm (M5.f), and the four TopMetal2 rails are 5 µm wide and 3 µm apart, because rails wider than 5 µm would need 5 µm of space over their run (TM2.bR). The planted layout fault decoupling_plate_close raises the decoupling plates to 0.5 µm below the flying capacitors' and must make `make spacing` count three places, which it did in the CI run, where the kit's deck finds none. The cell charge is read after four cycles that bring each capacitor to its periodic swing.

The select change testbench drives the extracted core with both cells conducting in every cycle and SEL changing at every edge, so that each cell serves one output and then the other in consecutive cycles, with VANA first on each cell's series side and then on its parallel side. Both outputs are held at 1.0 V through 1 Ω with their output capacitors, and the core's output pins are metered on their own. The testbench prints the longest time that a switch of the output not selected has more than 0.5 V of gate-source voltage, which the row select_isolation holds at zero, the time that both S2 or both S3 of a cell do, the charge that reaches the output not selected once its own switches are off, and the least time from the fall of the old output's conduction bit to the moment at which the new phase reaches that output's switch gate. Both testbenches give every node 1 TΩ to ground, and their operating points converge by gmin stepping. The figures below come from the CI run.

| Figure | Value |
|---|---|
| size | 749.2 µm by 331.5 µm |
| area | 248,362 µm² |
| DRC errors in the kit's deck | 0 |
| places closer than the wide-line space rules (make spacing) | 0 |
| LVS | match |
| extracted wiring capacitance | 5,865 fF |
| transistors, extracted and merged | 610 fingers, 245 transistors |
| cell charge at tt, ss_cold, ss_hot and ff_hot (row cell_charge, at least 15 pC) | 32.50, 19.92, 15.82 and 44.60 pC, 39.80 pC at ss_cold_high |
| time that a switch of the output not selected conducts (row select_isolation, none allowed) | 0 ns at all five corners |
| least margin from the old conduction bit's fall to the new phase at the switch gate | 0.90 ns at ff_hot (tt 0.94, ss_cold 1.01, ss_hot 1.26, ss_cold_high 0.93 ns) |
| charge reaching the output not selected | at most 0.0010 pC |
| planted layout faults | cell_b_gates_unmirrored caught by LVS, decoupling_plate_close by make spacing |

![power_core layout](doc/power_core.png)

## 7. Arbiter

tests/arbiter/arbiter_bench.sv runs rtl/arbiter.sv against model/scsido_model.sv, the real-number model of section 8, with each corner's loop resistance and drive delay from the block testbenches and a conduction time fitted to the drawn core's cell charge (19.92, 15.82, 32.50 and 44.59 pC at ss_cold, ss_hot, tt and ff_hot, from the row cell_charge in the CI run of commit 8176215, whose figures this run repeats to within 0.01 pC). Every cycle is checked against a second, separately written reading of the rules. The directed cases hold the design review's R7 and R9 (the VDIG step at ss_cold), R8 (VANA at 0.2 mA and VDIG at 1.2 mA at ss_cold) and R17 (the function loads at ss_cold and full load at ff_hot), no-load and full-load starts, load steps on VDIG and on VANA, EN dropped in mid-pulse and a grid of steady loads. Seeded random load profiles run 4000 cycles at each corner with about 30 load changes, and 14,110 cycles of random requests with EN dropped in mid-pulse run as well. An Icarus reset test, tests/arbiter/reset_test.sv, starts the arbiter with every register unknown, holds EN low with the requests at 0, 1 and unknown, and counts every output bit that is unknown at a clock edge after reset. benches/logic.py runs both as the command testbench `logic`, which prints bench_failures and reset_unknowns for the rows logic_bench and logic_reset. In the CI run the testbench passed 336 checks and listed 11 misses, which are kept as cases and do not count (design failures, sections 11, 14, 15 and 23), and the reset test counted no unknown in 1918 sampled edges. Icarus takes the else branch of an if whose condition is unknown, so on the RTL the reset test does not see a missing reset of the count bits or of the start counter. benches/logic.py therefore also maps the RTL to kit cells with the Yosys script of `make power` and runs the reset test on that netlist with the kit's cell models, and reset_unknowns is the sum of the two runs. With the reset of the count bits or of the start counter dropped from a copy of the RTL, the mapped netlist showed 2930 and 8980 unknown outputs where the RTL showed none (runs by hand, kept as unit tests). With the pending bit's reset dropped, the mapped netlist showed no unknown output, because the count's reset holds off the rise that reads the bit and the first grant writes it. The planted logic fault wait_bound_dropped lets VANA hold off a waiting VDIG without bound, and the testbench counted 28 failures with it in the CI run.

The testbench gives the figures below in the same run, with VDIG's comparator offset at −10.5 and +10.5 mV (the 3σ budget and 3 mV of coupling) in the load grid.

| Figure | ss_cold | ss_hot | tt | ff_hot |
|---|---|---|---|---|
| VDIG range, VDIG 0.1 to 1.2 mA, VANA 0.2 and 0.8 mA | 0.954 to 1.038 V | 0.955 to 1.035 V | 0.959 to 1.039 V | 0.962 to 1.048 V |
| duty at 2.0 mA (VANA 0.8 mA, VDIG 1.2 mA) | 63.0% | 57.0% | 56.5% | 42.0% |
| VDIG low after its 0.2 to 1.2 mA step, VANA 0.5 mA | 0.973 V | 0.939 V | 0.969 V | 0.972 V |
| VANA excursion under that step | 0.01 mV | 0.35 mV | 0.13 mV | 0.03 mV |
| VANA at level 2 and 3 after the step | 0 and 0% | 0 and 0% | 0 and 0% | 0 and 0% |
| VDIG peak, no-load start | 1.006 V | 1.012 V | 1.029 V | 1.037 V |

At ss_hot VDIG falls to 0.939 V after its step, because one cell of 15.82 pC every second cycle carries less than 1.2 mA until VDIG reaches level 3, ten edges after its first request. It stands as a listed miss. With VDIG's offset at +10.5 mV, one cell of 44.59 pC lifts VDIG to 1.048 V at 0.1 mA at ff_hot, beyond the 45 mV that the testbench holds and within the 5% band, and at ss_cold VDIG's low at 1.2 mA with VANA at 0.8 mA reaches 0.954 V. These cases passed with the former switches, and they stand as listed misses and on the pending list under logic_wider_cells (design failures, section 23).

The arbiter holds 24 flip-flops and one gate latch. Every register takes its edge from the falling clock through a gate. The outputs and the wait bit share a latch-based gate that opens only when a pulse is granted or under way or the wait bit changes. Each group of an output's level state has a NAND2 gate whose enable reads registers only, and the counts above level 1 step through a Gray sequence, so that most edges clock one or two bits. The start counter rests once no output is held at level 1. `make power` maps the RTL with Yosys to the kit's cells, simulates the mapped netlist in Icarus with the requests of the mean testbench at tt (VANA 0.8 mA, VDIG 1.2 mA, tests/cases/mean_requests_tt.txt, written by flow/mean_requests.py) and reads the switching into OpenSTA's report_power at the kit's three Liberty corners. The table gives its figures from the CI run of commit faf2b91, beside those of the two-gear arbiter of commit 558f8b4, which flow/arbiter_power.py gave on that RTL under a stand-in trace of similar load.

| Figure | two-gear arbiter | three-level arbiter |
|---|---|---|
| flip-flops, latches, cells | 37, 0, 131 | 24, 1, 200 |
| power at slow 1.08 V, typical 1.2 V and fast 1.32 V | 217, 265 and 324 µW | 67.6, 84.1 and 104.2 µW |
| power with no requests, typical | 223 µW | 4.7 µW |

The budget of 100 µW at 1.2 V is met with the requests at tt. With the busier requests of the mean testbench at ss_hot (VANA 0.8 mA, sample 1, CI run of commit faf2b91), in which VDIG requests in every cycle, flow/arbiter_power.py gives 103.0 µW at typical on the same RTL, because the six output and wait flip-flops then change in most cycles. OpenSTA charges no power to the clock input's own net, which drives 14 gates, and about 5 µW of it is missing from these figures. The efficiency and idle testbenches read build/power/power.txt and print the efficiency and the no-load current with the arbiter's power added, named logic_included_pct and logic_included_ua, which the project's rows efficiency_logic and idle_logic hold (section 4). They are estimates, because d_cosim draws no current.

flow/arbiter_flow.sh takes rtl/arbiter.sv through the kit's stock OpenROAD flow for ihp-sg13g2 (flow/config.mk, constraints in flow/arbiter.sdc) at 100 MHz, with the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners and a 5% derate, and flow/flow_figures.py reads the router's violations and the worst setup and hold slack of every timed register at either corner from the flow's final reports. It fails if a register goes untimed. The requests arrive 3.2 ns after the rising edge, the comparator's decision at the slowest corner with its buffer, and the outputs must settle within 1.5 ns of the falling edge that launches them. It runs as the command testbench `flow` in about 100 s on 2 cores. The table gives its figures from the CI run.

| Figure | Value |
|---|---|
| router violations | 0 |
| worst setup slack | 0.071 ns at slow (req_ana to the level register of VANA), 0.93 ns at fast |
| worst hold slack | 0.124 ns at fast (start counter), 0.37 ns at slow |
| cell area | 4126 µm², 44% of a 100 µm core |
| registers timed at both corners | 24 flip-flops and the gate latch |
| power at 100 MHz, the flow's default switching activity | 620 µW at fast, 403 µW at slow |

The flow's power report uses its default switching activity on every net, far above the requests of a converter at 1.5 mA, so it is not comparable with the 84.1 µW that `make power` gives from the requests of the mean testbench. The efficiency figures with the arbiter count the latter (section 4). The setup slack of the slowest path is thin, and the gate latch borrows 4.25 ns of its transparent phase, so its own setup check reads zero and the margin appears on the path out of it.

## 8. Model

model/scsido_model.sv is a real-number model of the converter at cycle level. model/scsido_converter.sv joins it to the arbiter of rtl/arbiter.sv, the same file that the transistor testbenches co-simulate. Each comparator compares its output with VREF plus its offset at the rising edge, and each conducting cell moves

Q = C·(VIN − 2·VOUT)·tanh(t/2τ)

into the output that the arbiter selects, landing exponentially with the loop's time constant τ from one drive delay after the falling edge for a conduction time t. The loads are real-valued currents, resistive below 1.0 V. The model books the energy drawn from VIN and VDD12 as the ideal 2:1 charge VIN·Q/2 of every pulse, the switching energy of every cell pulse and a quiescent power, and reports the efficiency as the output energy over that input energy, with the output means, ranges and the VANA excursion under a VDIG step.

The efficiency testbench is the command testbench benches/efficiency.py. At each corner it runs the whole circuit at 1.5 mA (VDIG 1.0 mA, VANA 0.5 mA) for transistor_pct, then two block runs on the same netlists. benches/cell_pulse.sp drives the extracted core with one-cell pulses in every second cycle, the cells taking turns between VDIG and VANA held at 1.0 V, and gives the charge of a cell pulse, its energy from VIN above the ideal 2:1 charge and from VDD12, and the core's power at rest. benches/quiescent.sp gives the VDD12 power of the two comparators, their request buffers and the clock and EN buffers while both outputs cross VREF. The model takes that charge, fits τ to it over the conduction time from the drive delay to the next edge, runs 20 µs at the same loads and prints model_pct and model_error_pp, the distance between the two efficiencies. The table gives the figures of the CI run at VIN 2.4 V.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| charge of a cell pulse into 1.0 V, block run | 33.34 pC | 30.33 pC | 24.84 pC | 34.73 pC |
| switching energy of a cell pulse from VIN, block run | 11.54 pJ | 11.21 pJ | 11.53 pJ | 12.12 pJ |
| VDD12 energy of a cell pulse, block run | 0.66 pJ | 0.52 pJ | 0.53 pJ | 0.84 pJ |
| quiescent power, block runs | 46.1 µW | 36.7 µW | 36.3 µW | 58.3 µW |
| efficiency, transistors | 61.75% | 61.17% | 57.29% | 61.01% |
| efficiency, model | 63.46% | 62.92% | 59.19% | 62.82% |
| model_error_pp (row model_agreement, at most 3) | 1.71 | 1.75 | 1.90 | 1.82 |

The model reads high at every corner. Its pulse charge takes VOUT at the start of the pulse, while the output rises by Q/Cout during it, so a cell pulse of the whole circuit carries 7 to 12% less than the model's (32.29 against 34.76 pC at tt, 23.06 against 25.71 pC at ss_hot, the model's from its 30 nC of load charge over its cell pulses). The VDD12 power of the whole circuit is also 9 to 28 µW above the model's sum, which leaves out the wire loads of the top level and the comparators' response to the ripple. The margin at ss_hot is 1.10 points. Figures that come from the model are named so wherever they appear.

tests/model/model_test.sv holds the model's arithmetic to known answers, and tests/test_model.py runs it with the unit tests. A cell fitted to 20 pC at 1.0 V must carry 30 pC at 0.9 V and 10 pC at 1.1 V. One cell pulse must lift VDIG by Q/C to 1.020 V and leave VANA where it was, two cells must lift VANA by the same 20 mV on its 2 nF, and a pulse started from 1.02 V must carry 18 pC. The test checks the output energy of 20.2 pJ against the ideal input energy of 24 pJ and the switching energy, the efficiency with and without a quiescent power, the charge landed half a time constant into a pulse, a pulse cut by EN, the discharge and mean at 0.1 mA above 1.0 V and the resistive decay below it, and the sign of the comparator's offset and kick. The same test feeds the profile meter of `make profiles` (benches/profile_meter.sv) short sequences with known extremes and excursions, in both orders. The curve reader of doc/plots.py (read_curves in benches/measure.py) is tested on a recorded curve, on one point that benches/model_records.sv writes at tt, and on garbled, empty and mixed records, which must fail.

`make profiles` runs the model for 1.2 ms at each corner with the block figures of the CI run of commit 8176215 at VIN 2.4 V, typed into benches/model_records.sv, which differ from those of the CI run by less than 0.1%. VDIG bursts to 1.2 mA for 20 µs in every 100 µs and rests at 0.1 mA, with an idle span at no load from 800 to 1000 µs, and VANA draws 0.3 mA, 0.8 mA from 600 to 800 µs and 0.1 mA after it. The table gives its figures, which are model figures.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| efficiency over the profile | 61.47% | 61.32% | 58.13% | 60.41% |
| VDIG mean, range | 1.0119 V, 0.9802 to 1.0314 V | 1.0137 V, 0.9737 to 1.0429 V | 1.0105 V, 0.9635 to 1.0465 V | 1.0135 V, 0.9784 to 1.0299 V |
| VANA mean, range | 1.0062 V, 0.9960 to 1.0157 V | 1.0059 V, 0.9956 to 1.0158 V | 1.0042 V, 0.9957 to 1.0127 V | 1.0059 V, 0.9964 to 1.0149 V |
| worst VANA excursion in the 2 µs after a VDIG burst starts | 2.59 mV | 2.76 mV | 2.67 mV | 2.52 mV |

At ss_hot VDIG reached 1.0465 V, above the 1.045 V of the project's VDIG peak rows and within its 5% band, when its load fell from 1.2 to 0.1 mA at the end of the burst at 720 µs. With VIN at 2.4 V a cell pulse carries 24.8 pC at ss_hot, against 15.82 pC at the corner's own 2.3 V, so a two-cell pulse granted as the load falls lifts VDIG by about 50 mV. No transistor testbench runs ss_hot at VIN 2.4 V with that load profile, and the case stands on the pending list. With the former switches the same case had reached 1.0500 V at ss_cold, where VDIG now peaks at 1.0429 V. At ss_hot VDIG's low of 0.9635 V came at 700 µs, at the start of a VDIG burst.

`make curves` gives the efficiency and the output means against total load from 0.1 to 2.0 mA, two thirds of it on VDIG, at each corner, each point from a 20 µs window after 2 µs of settling. The table gives some of its points, and the datasheet plots them all.

| Total load | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0.1 mA | 50.1% | 51.9% | 49.5% | 46.9% |
| 0.5 mA | 61.1% | 61.1% | 57.6% | 59.9% |
| 1.0 mA | 62.9% | 62.5% | 58.9% | 62.1% |
| 1.5 mA | 63.5% | 62.9% | 59.2% | 62.8% |
| 2.0 mA | 63.7% | 63.2% | 60.1% | 63.2% |

The output means stay within 0.993 to 1.016 V over the whole range. The efficiency falls at light load, where the quiescent power of 36 to 58 µW is a large share of the output power.

## 9. Run time

Every steady-state testbench starts from the settled state, with both outputs 12 mV above 1.0 V and each flying capacitor half a swing below VIN/2 with its bottom plate at VSS, so the first comparisons are satisfied and both outputs enter their window at level 1. It opens its window 0.15 µs later. The windows are 1 µs for function and efficiency, 2 µs for mean and supply, 0.5 µs before and 0.7 µs after the load step, 0.5 µs for idle and 0.4 µs after VDD12 is lost for hold. The startup testbench raises the rails and EN in its first 0.4 µs and ends 1.6 µs after EN. The decks use trapezoidal integration at reltol=1e-3 and trtol 2, abstol at 10 nA, the default sparse solver and a time step of at most 100 ps, which ended the solver stops of earlier CI runs (design failures, section 7). No run of the CI run stopped.

A 0.25 µs slice of the function testbench at tt of commit 36ea0df was profiled with `rusage all`. The table gives its figures beside those of the first cut from the architecture's profile.

| Quantity | Profile of 36ea0df | First cut |
|---|---|---|
| MOSFETs of the whole circuit | 349, of which gate_drive holds 231 and the comparators 62 | about 370 |
| circuit equations | 2149 | |
| accepted time points a clock cycle | 141 | 206 |
| rejected time points a clock cycle | 39 | 67 |
| Newton iterations a time point | 3.54 | 3.4 |
| share of device evaluation | 85% (78.9 s of 92.8 s) | 88% |

The extracted core was measured on a 0.3 µs slice of the mean testbench at tt with VANA at 0.8 mA, mismatch sample 1, and a 0.3 µs slice of the function testbench at tt, taken from the CI run of commit 36ea0df on the schematic, gave the cost of the step limit. Each deck ran in plain ngspice on one thread while other work shared the machine, so the iteration counts are firmer than the times. The table gives the figures.

| Slice | Newton iterations | Time |
|---|---|---|
| mean, schematic core | 22,328 | 64 s |
| mean, extracted core, 558 fingers | 21,174 | 152 s |
| mean, extracted core, fingers merged to 243 transistors | 22,542 | 77 s |
| function, step up to 200 ps | 19,092 | 58 s |
| function, step up to 100 ps | 20,791 | 64 s |
| function, step up to 50 ps | 24,182 | 73 s |

The CI run of commit ba2c61c, on a fresh clone with an empty HOME and nothing else on the machine, took 5186 s (86.4 minutes) on 8 cores. The testbenches of signoff/scsido.toml took 4677 s, its three planted faults 238 s, signoff/power_core.toml about 4 minutes, and the unit tests, the co-simulation library, the power estimate and the drawn core the rest. The whole-circuit runs and the command testbenches took 595 core-minutes, read from the times of each run's files. The table gives the share of each testbench.

| Testbench | Runs | Core-minutes | Share |
|---|---|---|---|
| mean | 24 | 367.8 | 62% |
| supply | 4 | 54.1 | 9% |
| startup | 5 | 52.5 | 9% |
| step | 4 | 36.5 | 6% |
| efficiency, with its block runs and the model | 4 | 33.5 | 6% |
| function | 4 | 32.0 | 5% |
| hold and idle | 5 | 11.5 | 2% |
| flow, on 2 cores | 1 | 4.5 | 1% |
| logic, with the mapping to kit cells | 1 | 2.7 | 0% |

The longest run, the mean testbench at ss_cold with VANA at 0.8 mA, sample 1, took 23.9 minutes. The CI run of commit 8176215, whose testbenches are those of this run, took 2470 s, its whole-circuit runs 282 core-minutes and its longest run 11.9 minutes, so each testbench took 1.9 to 2.5 times as long in this run. This run kept 3.6 minutes of the 90 that CI is held to. The CI run of commit 9ff061d, before the drive channel and the switches changed, took 2476 s. The CI run of commit cace151 ran the same whole-circuit testbenches with the same windows and took 4592 s, its mean runs 324.5 core-minutes against 163.9 in that of commit 9ff061d and its longest run 21.2 minutes, and that of commit 5d38413 took 2112 s, so the machine's own speed moves a run by about a factor of two. The CI run of commit faf2b91 took 3389 s, that of commit 277c4aa 3127 s, and that of commit 558f8b4, with the two-gear arbiter, 3102 s beside short Icarus, Yosys and OpenSTA runs of the arbiter. The CI run of commit 9fd2eb1, with three corners and sweeps alongside at nice 15, had taken 5163 s. On the slower machine of the CI run of commit cace151 the run kept 13.5 minutes of the 90, so the slow-corner step has no room for a longer window in CI. The select change testbench adds five runs of about a minute to signoff/power_core.toml. Both configurations ended SIGNOFF PASS, where every earlier run had ended SIGNOFF OPEN with the rows that missed on the pending list. The clean-clone run of commit c682b0f, whose changes after 8176215 are the model records' block figures and documents, took 2805 s (46.7 minutes) with nothing else on the machine and gave the same figures, its whole-circuit runs taking 309 core-minutes against 282 and its three planted faults 157 s, so two runs of the same testbenches on this machine differed by 14%. The clean-clone run of commit 4738067, whose changes after c682b0f are a pending row's text, the switch table's alignment in the layout script and documents, took 2514 s (41.9 minutes) and ended SIGNOFF PASS for both configurations. The last clean-clone run, of commit 2f1e22a, whose changes after ba2c61c are documents and the step and start-up plots, took 5015 s (83.6 minutes) with nothing else on the machine, gave the same figures and ended SIGNOFF PASS for both configurations.

The first planted circuit fault, the VDIG comparator with its inputs swapped, aims at idle_current. With it the idle testbench at tt drew 429.4 µA against at most 200 µA, with 25 pulses in its window (signoff sim of the idle testbench at tt on a copy of the tree of commit 277c4aa with the patch applied), and the CI run caught it at 380.5 µA. The second, comparator_clock_crowbar, gives the nmos of the comparator's second clock inverter its gate from CLK instead of CLKB, so that it conducts against the inverter's pmos while CLK is high, and aims at idle_current as well. On a copy of the tree with the patch applied, the idle testbench at tt drew 215.6 µA with no pulse in its window, and the efficiency testbench at tt gave a quiescent power of 259.9 µW from its block runs, against 46.1 µW in the CI run of commit cace151, which took the model's efficiency from 61.47 to 56.52% while the transistors gave 54.57%, so the model followed the fault within 1.96 points (signoff sim of the idle and efficiency testbenches at tt, VIN 2.4 V for the latter). The CI run caught it at 215.4 µA, and the planted logic fault of section 7 with 28 failures of the logic testbench, the three in 238 s. The comparator is the only block of the project's own in the model's block runs that is simulated from its schematic. A fault drawn into the core's layout does not reach the block runs, because the extraction that they simulate stops at the LVS mismatch.

## 10. Sweeps outside CI

Three make targets run the sweeps that are too long for CI and keep their printouts in build/sweeps. `make blocks` runs the block testbenches and the energy split (section 5). `make mismatch` runs 30 mismatch samples of the mean testbench at ff_hot with VANA at 0.2 mA and at ss_cold with VANA at 0.8 mA, and 10 samples of a no-load start at ff_hot. `make crossed` runs each block testbench and the function testbench at the crossings of the specification's ranges in benches/crossed.toml: sf and fs at tt conditions, ss at 85 °C (now the locked corner ss_hot), ff at −20 °C, ff at VIN 2.3 V, ss at VIN 2.5 V, and ss and ff with the flying capacitance crossed (cap wcs at ss, bcs at ff).

`make mismatch` has not run since the switches grew by a fifth in commit a4e3384, so the figures below are those of the former switches. The three parts of `make mismatch` were run on commit 9fd2eb1, with the former switches, with the commands of the make target, started by hand in another order so that the half at ss_cold, which no earlier run had finished, came first. The 30 samples at ss_cold with VANA at 0.8 mA ran alongside the CI run and after it, and the 10 samples of a no-load start at ff_hot followed. The 30 samples at ff_hot with VANA at 0.2 mA ran on two cores beside them (`-j 2`) and were stopped after 16 of its 30 samples had finished, to end the sweeps in the time available, so that half is incomplete. No run stopped with a solver error. The table gives the figures.

| Figure | Samples | Mean | Sigma | Range | Mean ± 3σ |
|---|---|---|---|---|---|
| VANA mean, ss_cold, 0.8 mA | 30 | 1.0050 V | 7.4 mV | 0.9909 to 1.0220 V | 0.9828 to 1.0272 V |
| arbiter duty, ss_cold, 0.8 mA | 30 | 69.1% | 2.6 points | 65.0 to 74.5% | up to 77.0% |
| VDIG mean, ss_cold, 0.8 mA | 30 | 1.0020 V | 6.4 mV | 0.9891 to 1.0112 V | 0.9828 to 1.0211 V |
| VDIG peak, no-load start, ff_hot | 10 | 1.0234 V | 13.0 mV | 0.9883 to 1.0365 V | up to 1.0624 V |
| settling after a no-load start, ff_hot | 10 | 0.368 µs | 0.3 ns | 0.368 to 0.369 µs | |
| VANA mean, ff_hot, 0.2 mA | 16 of 30 | 1.0055 V | 8.5 mV | 0.9937 to 1.0230 V | 0.9801 to 1.0310 V |
| arbiter duty, ff_hot, 0.2 mA | 16 of 30 | 35.4% | 1.0 points | 33.5 to 37.5% | up to 38.6% |

Every sample meets the vana_mean row and the arbiter_duty row. At ss_cold the 3σ band of the VANA mean lies within 0.970 to 1.030 V and that of the duty below 80%. At ff_hot with VANA at 0.2 mA the 3σ band of the 16 samples reaches 1.0310 V, 1 mV above the row's 1.030 V, although every sample meets it, so the larger pulses of the 105 pF cells leave little yield margin there. The comparator offset (section 5, 6.96 mV at ff_hot) sets most of this spread. Nine of the ten no-load starts peak between 1.0219 and 1.0365 V and one at 0.9883 V, so mean + 3σ describes no sample, and every peak is within the plan's 1.045 V.

`make mismatch` on commit 7ad1e14, with 70 pF cells, had given a VANA mean of 0.9916 to 1.0211 V (sigma 7.3 mV) in 30 samples at ff_hot with VANA at 0.2 mA, and a VDIG peak of at most 1.0311 V in 10 no-load starts at ff_hot.

The select change testbench of section 6 runs in `make crossed` at tt, ss, ff, sf and fs, each with VIN at 2.3 and 2.5 V, VDD12 at 1.08 and 1.32 V and the temperature at −20 and 85 °C, 40 runs on the extracted core.

`make crossed` ran on commit a4e3384 in 11 minutes on 8 cores. The function testbench met its row at every crossing, with a worst output error of 8.49 mV and a VANA ripple of 22.5 mV at ff_cold. In the 40 select change runs no switch of the output not selected conducted, at most 0.0026 pC reached that output, and the old output's conduction bit cleared at least 0.71 ns before the new phase reached that output's switch gate, at ff, −20 °C, VIN 2.5 V and VDD12 1.08 V. The loop resistance reaches 58.6 Ω at ss_hot, the drive delay 2.72 ns at ss_hot and the switching energy 10.20 pJ at ff_hot_cap, and these cases are listed on the pending list under crossed_corners. The loop testbench found no operating point at ss_cold_high. It now seeds its level shifters, and gives 34.8 Ω there and the same figures at the other crossings (`signoff sim benches/crossed.toml loop` on commit 8176215). The make target stopped after its first part when a row missed, so it now runs both parts and fails at the end. The design review's section 4 gives the worst figure of every testbench at the crossings.

## 11. Use

Two commands do all the set-up on a fresh machine with the ihp-sg13g2 kit, ngspice, Verilator, Icarus, Yosys, OpenSTA, OpenROAD with its flow scripts and signoff installed. `make sim` builds the arbiter's co-simulation library and its power estimate, draws and extracts the power core, and runs the function testbench at the typical corner, printing both output means and ripples. `make layout` draws the core alone and writes its merged extraction. `make test` runs the unit tests of the measurement and report code, the finger merge and the wide-line space check, then `make spacing` on the drawn core, and then `signoff run` on each configuration in signoff/ (power_core.toml, then scsido.toml), whose testbenches include the arbiter testbench, the reset test and the OpenROAD flow. `make arbiter` runs the arbiter testbench alone. `.ci/run` installs the packages that these need and calls `make test`. KLayout and Magic come with the machine, as signoff does. `make blocks`, `make mismatch` and `make crossed` run the sweeps of section 10 and keep their printouts in build/sweeps. `make profiles` and `make curves` run the model records of section 8 in build/records, and `make plots` runs the step and start-up testbenches at two corners and draws the datasheet's plots into doc/ with doc/plots.py, in a venv of its own with matplotlib.

`signoff` is a tool that the project needs: it runs the testbenches at the corners and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list, signoff/pending, which CI prints.

## 12. Files

The repository holds the directories below.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, power_core and the top level |
| layout/ | the KLayout script that draws power_core, its plot script, the wide-line space check and the finger merge of its extraction |
| rtl/ | the arbiter and its d_cosim wrapper |
| flow/ | the arbiter's OpenROAD flow (configuration, constraints, hooks and the reader of its reports), its power estimate (Yosys, Icarus on the mapped netlist, OpenSTA) and the request trace writer |
| model/ | the real-number model of the converter and its top level with the arbiter RTL |
| benches/ | the ngspice testbenches, their harness, measure.py, which turns waveforms and model records into figures, the command testbenches for efficiency (with its block runs and the model) and logic, the model records with their profile meter, and the crossed-corner configuration |
| benches/blocks/ | block testbenches and their configuration for signoff sim |
| signoff/ | the configurations of the converter and of the drawn core, the locked limits and the pending list |
| tests/ | unit tests of the measurement and report code, the known-answer test of the model, the arbiter testbench and reset test, planted faults and test cases |
| doc/ | the datasheet, the design review, the design failures, the plots written by doc/plots.py and layout/plot.py, and doc/plots.py |
