=============================================================
scsido design failures
=============================================================

Each failure met while the circuit was built is listed with its cause
and its fix.

1. Testbench post-processing found no waveform
==============================================

The first function run printed no figure: measure.py looked for its
waveform file in the current folder. signoff starts a bench's post
script in the project root, while ngspice writes into the run folder.
measure.py now reads the run folder that signoff names in SIGNOFF_DIR.

2. Whole-circuit runs four times too slow
=========================================

A 0.1 µs slice of the function testbench took 105 s on one thread, so a
2.3 µs run would have taken 40 minutes against a budget of 10. ngspice
lowers the truncation-error tolerance trtol from 7 to 1 for the whole
circuit as soon as an XSPICE device is present, and the arbiter's
bridges are such devices. The decks now set xtrtol to 7. On a 0.3 µs
run at tt with Gear integration and reltol=1e-3 the arbiter
granted the same 12 pulses in both settings, and the output means
agreed within 0.1 mV, in a quarter of the time.

3. Whole-circuit runs stopped with a timestep too small
=======================================================

With the finished comparator and gate drive, every testbench stopped
with "timestep too small, cause unrecorded" about 0.9 to 1.0 ns after a
rising clock edge. At that instant both comparators were regenerating
from nearly equal inputs, and Newton iteration failed at every step
size. The stop came at the same instant with hysteresis on the bridges,
with a smaller minimum breakpoint interval, with Gear of order 2, with
more Newton iterations per time point, with a 1 fF shunt capacitance or
a 1 TΩ shunt resistance on every node, and with MOS hold capacitors in
place of the comparator's cap_cmim units. Trapezoidal integration only
moved it later. A 10 ps co-simulation delay was raised to the 200 ps
clock-to-output delay of the kit's flip-flop, which did not cure it
either. The step testbench ran through with Gear at reltol=3e-4
(15 minutes at tt) and at reltol=1e-4 (21 minutes). The decks now use
Gear with reltol=3e-4, vntol=10 µV and abstol=0.1 nA, which breaks the
10-minute budget of a whole-circuit run.
One run still stopped in the same way at reltol=3e-4: the mean
testbench at ff_hot with VANA at 0.8 mA, mismatch sample 3, at 0.47 µs.

The input bridges of the arbiter now switch with hysteresis, at 60% of
VDD12 on a rising input and 40% on a falling one. With it, that same
mean run ran through at reltol=3e-4 in 14.4 minutes. Looser settings
still fail. Eight runs at reltol=1e-3 with the hysteresis were made,
the function testbench at tt and the stopped mean run, each with Gear or
trapezoidal integration and some with a 100 GΩ shunt on every node or
gmin at 0.1 nS. Two of them reached 2.3 µs (trapezoidal, about
7 minutes each), and six stopped between 0.15 and 1.87 µs. In the
stopped runs the time step grew to about 0.1 ns while a comparator
regenerated, and the next step then failed at every size.

The hysteresis did not end the stops at reltol=3e-4 either. The next
runs of the mean testbench at ss_cold with VANA at 0.8 mA stopped at
0.52 µs in mismatch sample 1, and the startup testbench at ff_hot at
3.52 µs. The cause is the step-size control. ngspice's truncation-error
tolerance trtol of 7 let the step grow across the regeneration, and the
point accepted there could not be continued. The comparator solver
testbench in benches/blocks, two comparators alone with no XSPICE
device, stops at ff_hot at 46 ns with reltol=3e-4 and trtol=7, and runs
its 2 µs at every corner with trtol=2 and reltol=1e-3. On three input
patterns at the three corners trtol=1 and trtol=2 never stopped, and
trtol=3 stopped once in three. The decks now set xtrtol=2 with
reltol=1e-3, which takes as many time points as the old setting (16459
against 16047 in the first 0.6 µs of the function testbench at tt). The
three runs that had stopped ran through with it.

In the CI run that followed, two of the 38 whole-circuit runs still
stopped: the idle testbench at tt at 41 ns, and the mean testbench at
ss_cold with VANA at 0.2 mA, mismatch sample 2, at 1.41 µs. The idle deck
now takes xtrtol=1 and ran through (36.2 µA). xtrtol=1 costs about a
third more time points (79274 against 62637 for the mean run at ff_hot,
sample 3), so the other decks keep 2 and the stopped mean run stands on
the pending list.

4. Start-up and hold figures missing or judged unitless
========================================================

The first hold run printed no figure: measure.py read the VDD12 source
current, which the hold and startup decks do not save. Both now take
only the VIN current. The hold's VIN current then read a few
nanoamps, which signoff took for a figure printed without its unit
prefix. The reading is true of an open stage, so the startup and hold
benches list those figures in as_printed.

After the bridges gained hysteresis, the hold run at ff_hot read
−0.065 µA, a small return of charge to VIN while the stopped stage
settles. signoff rejects a figure that meets a lone maximum only by being
negative, and a stage that returns charge is as wrong as one that draws
it, so the hold testbench now prints the magnitude of the VIN current.
The last CI run before these changes failed the step testbench's VANA
excursion of 0.59 mV at ss_cold in the same way. VANA stays close to its
pre-step band, so the reading is true and the step testbench lists it in
as_printed.

5. The arbiter duty row judged tt alone
=======================================

The project's row arbiter_duty gave a mismatch sample count but no
corner list, and signoff runs such a row at the typical corner alone.
It was met at tt (51% at most) while the mean runs at ss_cold showed
86.5%. The row now names all three corners, so it shares the mean runs
of vana_mean and fails at ss_cold, where it stands on the pending list.

6. Attempts that did not close the open review cases
====================================================

