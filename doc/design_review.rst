=============================================================
scsido design review
=============================================================

1. Scope
========

The plan of scsido was reviewed before any circuit was designed, by
reviewers who had only the specification, the locked rows and the plan.
They worked concrete cases through it by reading and arithmetic, and
reported only faults that they could show with a failing case. The plan
was then fixed. A second reading of the plan against the specification
raised one more case, which is entered below as S1.

The first cut was then read as netlists and waveforms and measured at
the three corners, and the revised plan, with a gear for each output, a
phase and a conduction bit for each cell, block budgets and shorter
testbench windows, was reviewed once more by a reviewer who had only the
specification, the locked rows, the plan and the first-cut figures.
Findings R7 to R11 are that reviewer's, and R12 to R16 come from reading
the first cut. R17 came from a cycle-level calculation of the revised
gear rules, and R18 from the waveforms of a stopped run. R19 to R29 came
from reading the drawn and extracted core, and from a reading of the
revised plan against the specification, which added the slow corner at
85 °C to the locked corners. R21, R24 and R26 to R29 are entered below.
R19, R20, R22, R23 and R25 are entered with the work that covers them.

2. Findings
===========

Each finding is listed with the case that fails, its severity, the fix
and the testbench or run that covers it. A cover that belongs to a part
not built yet is named as such, and the part stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold (2.3 V, flying capacitors 0.9 times nominal) with
       VDIG at 1.2 mA and VANA at 0.8 mA, a cell that alternates phases
       settles to tanh(t/2τ) and not to 1 − e^(−t/τ). With 45 pF the
       pulse carried 20.6 pC, a capacity of 2.06 mA against 2.0 mA of
       demand, and VDIG lost regulation.
     - Major
     - The budget uses tanh(t/2τ). Each cell has 70 pF and each loop
       at most 65 Ω at ss_cold, for 27 pC and 2.7 mA at one pulse per
       cycle. The drawn core raised each cell to 105 pF for its
       efficiency (design failures, section 13).
     - The mean testbench prints the arbiter duty at every corner and
       the project's row arbiter_duty holds it at 80% or less at 2.0 mA.
       The model's pulse-charge unit test is part of the model, which
       is not built yet.
   * - R2
     - VIN at 2.3 V while VDD12 is below about 0.8 V, or VDD12 lost
       while VIN stays. Every cross-coupled level shifter floats toward
       VIN, every driver turns its switch on, and VIN shorts to ground
       through S1, S3, S2 and S4.
     - Critical
     - A hold in the VIN domain, made of sg13_hv devices, senses VDD12
       and, together with EN shifted into the VIN domain, forces every
       level shifter to its off side and every driver off.
     - The startup testbench ramps VIN first and VDD12 after it, and the
       hold testbench removes VDD12 while VIN stays. Both print the VIN
       current and the output voltages, held by the project's rows
       startup_hold_current, startup_enable_current,
       startup_hold_outputs, supply_loss_current and supply_loss_outputs.
   * - R3
     - At ss_cold with VIN at 2.4 V, the small overdrive of S2 and S3
       (source at the 1.0 V output, bulk at VSS) was feared to need wide
       switches and 16 to 19 pJ of gate energy a pulse, which would put
       the efficiency at 51 to 55%.
     - Major
     - The switches are sized from the kit's model at ss_cold (about
       6 kΩ·µm for S2 and S3), the gate-energy budget is 14 pJ a pulse,
       and the arbiter's own power from the flow is to be stated beside
       the simulated efficiency with 2 points of margin.
     - The efficiency testbench prints the switching energy of a pulse
       beside transistor_pct. The arbiter's power comes with the flow,
       which is not built yet.
   * - R4
     - With every testbench starting from enable, 34 whole-circuit runs
       of 3 to 3.5 µs took 39 to 62 minutes on 8 cores.
     - Major
     - Every steady-state testbench starts from the settled state by
       .ic and runs its window plus 0.3 µs. Only startup ramps the
       rails. Planted faults aim at rows with one or three runs.
     - The README records the wall time of the whole CI run and of the
       longest single run.
   * - R5
     - The locked configuration is of kind models, which simulates an
       extracted core but runs no DRC or LVS on it.
     - Major
     - Once drawn, power_core gets a configuration of kind analog with
       one row on the core alone.
     - signoff run on signoff/power_core.toml (DRC, LVS and the row
       cell_charge at each corner), and the planted layout fault
       cell_b_gates_unmirrored, which LVS must catch. make spacing runs
       the kit's wide-line space rules without the shielding that hides
       a violation from the kit's deck, and the planted fault
       decoupling_plate_close must make it count three places.
   * - R6
     - At ss_cold the comparison at the next rising edge falls inside
       the conduction window, so an output often receives a second
       pulse in a row.
     - Minor
     - The ripple and mean budgets carry two steps a service at the
       slow corner.
     - The step and mean testbenches print the count of back-to-back
       pulses.
   * - S1
     - At ff_hot with no load, VDIG just below 1.0 V receives a pulse
       of about 51 mV. A comparison made inside the previous pulse can
       start that last pulse above 1.0 V, so VDIG ends above its 5%
       band and stays there, while the full-load start-up hides it.
     - Major
     - See section 3.
     - The startup testbench runs with no load as well as full load,
       held by the project's row startup_noload.
   * - R7
     - At ss_cold in the step testbench (VANA 0.5 mA, VDIG 0.2 to
       1.2 mA), a gear shared by both outputs and raised at 7 pulses in
       8 cycles never rises under the landing rule, because the pattern
       becomes VANA, VDIG, idle. VDIG would settle near 0.85 V.
     - Critical
     - Each output has its own gear.
     - The arbiter testbench (the step case at each corner) and the
       function and step rows at ss_cold.
   * - R8
     - At ss_cold with VANA at 0.2 mA and VDIG at 1.2 mA, a gear that
       falls at 2 pulses in 8 cycles drops out, and gear 1 then carries
       VDIG with no margin.
     - Major
     - An output falls to gear 1 only after 5 comparisons in a row
       without a request (see R17).
     - The arbiter testbench (VDIG keeps gear 2 for the whole window)
       and the vana_mean row at ss_cold and 0.2 mA.
   * - R9
     - At ss_cold, a shared gear raised by VDIG's load doubles VANA's
       pulse, and a mid-pulse comparison at the change can add a second
       pulse, about 12 mV above the pre-step band.
     - Major
     - A gear for each output, and the landing rule held across a
       change of gear until the first pulse of the new gear is served.
     - The rows vana_step and vana_step_stretch at ss_cold, and the
       arbiter testbench's step case.
   * - R10
     - The comparator's offset sigma of 5.6 mV puts the VANA mean at
       ff_hot and 0.2 mA at 1.029 V with a 3σ offset, against 1.030 V.
     - Major
     - Larger latch and input devices were planned. Three redesigns
       missed the 2.5 mV budget within the power and decision budgets
       (design failures, section 10), and the first cut stays, with a
       measured sigma of 7.0 to 8.7 mV. Level 1
       halves the pulse at ff_hot. In make mismatch every one of 16
       samples at ff_hot with VANA at 0.2 mA met the row, at most
       1.0230 V, but their mean + 3σ reached 1.0310 V, 1 mV beyond it
       (README, section 10).
     - make blocks (30 offset samples at each corner), make mismatch
       (30 samples of the VANA mean at ff_hot), the vana_mean samples
       in CI. The open budget stands on the pending list.
   * - R11
     - The revised windows give about 73 µs of simulation, 61 minutes of
       8 cores at full packing, and the revised testbench table had
       dropped the supply-loss testbench.
     - Major
     - The hold testbench is kept. A measured profile names what sets
       the cost, and the CI run is held to 90 minutes.
     - The README's run-time section and the clean-clone CI run.
   * - R12
     - The efficiency figure ignored the energy that moves into or out
       of the output and flying capacitors over the window, up to 2
       points in a 1 µs window.
     - Major
     - The output meters sit between the pins and the output
       capacitors, so the delivered energy includes what those store,
       and the change of ½·C·V² of both flying capacitors, with C read
       from a probe unit at the same corner, is taken from the input
       energy.
     - Unit tests with known answers (tests/test_measure.py) and the
       efficiency row.
   * - R13
     - The first cut's drive took 3.6 ns from phase edge to switch at
       ss_cold, and the arbiter duty reached 86.5% at 2.0 mA.
     - Major
     - A drive for each cell with its non-overlap gates in the VIN
       domain. It takes 2.30 ns at ss_cold (signoff sim of commit
       9fd2eb1), still above the 1.5 ns
       budget, which stays on the pending list. A third attempt reached
       1.80 ns at a cost in switching energy that the efficiency cannot
       bear, and was not kept. The duty at ss_cold and 2.0 mA reached
       84.5% in one sample on the extracted core with 70 pF cells (CI
       run of commit 46ae458), and at most 74.5% with 105 pF (CI run of
       commit 9fd2eb1).
     - make blocks (the gate-drive testbench at each corner) and the
       arbiter_duty row.
   * - R14
     - The mean testbench at ss_cold, 0.2 mA, mismatch sample 2 stopped
       with "timestep too small" at 1.41 µs in two CI runs.
     - Major
     - The time step is held to 100 ps. In the runs that stopped, the
       step had grown to about 150 ps inside a comparator regeneration,
       and no step after it converged. Settings of integration, trtol,
       abstol and solver only moved the stops to other runs (design
       failures, section 7).
     - The comparator solver testbench at the three corners in make
       blocks, 25 runs of it with other input wander rates, and every
       whole-circuit run in CI, where a stopped run gives no figure and
       fails its row.
   * - R15
     - At tt, VDIG was served twice in a row and swung 63 mV.
     - Minor
     - Gear 1 with the landing rule halves the step.
     - The function testbench prints vdig_ripple_mv.
   * - R16
     - Block budgets came from decks whose corner was set by hand.
     - Minor
     - The block testbenches run through signoff sim at the locked
       corners.
     - make blocks, with its results in the README.
   * - R17
     - With gear rules that count pulses, the landing rule and VANA's
       pulses leave VDIG one cycle in three at ss_cold, so a rise at 4
       pulses in 8 never comes, and at ff_hot a fall at 1 pulse in 16
       keeps gear 2 on.
     - Major
     - An output rises when, twice within 8 cycles, a landed pulse left
       it still requesting, and falls after 5 comparisons in a row
       without a request.
     - The arbiter testbench (every rule checked in every cycle against
       a second reading of the rules), the function and mean rows at
       ss_cold and ff_hot.
   * - R18
     - About 0.3 ns after the clock edge at tt, the P nodes of the
       comparator rise to 1.63 V, 0.43 V above VDD12, as the channels of
       the input pair form, and forward bias the drain junctions of the
       precharge pmos. Found in the waveforms of a stopped solver run.
     - Minor
     - Not fixed. Capacitance on the P nodes lowers the peak and the
       latch's share of the offset, at a cost in power.
     - Open. No testbench holds the peak yet.
   * - R21
     - At tt with nominal loads, VDIG got a two-cell pulse at 0.986 V
       and a second in the next cycle, granted on a comparison made 3 ns
       into the first, and reached 1.056 V. Such peaks held the startup
       run at tt outside the 5% band until 1.47 µs after EN.
     - Major
     - A three-level quantum: one cell under the landing rule, one cell
       back to back, then both cells. The transistors then showed two
       two-cell pulses in a row carrying VDIG to 1.058 V in the step
       testbench at tt, so a pulse that follows one to the same output
       used one cell at level 3. Those pulses rested on comparisons made
       while the pulse before landed, and took the arbiter duty at
       2.0 mA to 87.5% at ss_cold in one mismatch sample. Level 3 now
       keeps the landing rule (design failures, section 15).
     - The arbiter testbench at the four corners, and the rows
       function_vdig_peak, step_vdig_peak and startup_vdig_peak, which
       hold VDIG at 1.045 V at every corner in CI.
   * - R24
     - A comparator decision that settles 4.35 ns after the rising edge
       at ss_hot passes in ngspice, where the arbiter is evaluated at the
       falling edge, but misses the setup of its flip-flops in silicon.
     - Critical
     - The decision is held to 3.0 ns at 1 mV at the slowest corner, and
       the flow constrains the request inputs with it.
     - Not built. The comparator's decision row at every corner comes
       with the comparator's repair, and the setup slack with the flow.
       Both stand on the pending list.
   * - R26
     - At ss_hot one cell carries 12.92 pC at 1.0 V against the 15 pC
       guard, and the arbiter duty at 2.0 mA reached 90% in one mismatch
       sample.
     - Major
     - The landing rule stays out of level 2, and the cell charge at
       ss_hot is to be raised to 15 pC or more. Level 3 keeps the landing
       rule (R21), which leaves VDIG one pulse in three cycles at ss_hot
       when VANA requests every third cycle (design failures, section
       15), so the priority after VDIG's landing cycle is open as well.
     - cell_charge at ss_hot in signoff/power_core.toml, met at
       15.82 pC since every switch and its final driver grew by a fifth
       (design failures, section 23), arbiter_duty at ss_hot, and the
       blocked-cycle counts that the mean testbench prints for each
       output. With the wider switches VDIG's low at 2.0 mA at ss_hot is
       0.956 to 0.974 V in three mismatch samples, where it was 0.926 to
       0.947 V.
   * - R27
     - The arbiter's 37 flip-flops, each with its own clock inverter,
       drew about 265 µW at typical in OpenSTA and were counted in no
       figure, because d_cosim draws no current.
     - Critical
     - 24 flip-flops on one inverted clock, every group of state clocked
       only when it can change, and the start counter at rest after its
       64 cycles. make power gives 84.4 µW at typical with the requests
       of the mean testbench at tt (CI run of commit 277c4aa).
     - make power, read by the efficiency and idle testbenches, and the
       rows efficiency_logic and idle_logic.
   * - R28
     - The run time of the fourth corner was planned from a CI run with
       sweeps beside it.
     - Minor
     - CI is timed on a clean clone with no simulation beside it, and the
       planted comparator fault moves to idle_current.
     - The run-time section of the README.
   * - R29
     - In the step testbench at ss_hot, VANA rose to two-cell pulses
       while VDIG recovered, and its excursion reached 16.86 mV.
     - Major
     - A shortfall counts toward an output's rise only when its pulse was
       granted at the output's first request, and level 3 keeps the
       landing rule (R21). The excursion at ss_hot is 0.24 mV in the CI
       run of commit faf2b91.
     - The step rows at ss_hot, with VANA's two-cell share and
       back-to-back count printed by the step testbench, and the step
       case at ss_hot in the arbiter testbench.
   * - R30
     - At a select change on the extracted core at ss, −20 °C and VIN
       2.5 V, the old output's S3 conducted for 1.78 ns.
     - Major
     - Local SEL inverters, conduction path sized as the phase path.
     - Row select_isolation and make crossed.

