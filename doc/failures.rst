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
bridges are such devices. The decks now set xtrtol to 7 and use
reltol=1e-3 with Gear integration. On a 0.3 µs run at tt the arbiter
granted the same 12 pulses in both settings, and the output means
agreed within 0.1 mV, in a quarter of the time.