Three changes were tried on copies of the design and not kept. Their
runs are given in the design review, section 3. A conduction window
timed by current-starved inverters was longest at ff_hot, because the
mobility lost at 85 °C outweighs the fast process. An arbiter that
ignores a request from the output it is serving left VDIG at 1.057 V
after a no-load start at ff_hot, because one pulse there carries more
than 50 mV. Switches 20% wider met the arbiter duty at ss_cold but raised
the VANA mean at ff_hot to within 0.8 mV of its limit. All three come
from the spread of charge per pulse between the corners, and the fix
still to be made is a charge limit that follows VIN or the output.

7. Solver stops while both comparators regenerate
=================================================

The comparator solver testbench (two comparators on nearly equal,
alternating inputs for 2 µs, Gear at reltol=1e-3 and trtol=2, KLU)
stopped at ff_hot with "timestep too small" at 1.2157 µs, 0.7 ns after a
clock edge, with trouble reported at the VDD12 node. The stop came at the
same instant with trtol=1, with 40 or 100 Newton iterations a time point
and with gmin at 0.1 nS, and earlier with a 1 GΩ shunt on every node. With
the default sparse solver in place of KLU the same run reached 2 µs at
ff_hot, tt and ss_cold, so the testbenches dropped KLU.

Whole-circuit runs still stopped, each at an instant that repeats exactly,
0.7 to 1.7 ns after a rising clock edge while both comparators were
regenerating, and always with the cause unrecorded. ngspice names a node
when a node fails its convergence test, so these stops come from the
convergence test of a device. The CI runs of three commits stopped in this
way: 006ef73 (Gear, trtol 2) in the mean testbench at ss_cold, VANA
0.8 mA, sample 1, at 0.2217 µs; bce2109 (trapezoidal, trtol 2) in the mean
testbench at tt, VANA 0.2 mA, sample 1, at 0.1608 µs and in the step
testbench at ff_hot at 1.0909 µs; f8c3054 (trapezoidal, trtol 1) in the
mean testbench at tt, VANA 0.2 mA, sample 2, at 0.6810 µs. The three mean
runs, taken from their CI folders, stopped again at the same instants. Changes
of the step control, of the solver or of the bridge delays moved some
runs off their stopping instant and not others, and 50 Newton iterations
a time point changed nothing. A rppd thermal node 10^6 times better
conditioned left the first run's trajectory and its stop unchanged.

With abstol at 10 nA in place of 0.1 nA, all four runs passed their
stopping instants: the step run at ff_hot ran its whole 1.2 µs, and the
three mean runs were run to 0.4 or 0.8 µs. abstol bounds every current
that a convergence test compares. A likely source of the failing test,
not confirmed here, is the noise node of the PSP transistor model, whose
conductance is clipped at 10^40 S in some regions, so that round-off
alone gives it currents far above 0.1 nA. The testbenches now use
trapezoidal integration at trtol 2 with abstol at 10 nA. On the step run
that setting took 19% fewer Newton iterations a simulated microsecond than
trtol 1 with abstol at 0.1 nA. The currents that the testbenches report are tens of
microamps and more, except the hold's VIN current, which reads a few
nanoamps (section 4) and is judged against 50 µA.

The setting did not cure the stops. The CI run of commit 36ea0df stopped
twice in the same way, in the mean testbench with VANA at 0.2 mA at tt,
sample 1, at 0.4611 µs, and at ff_hot, sample 3, at 0.0609 µs. Every
setting tried moves the stops from some runs to others, at a rate of
roughly one run in ten, so the cause lies in the circuit's regeneration
and not in one solver option. Four of the six stops came in the mean
testbench with VANA at 0.2 mA, where VANA droops about 1 mV a cycle and
its comparator decides near its trip point in most cycles. A comparator
with more gain ahead of its latch, so that it leaves its balance point
sooner, or an SR latch that cannot be driven from both sides at once, is
the next thing to try. The row vana_mean stands on the pending list with
both stopped runs. With the present settings the comparator solver
testbench of make blocks stopped at all three corners, with trouble
reported at VDD12, where with abstol at 0.1 nA and trapezoidal
integration it had run through, so its row stands on the pending list as
well.

A test on the comparator solver testbench then found the lever. Its
deck, on the comparator of commit 36ea0df, was run by hand in ngspice at tt with the wander rate of one input moved between 2.55
and 4.05 MHz, so that every run met other crossings. With the step
limited to 200 ps as before, the testbench's own run stopped at 15.8 ns
and 1 of 8 runs with other rates stopped at 0.1458 µs. A 1 TΩ shunt on
every node did not help (2 of 9 runs stopped). In the run stopped at
15.8 ns, the step had grown from 32 ps to 145 ps across the regeneration,
both StrongARM outputs had fallen from 0.87 V to about 0.55 V within that
one step, and no step after it converged down to 2.5·10^-22 s. With the
step held to 100 ps, 16 of 16 runs with other rates ran their 2 µs, and
with 50 ps 12 of 12 did. On a 0.3 µs slice of the function testbench at
tt, taken from the CI run of commit 36ea0df, 100 ps took 9% more Newton iterations than 200 ps and 50 ps 27% more.
Every testbench with the converter or the comparator solver testbench
now holds the step to 100 ps. None of the 39 whole-circuit runs of the CI
run of commit 46ae458 stopped, nor any of the 30 mean runs at ff_hot of
make mismatch.

8. Gate drive failures on the way to one drive a cell
=====================================================

With VDD12 absent, a phase level shifter without a hold had no defined
state, and the operating point of the gate-drive block testbench failed at
ss_cold with "timestep too small". The phase shifters are now held like
the conduction shifters.

After EN fell, S1 stayed on for about 8 ns, because in a held shifter with
its input high XB rose only through the current-limited pull-up (about
7 ns). A pmos gated by RUN now pulls XB up directly.

A stronger pmos reading the S1 gate inside the S4 and S3 NAND gates (16 µm
in place of 10 µm) moved their trip point so high that the dead time grew
to 615 ps at ff_hot and 907 ps at ss_cold. Driving the S1 pull-up from the
other phase put five gates (about 120 fF) on the slow edge of the level
shifter, which then took 1.1 ns at ss_cold and raised the delay to 2.9 ns.
Both changes were taken back.