3. Cases closed by the gears
============================

S1 and the cover of R1 stood open after the first cut. At ff_hot with no
load VDIG did not settle within 3.2 µs of enable and stayed at 1.070 V,
and at ss_cold with VANA at 0.8 mA the arbiter duty reached 86.5%
against the 80% of the project's row arbiter_duty. No fixed pulse serves
both, because the charge of a pulse at ff_hot is about 2.5 times that at
ss_cold. Three attempts were made, and the third is the design.

The first attempt was a conduction window that ends each select a fixed
delay after the phase edge, timed by two current-starved inverter stages
in the VDD12 domain. A block run of that delay, from a deck made for the
attempt and not kept, gave 2.97 ns at ss_cold, 3.50 ns at tt and 4.25 ns
at ff_hot, longest where it must be shortest, and it was not put into
the circuit. The second attempt made the arbiter ignore a request from
the output it serves in that cycle. The no-load start at ff_hot then
ended with VDIG at 1.057 V, because a single two-cell pulse near 1.0 V
carries more than 50 mV there, and each output was held to one pulse in
two cycles. It was not kept. Switches 20% wider met the duty at ss_cold
but raised the VANA mean at ff_hot and 0.2 mA to 1.0292 V, and were not
kept either.

The third attempt gives each cell its own phase and conduction bit and
each output its own gear (R7 to R9 and R17). A pulse in gear 1 uses one
cell, half the charge of the first cut's pulse, and an output reaches
gear 2 only when its landed pulses fall short twice within 8 cycles.
In the CI run of commit 36ea0df the no-load start at ff_hot settled
0.448 µs after enable with VDIG at most 1.0046 V, and the duty at ss_cold
with VANA at 0.8 mA was 71.5, 71.0 and 78.0% in the three mismatch
samples, so the rows startup_noload and arbiter_duty are met. The VANA
mean at ff_hot and 0.2 mA stayed at or below 1.0122 V in the two samples
that ran through.

