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

4. Start-up and hold figures missing or judged unitless
========================================================

The first hold run printed no figure: measure.py read the VDD12 source
current, which the hold and startup decks do not save. Both now take
only the VIN current. The hold's VIN current then read a few
nanoamps, which signoff took for a figure printed without its unit
prefix. The reading is true of an open stage, so the startup and hold
benches list those figures in as_printed.