Wider pmos stacks in the two feedback gates (14 µm and 8 µm) made the
two-sided feedback loop converge badly at DC, and the operating point of
the loop testbench failed at tt. A larger phase level shifter (28 µm input
devices) loaded the kit buffer that drives it and delayed its fast edge.
Both were taken back, and the drive keeps the sizes that converge at every
corner. The delay of 2.46 ns at ss_cold against 1.5 ns stays open
(signoff/pending). Seven gates of 250 to 500 ps each lie between a phase
edge and the switch that turns on, so at least two must leave the path.

A third attempt measured the path at ss_cold from the GA edge: 0.68 ns
through the phase input and the fast edge of its shifter, 0.58 ns through
the NAND of S4 against its pull-ups, 0.43 ns until the sense node rose
after S4 turned off, and 0.61 ns through the NAND and driver of S2 to
1.88 V, 82% of VIN, where S2 conducts. Buffered phase inputs, 80 µm phase
shifters, a 1 µm pmos on the sensed input of each turn-on NAND, wider
sense gates and larger drivers cut the delay to 1.80 ns, read from the
testbench's own deck with the switch thresholds taken from a separate run
of its reference devices, because its threshold sweep found no operating
point at ss_cold with these sizes. With VDD12 at 0 V in that sweep the
flying-capacitor plates float between open switches, and ngspice's
fallback converges or not with small changes of size. On the way, the
hold came too late at tt, because the wider shifter pull-ups outweighed
the 2 µm hold devices, and at ss_cold, because 96 µm RUN devices slowed
RUN to 3.3 ns after EN; wider hold devices and 40 µm RUN devices mended
both. DRC rule LU.a failed for single-finger pmos of 20 and 24 µm, which
now have two fingers. The switching energy rose to 11.8, 9.9 and 14.2 pJ
at tt, ss_cold and ff_hot, and the efficiency testbench at ff_hot on the
extracted core gave 49.97% against its 55% limit, so the attempt was not
kept. A faster shifter of another kind, rather than more width, is left
to try.

9. Block testbench failures
===========================

The gate-drive testbench first printed nonsense thresholds, because the
results of its DC sweep were gone once the transient had run. The
thresholds are now carried across in control-language variables. Each
event's window ran 8 ns and caught the EN edge that followed, which read as
a 6.4 ns delay. Each window now closes 0.3 ns before the next event. The
loop testbench failed its operating point in one of ten mismatch samples at
ss_cold, and nodesets at the settled gate levels cured it.

The comparator solver testbench first stopped at tt and ss_cold as well,
because xtrtol acts only where XSPICE devices are present and trtol stayed
at 7. It now sets trtol=2 itself. The first comparison after the operating
point was not representative, because TAIL starts at 1.0 V there and at
about 0.77 V in steady precharge, so each offset trial decides on its
second comparison.

10. Comparator offset three times its budget
============================================

The comparator offset testbench measured a sigma of 7.51 mV at tt,
8.71 mV at ss_cold and 6.96 mV at ff_hot, against 2.5 mV. The first cut's
5.6 mV came from an earlier testbench and was not reproduced. Runs with a
threshold or current-factor shift on one device at a time, made in plain
ngspice at tt, put 6.6 mV of the 7.2 mV predicted on the latch nmos pair,
about 0.66 of whose threshold mismatch reaches the input, because the
P nodes fall to near 0 V before the outputs move and the input pair gives
a gain of only about 1.5 first. An input pair of the same area reshaped to
16 by 0.375 µm with a weaker tail gave 6.19 mV at tt, but made the solver
testbench stop, with KLU still in use. Larger input devices raised the
power to 24 to 28 µW at ff_hot and a larger latch nmos slowed the decision
to 2.45 ns at ss_cold. A double-tail comparator was tried in hand runs at
tt. Its sampled input gates followed TAIL down by 0.5 V, and once held
firmly its input pair stored about 100 fC a side that each precharge took
again from VDD12, for 28 to 32 µW. Cutting its tail after the decision
left a static current, and a weaker latch tail decided too late (2.3 ns
at 1 mV). The circuit stays the first cut and the budget stays open
(signoff/pending).

A third attempt measured the share of each pair with a 10 mV source in
series with one gate at a time, bisected by the offset testbench at tt.
The input pair passes 0.99 of its threshold mismatch to the input, the
latch nmos 0.64 and the latch pmos 0.08, which with the kit's mismatch
coefficients gives 2.2, 6.4 and 0.4 mV, or 6.8 mV in all. The input pair
alone takes most of the 2.5 mV budget. A weaker tail, larger hold
capacitors, a reshaped input pair and a longer latch nmos each lowered the
latch share only to 0.54 to 0.60, and 10 fF on the P nodes to 0.45. Two
sized candidates that combined them, with latch nmos of 2 by 0.5 µm and
4 by 0.5 µm, were estimated from those shares at 3.0 and 2.4 mV, and drew
30.5 and 34.2 µW and decided in 2.16 and 2.34 ns at ff_hot. An output
latch built from two AND-OR-invert gates, which cannot be set and reset
at once, met the decision and power budgets with 0.22 µW to spare at
ff_hot but gave 7.67, 8.92 and 7.09 mV, and did not stop the solver stops
of section 7, so it was not kept. The offset budget is out of reach
within 20 µW and 2 ns with a StrongARM first stage, and stays on the
pending list with its best figures.

The same runs showed the P nodes of the first cut rising to 1.63 V, 0.43 V
above VDD12, about 0.3 ns after the clock edge at tt, as the channels of
the input pair form. The drain junctions of the precharge pmos are then
forward biased. This is not cured and stands as an open finding of the
design review.