4. Crossed corners
==================

The crossings of the specification's ranges are listed in
benches/crossed.toml: sf and fs at tt conditions, ss at 85 °C (ss_hot),
ff at −20 °C (ff_cold), ff at VIN 2.3 V (ff_hot_low), ss at VIN 2.5 V
(ss_cold_high), and ss and ff with the flying capacitance crossed
(ss_cold_cap, ff_hot_cap). make crossed ran on commit a4e3384 in 11
minutes, its block testbenches on the schematics and its function and
select change testbenches on the extracted core. The locked corners
stay as they are. The table gives the worst figure of each testbench
over the eight crossings, and over the 40 runs of the select change
testbench.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Figure
     - Limit or budget
     - Worst
     - Crossing
   * - function, worst output error
     - ≤ 30 mV
     - 8.49 mV
     - ff_cold
   * - VANA ripple in the function testbench
     - ≤ 60 mV
     - 22.5 mV
     - ff_cold
   * - comparator decision at 1 mV
     - ≤ 2 ns
     - 1.90 ns
     - ss_hot
   * - comparator power
     - ≤ 20 µW
     - 19.3 µW
     - ff_hot_low
   * - gate drive, phase edge to switch on
     - ≤ 1.5 ns
     - 2.72 ns
     - ss_hot
   * - gate drive, least dead time
     - ≥ 150 ps
     - 285 ps
     - ff_cold
   * - switching energy per cell and pulse
     - ≤ 7 pJ
     - 10.20 pJ
     - ff_hot_cap
   * - loop resistance
     - ≤ 55 Ω, stated at ss_cold
     - 58.6 Ω
     - ss_hot
   * - loop testbench
     - runs
     - no operating point at ss_cold_high in make crossed of commit
       a4e3384, 34.8 Ω there since its level shifters are seeded
     - ss_cold_high
   * - select change, margin from the old conduction bit's fall to the
       new phase at that output's switch gate, 40 crossings
     - > 0 ns, and no switch of the output not selected on
     - 0.71 ns, no switch on, at most 0.0026 pC into the output not
       selected
     - ff, −20 °C, VIN 2.5 V, VDD12 1.08 V

The select change testbench ran at tt, ss, ff, sf and fs, each with both
ends of VIN, VDD12 and temperature. The function testbench met its row
at every crossing. Three figures miss at a crossing and are listed on
the pending list under crossed_corners, not mended. The loop resistance
reaches 58.6 Ω at ss_hot, where the function testbench still regulates
with a worst error of 6.69 mV in the CI run of commit ba2c61c. The drive
delay reaches 2.72 ns at ss_hot and the switching energy 10.20 pJ at
ff_hot_cap, beyond their open budgets. The loop testbench found no
operating point at ss_cold_high with cell A in its parallel phase. With
its level shifters seeded at their states it gives 34.8 Ω there and the
figures of the make crossed run at the other crossings (`signoff sim
benches/crossed.toml loop` at the four locked corners and the eight
crossings on commit 8176215).
make crossed of commit 7ad1e14, with 70 pF cells and the former switches,
had given 71.4 Ω and 2.65 ns at ss_hot and no operating point in the
loop testbench at sf and fs, which the seeded detector and hold mended
(design failures, section 13).