11. Arbiter cases found by its testbench
========================================

With the landing rule taken only in the cycle after a change of gear, the
step case at ss_cold gave VDIG its first gear-2 pulse in cycle 74 while
VANA had taken the cycle of the change, and VDIG was served again in
cycle 75 on a comparison made in the middle of that pulse. The arbiter now
holds the landing rule until the first pulse of a new gear has been served.

Four cases of the arbiter testbench miss and stay listed in it. A no-load
start at ss_cold leaves gear 2 free after 64 cycles while VANA is still at
0.96 V, because VANA gets one cycle in two and needs about 37 gear-1
pulses. A full-load start at ss_cold reaches gear 2 in cycle 66 instead
of cycle 65. The step at ss_cold takes VDIG to 0.944 V against the testbench's own
bound of 0.950 V, because the first edge after the step reads a comparison
made before it. At tt with VDIG at 1.0 mA, a gear-2 pulse of 48.7 pC
carries the load for 4.9 cycles, so five quiet comparisons drop VDIG to
gear 1 every few tens of cycles and the gears are not stable.

12. Drawn core failures
=======================

The first placement of the gate drive's 231 transistors, written by
layout/power_core.py while it was developed, gave a row 1,188 µm long, because every subcircuit had its own well, its own tie
strip and device margins. Neighbouring subcircuits of the same polarity
now share wells and tie strips, which brought the row to 746 µm.

LVS found the top plate of the VDD12 detector's capacitor off VIN,
because the capacitor sat beyond the last transistor run, where the
supply rails of the channel stopped. The rails now span the whole row.

DRC found 10 errors of rule M3.f. The wide Metal3 drain plate of each
power switch was 0.35 µm from its source bar, where wide lines need
0.6 µm. The source bar of a power switch now sits 0.7 µm below the
fingers, and the body ties moved down with it.

The extracted core made a whole-circuit run 2.4 times slower than the
schematic. Magic writes every finger as a transistor of its own, so the
core held 558 transistors against 243 in the schematic. On a 0.3 µs slice
of the mean testbench at tt with VANA at 0.8 mA, the schematic took 64 s,
the extracted core 152 s, and the extracted core with its fingers merged
77 s, each with about 22,000 Newton iterations. The output means of that
slice from 0.15 µs on were 1.00817 V and 0.99847 V with the fingers apart
and 1.00839 V and 0.99850 V with them merged. layout/merge_fingers.py
now merges the fingers that share model, gate, body, length and
diffusion nets, and the whole-circuit testbenches simulate that netlist.

The charge of one cell at ss_cold came out at 14.85 pC on the extracted
core (signoff run of signoff/power_core.toml, confirmed in the CI run
of commit 46ae458), against 16.10 pC on the schematic (signoff sim of
the same testbench with --schematic) and a budget of 15 pC. The
extracted bottom-plate wiring of each cell (582 fF) and the drive delay
of 2.46 ns at ss_cold both reduce the charge. The third drive attempt
(section 8) raised it to 15.97 pC and was not kept.

On the extracted core the CI run of commit 46ae458 gave an efficiency of
54.31% at ss_cold against 55%, and an arbiter duty of 84.5% at ss_cold
with VANA at 0.8 mA in one mismatch sample against 80%, where the
schematic had given 59.3 to 60.1% and 78.0%. The switching energy of a
cell's pulse rose from 9.4 to 12.4 pJ at ss_cold with the extracted gate
and plate wiring, and the smaller charge of a cell raises the duty. Both
rows stand on the pending list. The gate drive runs as one row 746 µm
long under the switches, so the tracks of its channel are long, and a
more compact drive and S3's gate-low level (architecture, section 4)
are the levers not yet tried. Section 13 gives the fix that was made.

13. Efficiency below its limit on the extracted core
====================================================

With 70 pF a cell, the extracted core gave 54.31% at ss_cold against
55% (CI run of commit 46ae458). Each cell pulse carries at most
C·(VIN − 2·VOUT), 28 pC with 70 pF, and reached 21.1 pC at ss_cold, while
its switching energy, 12.4 pJ with the extracted wiring, does not depend
on the charge. The efficiency is about 1/(1.2 + E/Q), with E the
switching and logic energy of a pulse in pJ and Q its charge in pC, so it
rises with the charge of a pulse and not with wider switches, whose gate
energy grows as fast as their conductance.

Each cell now has fifteen 7 pF units, 105 pF, drawn as a block of five
by three. A first run with the five extra units and their bottom-plate
capacitance added by hand to the extracted netlist gave 57.27% at
ss_cold with 24.95 pC a pulse, and 58.70% at ff_hot (signoff sim of the
efficiency testbench on commit b33ebc3 with the schematic and the
extracted netlist edited by hand). Drawn, the bottom plate of a cell
grew from 405 to 582 fF to VSS, and the CI run of commit 9fd2eb1 gave
57.04% at ss_cold, 59.20% at tt and 58.60% at ff_hot, an arbiter duty of
at most 74.5% and a cell charge of 16.85 pC at ss_cold. The larger pulse
raises the VDIG peak after a no-load start at ff_hot to 1.025 V, the
charge of one cell at ff_hot to 38.96 pC, and the VDIG ripple at nominal
load at tt from 67.6 mV in the CI run of commit 46ae458 to 84.8 mV. The
core grew from 189,631 to 241,826 µm² (layout/power_core.py at commit
9fd2eb1). S3's gate-low level was not tried. Its turn-off could no
longer be read by an nmos from VSS, and with its gate low at one output,
S3 conducts from that output into a top plate that sits at the other
output when that one is lower by more than a threshold, as during start-
up.

With 105 pF, the operating point of benches/core_charge.sp failed at tt
on the extracted core, while .ic held the plates (signoff run of
signoff/power_core.toml on the tree of commit 9fd2eb1 before the
.nodeset). A .nodeset now seeds the plates instead. The gate drive
testbench had found no operating point at ss_cold since commit 7ad1e14,
with or without a seed for the VDD12 detector and hold nodes. It now
sets rshunt=1e12, 1 TΩ from every node to ground, which gave 2.30 ns,
503 ps and 6.32 pJ at ss_cold (signoff sim of the gate drive testbench
on commit 9fd2eb1). The loop testbench, which had found no operating
point at sf and fs in make crossed of commit 7ad1e14, still found none
at fs with 105 pF, and at sf it settled S3 at 49.9 Ω against 26.0 Ω.
Seeded at the running levels of the VDD12 detector and the hold, and
with rshunt=1e12, it gives 42.7 Ω at fs and 47.2 Ω at sf, and the same
figures as before at tt, ss_cold and ff_hot (signoff sim with the
circuits of commit 9fd2eb1).

14. Quantum rules changed by the arbiter testbench
==================================================

The three-level quantum first counted a shortfall toward an output's
rise only when its pulse had never been passed over since its request.
In the step case at ss_hot, VANA's ordinary priority passed VDIG over
before most of its pulses, so VDIG's counted shortfalls came 11 edges
apart, VDIG stayed at level 1 and sagged to 0.839 V in the arbiter
testbench (run on the tree before commit 277c4aa). A pass-over now counts only when the lost cycle was open to
the output under both its landing rule and its priority. VDIG losing a
cycle to VANA's priority no longer counts, and VANA losing one to a
forced VDIG grant does. A forced grant always follows a pulse to VANA,
which VANA cannot take at level 1 in consecutive cycles, so the RTL keeps
no state for the rule, and the testbench's second reading checks it in
every cycle. VDIG then reaches level 2 seven edges after the step, with
its low at 0.937 V at ss_hot.

With the wait bound of two cycles, VANA at level 2 could take two cycles
in a row from a VDIG that was ready to be served. At 2.0 mA, with VDIG's
comparator offset at −10.5 mV, VDIG fell to 0.942 V at ss_cold and
0.947 V at ss_hot in the arbiter testbench (run on the tree before
commit 277c4aa). VANA now never takes two
cycles in a row from a waiting VDIG, which still bounds VDIG's wait to
two cycles and leaves VANA at level 1 untouched. The lows rose to 0.955
and 0.960 V, VANA's mean stayed within 0.994 to 0.997 V, and the wait
counter shrank from two bits to one.

15. Two-cell pulses back to back at tt
======================================

With the three-level quantum as planned, the step testbench at tt on the
extracted core took VDIG to 1.058 V about 0.68 µs after its 0.2 to
1.2 mA step (signoff sim of the step testbench at the four corners on
the tree that followed commit 5cd3d04). After the step VDIG rose to
level 3, and a two-cell pulse of about 56 pC covers the 1.2 mA load for
about five cycles, so VDIG saw at most four quiet comparisons in a row
and never fell back. At 1.31 µs it got a two-cell pulse at 0.996 V and a
second in the next cycle, granted on a comparison made 3 ns into the
first, which is the case of the design review's R21 at level 3. The
cycle-level model did not show it, because its comparators see the
landed charge without the drive delay's share of the pulse.

A pulse that followed one to the same output was then given one cell
at level 3 too (commit 277c4aa). The step testbench gave a VDIG peak of
1.0387 V at tt, and the function and startup testbenches at tt gave
1.0277 and 1.0369 V. The startup run at tt settled 0.47 µs after EN,
where it had settled at 1.47 µs. VANA's excursion under the VDIG step at
ss_hot was 6.43 mV, where it had been 16.86 mV with the two-gear arbiter
(CI run of commit 558f8b4), and 1.03 mV at ss_cold, above the 1 mV aimed
at, where the quantum without this rule gave 0.05 mV.

The rule costs capacity where both cells are needed in most cycles. In
the CI run of commit 277c4aa the arbiter duty at 2.0 mA reached 100, 97
and 98% at ss_hot and 80.0, 79.5 and 87.5% at ss_cold in the three
mismatch samples, against at most 80%, where the two-gear arbiter had
given at most 90 and 74.5%. Two rules that keep more of the capacity
were tried on transistors after that run and were not kept. With a
two-cell pulse barred only after a two-cell pulse to the same output,
the step testbench at tt gave a VDIG peak of 1.0486 V. With no bar but a
fall from level 3 after three quiet comparisons, which the arbiter
testbench had shown to lower VDIG to 0.954 V at ss_cold in two cases of
the load grid, the step testbench at tt gave 1.0486 V and the startup
run at tt 1.0500 V with settling at 1.09 µs, while the duty at ss_cold
came back to 74.5, 73.5 and 78.5%. Both rules together gave 1.0486 V in
the step testbench at tt again (signoff sim of the step, function,
startup and mean testbenches at tt and ss_cold on the tree of commit
277c4aa with each rule in place).

The one-cell pulses that followed a two-cell pulse were themselves the
cost. Each was granted on a comparison made while the two-cell pulse
before it was landing, so it carried charge that the output did not
need and took a cycle. In the mean testbench at ss_cold with VANA at
0.8 mA, VDIG took 55 to 57 such pulses in 200 cycles and VANA 21 to 25
(signoff sim of the mean testbench at ss_cold, three samples, on the
tree of commit 6c4b995). Level 3 now keeps the landing rule, so that no
pulse follows one to the same output there, and only the pulse that
raises an output from level 2 may follow one, with one cell. The
arbiter testbench gave a duty at 2.0 mA of 55.5% at ss_cold and 68.5%
at ss_hot, where the one-cell rule had given 70.5% and 87.0%. On the
transistors the duty at ss_cold became 57.5 to 66% and at ss_hot 70 to
78%, the VDIG peak in the step testbench at tt 1.0318 V, and VANA's
excursion under the VDIG step 0.76 mV at ss_cold and 0.24 mV at ss_hot
(signoff sim of the mean, step, function and startup testbenches at
tt, ss_cold and ss_hot on the tree that followed commit 6c4b995, and
the same figures in the CI run of commit faf2b91).

At ss_hot the rule leaves VDIG short of charge at 2.0 mA. Under the
landing rule an output takes at most every second cycle, and when VANA
requests every third cycle, its priority takes the cycle in which VDIG
is free again, so both settle into one pulse in three cycles. Two cells
of 12.92 pC every third cycle carry 8.6 pC a cycle against VDIG's
12 pC, and in the same runs VDIG requested in every cycle, its mean was
0.977 to 0.984 V and its low 0.931 to 0.950 V. A cell charge of 15 pC
still gives only 10 pC a cycle in that pattern, so the slow corner at
85 °C needs either more charge a pulse or a priority that lets VDIG
take the cycle after its landing cycle.

16. Arbiter power above its budget
==================================

Mapped by Yosys to the kit's cells, the two-gear arbiter held 37
sg13g2_dfrbpq_1 flip-flops, each with its own clock inverter, and
OpenSTA gave 265 µW at typical with a stand-in request trace
(flow/arbiter_power.py on the RTL of commit 558f8b4). Its
budget is 100 µW at 1.2 V. OpenSTA puts each flip-flop at about 6.4 to
9 µW when clocked in every cycle, so the flip-flops that run decide the
figure.

The first attempt cut the state to 24 flip-flops and two gate latches.
The turn of the cells is read from the two phase bits, the start rule's
satisfied bit became a code of the level, the gear, landing and history
bits became the level and one pending bit, and the wait counter one bit.
One gate stopped the whole state clock while nothing would change, and a
second the start counter. Yosys folds a single inverted clock back into
every flip-flop's clock polarity, and dfflibmap then gives each its own
inverter again, so the inverted clock only survives behind the gates.
This gave 161 µW with the stand-in trace and 178 µW with the requests of
the mean testbench at ss_hot (flow/arbiter_power.py on that RTL, which
was not committed).

The second attempt clocks every group of level state through its own
NAND2 gate, with an enable that reads registers only and is high only
when a request could change the group, and steps the counts above level
1 through a Gray sequence, so that most edges clock one or two count
bits. Generic decode and encode logic for those codes saved 20 µW in
flip-flops and spent as much in gates, so the logic is written on the
codes by hand (flow/arbiter_power.py on each variant, none committed).
An equivalence testbench, not kept in the project, ran the result against
the first attempt's RTL over 248,253 cycles with EN dropped 133 times,
and all five outputs agreed in every cycle. The one-cell rule of section
15 came after that run. make power gives 84.4 µW at typical
with the requests of the mean testbench at tt (VDIG 1.2 mA, VANA
0.8 mA) in the CI run of commit 277c4aa, and flow/arbiter_power.py
116.6 µW on the same RTL with those at ss_hot, whose requests keep the six
output and wait flip-flops busy in nearly every cycle. OpenSTA charges
no power to the clock input's own net, which now drives 14 gates, about
5 µW by hand.

17. Model parameters from block runs
====================================

The first cell pulse testbench measured its eight pulses in the second
period of its pattern. At ss_hot the plates had not reached their
periodic swing by then, and the voltage across cell A fell from 1.234 to
1.101 V over the window, so the energy they gave back hid part of the
switching energy, which read 8.31 pJ against 11.99 pJ in the whole
circuit, and the model's efficiency stood 6.8 points above the
transistors' (signoff sim of the efficiency command at the four corners
with a configuration that was not kept). From the fourth period on the
voltage holds to 2 mV, and the testbench now measures there, which gave
11.70 pJ.

The model first fitted the conduction time to the block run's charge
with τ from the loop testbench's resistance. At ss_cold and VIN 2.4 V the
block run's 28.4 pC needed 9.7 ns of conduction with 52.8 Ω, more than
the cycle leaves after the drive delay, so the model stopped. It now
takes the conduction time from the drive delay to the next edge and fits
τ to the charge.

The core at rest floats its plates between open switches, and the block
run found no operating point at tt until every node got 1 TΩ to ground
(rshunt), as in the gate drive testbench.

A pulse charge that took half of the output's rise during the pulse into
account, n·Q0/(1 + n·C·tanh(t/2τ)/Cout) for n cells, brought the model
within 0.5 to 1.5 points of the transistors. It also lowered the charge
in the arbiter testbench, where VDIG's low after its step at ss_cold fell
to 0.936 V against 0.963 V on the transistors (CI run of commit faf2b91),
and four of its cases failed, so it was not kept. Without it the model
reads 1.4 to 2.9 points high, within the 3 points of the row
model_agreement.

18. VDIG above its band in the model's load profile
===================================================

make profiles on the tree that followed commit 5d38413 ran the model
for 1.2 ms with the block figures of the CI run of that commit at VIN
2.4 V. At ss_cold VDIG reached 1.0511 V at 1120 µs, as its load fell
from 1.2 to 0.1 mA at the end of a burst while it was at level 3. A
cell pulse there carries 27.2 pC into 1.0 V at VIN 2.4 V, against
16.85 pC at the corner's own 2.3 V, so a two-cell pulse granted on the
last comparison before the load fell lifted VDIG by about 60 mV. The
step testbench at ss_cold, at VIN 2.3 V on the transistors, peaks at
1.0147 V, and no transistor testbench runs the slow process cold at VIN
2.4 V. The case is not mended and stands on the pending list.

19. Reset test blind to unset count registers
=============================================

The reset test counts unknown arbiter outputs after EN has been held low.
On the RTL, Icarus takes the else branch of an if whose condition is
unknown, so a count bit or the start counter left without its reset was
read as a known value at every later decision, and a copy of the RTL
with either reset dropped passed with no unknown output. The logic
testbench now also maps the RTL to kit cells with the Yosys script of
the arbiter's power estimate and runs the same reset test on that
netlist with the kit's cell models, whose gates carry the unknown. With
the count bits' reset dropped the mapped netlist gave 2930 unknown
outputs, and with the start counter's reset dropped 8980 (runs by hand,
kept as unit tests). A pending bit without its reset gives no unknown
output on either view, because the count's reset holds off the rise
that reads it and the first grant writes it.

20. Planted model fault too slow for CI
=======================================

The first planted fault for the model gave the comparator's tail switch
its gate from VDD12, so that it conducted in the reset phase too. The
quiescent block run carried the extra power into the model, but in the
whole circuit both outputs settled above 1.0 V (VDIG 1.136 V at tt), so
the fault was aimed at model_agreement, which runs at four corners. The
CI run of commit 2ea5599 caught it at three of them (12.50 points at
ss_cold), but its four faulted efficiency runs took the planted faults
from 121 to 949 s and the whole run to 5085 s. The fault now puts the
second clock inverter's nmos on CLK, which draws a crowbar current that
the model's quiescent power follows within 1.96 points at tt, and the
idle testbench at tt catches it at 215.6 µA against 200 µA (signoff sim
of the efficiency and idle testbenches at tt on a copy of the tree with
the patch applied, and the CI run of commit cace151).

21. Both outputs' switches on at a select change
================================================

When a cell served one output and then the other in consecutive cycles,
the old output's S3 or S2 turned on with the new output's switch on the
drawn core at the slow corner. The select change testbench
(benches/select_change.sp) gave 1.78 ns of conduction, 8.90 pC into the
output not selected and both S3 of a cell on for 1.53 ns at ss, −20 °C,
VIN 2.5 V and VDD12 1.08 V, and 1.41 ns and 2.72 pC at ss_cold (signoff
sim of signoff/power_core.toml on commit 98c73de with the testbench
added). Every other locked corner showed no conduction, but there too
the old conduction bit fell after the new phase had reached the switch
gate, by 0.24 ns at tt and 0.68 ns at ss_hot. In the step testbench at
ss, −20 °C and VIN 2.5 V (`signoff sim signoff/scsido.toml step --corner
ss_cold --at vdd=2.5` on the same copy), VANA left its band by 2.70 mV
and its ripple was 22.2 mV.

The S3 gate of the old output waits for the phase, OFFSERIES, the S1 gate
and its conduction bit. At ss, −20 °C and VIN 2.5 V the phase passed its
level shifter 1.0 ns after the phase input and S1 was off 1.8 ns after
it, while the conduction bit took 3.5 ns from SEL. Its path ran through one SELB line, driven by a 1 µm inverter
along the whole drive row beside SEL, with 212 fF of wiring of which
91 fF faced SEL (1.56 ns), a 2 µm NAND into the level shifter's
thick-oxide input (0.8 ns), and a level shifter with a 12 µm input pair
that fights its pull-up with 1.08 V of gate drive against 2.5 V (1.2 ns).
The schematic's estimated loads hid the line.

Each cell now inverts SEL with its own 2/4 µm inverter beside its
conduction gates, the conduction NANDs have 4 µm pull-ups, and the four
conduction level shifters have the phase shifters' 18 µm input pair and
28 µm enable device. The old bit now falls at least 0.59 ns before the
new phase reaches the switch gate, at fs, −20 °C, VIN 2.5 V and VDD12
1.08 V, in 40 runs that cross tt, ss, ff, sf and fs with both ends of
VIN, VDD12 and temperature (the select change part of make crossed).
The step testbench at ss, −20 °C and VIN 2.5 V gives 0.96 mV and
19.9 mV. The conduction bit also ends sooner a pulse that its cell does
not follow, by 0.23 ns at ss_hot in the energy split, where a cell pulse
carries 22.93 against 23.39 pC on the schematic for the same VIN energy.
On the extracted core the efficiency testbench's block run at ss_hot
gives 20.65 against 21.65 pC for 11.40 against 11.70 pJ, and the
efficiency there rose from 54.17 to 54.42% (CI runs of commits cace151
and 9ff061d). A shared 1 µm SEL inverter
alone, with the new level shifters, lets no switch conduct, with a
margin of −0.47 ns at ss, −20 °C and VIN 2.5 V (a copy of the tree with
that inverter restored). With the new gate drive the operating point of
the cell charge testbench at tt failed, and the testbench now sets
rshunt=1e12.

22. Efficiency at ss_hot lost to coupling in the drive channel
==============================================================

The drive's nets ran on Metal4 tracks at 0.8 µm pitch, assigned in the
order in which their spans start, so that the two outputs of each level
shifter, which span the same devices, lay side by side along a whole
cell. Of the 4.74 pF of wiring on the nets that switch while the cells
run, 3.34 pF faced other switching nets, and the two phase outputs of
cell A's shifter alone shared 32.9 fF (merged extraction of commit
ad0e387, summed net by net). A gate's input and its output swing in
opposite directions, so their coupling takes twice the charge of a
capacitance to a rail, and the slower edges shorten the pulse. The
efficiency at ss_hot was 54.42% and 53.12% with the arbiter's power
(signoff sim of the efficiency testbench at ss_hot on commit ad0e387,
the figures of the CI run of commit 9ff061d).

Each figure below comes from `signoff sim signoff/scsido.toml efficiency
--corner ss_hot` on a copy of the tree with the change. At 1.6 µm pitch
the switching nets carried 4.35 pF and the efficiency rose to 56.30% and
54.89% with the arbiter's power. At 2.0 µm the longer stubs across the
channel gave back part of the gain (4.50 pF), and 0.3 µm wide tracks at
1.6 µm changed little (4.29 pF). layout/power_core.py now orders the
tracks so that neighbours share as little length as possible, with twice
the weight on a gate's input beside its output and none on the enable
and detector nets, which do not swing while the cells run. At 1.2 µm
pitch the switching nets carry 4.06 pF, of which 2.58 pF face other
switching nets, the two phase outputs share 4.3 fF, and the efficiency
at ss_hot is 56.91% and 55.50% with the arbiter's power. A cell pulse
there carries 20.42 pC for 10.36 pJ, where it carried 19.79 pC for 11.44
pJ. The core grew from 323.5 to 331.5 µm in height.

The cell charge at ss_hot rose from 12.93 to 13.67 pC (signoff run of
signoff/power_core.toml on commit 20cd26c), still short of its 15 pC. A
second change was tried for it and not kept. The arbiter set an idle
cell's phase to that of its next pulse at the end of each pulse, so that
S1 or S4 turned on during the idle cycle and a pulse after an idle cycle
waited only for its output switches. In the energy split at ss_hot and
VIN 2.4 V, with the phase inputs moved to the end of each pulse, a cell
pulse carried 23.88 against 22.93 pC on the schematic. In the whole
circuit the efficiency at ss_hot was 54.59% on the old channel and
56.67% on the new one, against 54.42% and 56.91% without it, so the
change brought no gain that the testbench could show.

23. Cell charge at ss_hot below its row
=======================================

At ss_hot and VIN 2.3 V a cell pulse into VDIG carried 12.93 pC against
the 15 pC of the row cell_charge (CI run of commit 9ff061d), because the
loop reaches 71.4 Ω there (make crossed of commit 20cd26c) against 52.8
Ω at ss_cold (loop testbench). The output switches see only VIN − VOUT
of gate drive with their body at VSS, and at 85 °C their resistance
rises by a third. The ordered drive channel of section 22 raised the
charge to 13.67 pC, and the idle phase of section 22 was not kept.

Every switch now has a fifth more fingers (S1 31, S4 10, S2 31 and S3
24) and its final driver a fifth more width. The loop testbench gives
44.2 Ω at ss_cold and 58.6 Ω at ss_hot, the cell charge at ss_hot is
15.82 pC, and at ff_hot it grew from 39.83 to 44.59 pC (signoff run of
signoff/power_core.toml and `signoff sim benches/blocks/blocks.toml loop
gate_drive --corner tt,ss_cold,ss_hot,ff_hot` on commit a4e3384). The
efficiency at ss_hot rose from 56.91 to 57.29%. A pulse's switching
energy in the gate drive testbench rose to 8.52 pJ at tt and 10.19 pJ at
ff_hot, and its phase edge to switch on to 2.35 ns at ss_cold. The
larger pulse moved the highest VANA mean at 0.2 mA from 1.0246 to 1.0254
V at ss_hot (three mismatch samples), and the step, function and
start-up testbenches at the four locked corners kept their VDIG peaks at
or below 1.0343 V (signoff sim on the same commit). The core kept its
size, because the switch rows still fit under the capacitors.

The model's corner figures follow the new loop, drive delay and cell
charge (model/scsido_model.sv). At ff_hot the fitted conduction now ends
0.05 ns after the next edge, which the real switches also do, so the
model's check stops a fit only when it would run into the cell's next
pulse. With these figures the logic testbench passed four of its listed
misses (VANA's level under the VDIG step at ss_hot, VDIG's levels in the
function case at tt, VDIG's level under the VANA step at tt and a VANA
ramp at ss_cold), and four cases that had passed now miss and are
listed. With VDIG's comparator offset at +10.5 mV a cell of 44.59 pC
lifts VDIG to 1.0478 V at 0.1 mA at ff_hot, beyond the 45 mV that the
testbench holds and within the 5% band, in two cases of its load grid.
At ss_cold VDIG's low at 1.2 mA with VANA at 0.8 mA is 0.9541 V, 0.9 mV
beyond 45 mV, and VANA's 0.8 mA is carried at level 1 where both outputs
were expected above it. On the transistors at ss_hot, with VDIG at 1.2
mA and VANA at 0.8 mA, VDIG's mean is 0.984 to 0.995 V and its low 0.956
to 0.974 V in the three mismatch samples (read from the waveforms of
`signoff sim signoff/scsido.toml mean --corner ss_hot --at iana=0.0008
--samples 3` on commit a4e3384), against a mean of 0.974 to 0.980 V and
a low of 0.926 to 0.947 V in the CI run of commit 9ff061d.

The loop testbench found no operating point at ss, −20 °C and VIN 2.5 V
with cell A parallel in make crossed of commit a4e3384. It now seeds the
level shifters' outputs at their states beside the detector and hold,
and gives 34.8 Ω there and the same figures as before at the other
crossings and the locked corners.

make crossed stopped after its block and function part, because signoff
sim exits with an error when a row misses, so its select change part
did not run (make crossed of commit 20cd26c). The target now runs both
parts, keeps their printouts, and fails at the end if either missed.

24. Space beside the wide plates and rails
==========================================

The VIN decoupling units' Metal5 plates lay 0.5 µm below the flying
capacitors' plates over a run of 69.5 µm, where two plates wider than
10 µm need 0.6 µm (M5.f), and the four TopMetal2 rails were 6 µm wide
and 2 µm apart over their whole run, where lines wider than 5 µm need
5 µm over a run of more than 50 µm (TM2.bR). The kit's DRC deck passed
both, in signoff and in a run of its maximal rule set, because it checks
a layer against its own wide part with shielding on, and the wide part's
edge, which lies on the line's edge, shields the space beside it. The
decoupling units now sit 0.2 µm lower, and the rails are 5 µm wide and
3 µm apart, which keeps the core's size. layout/wide_space.py runs the
wide-line space rules of Metal1 to Metal5 and TopMetal2 without
shielding, found the same six places on the layout of commit 6445390
and none on that of commit ba2c61c (`make spacing` on each, and in the
CI run of commit ba2c61c), and runs in `make test`.
