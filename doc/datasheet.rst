=============================================================
scsido datasheet
=============================================================

1. Function
===========

scsido is a dual-output switched-capacitor step-down converter on IHP
SG13G2. Two interleaved 2:1 series-parallel cells, each with a 105 pF
cap_cmim flying capacitor and sg13_hv switches, are shared in time
between two 1.0 V rails, VDIG for a digital core and VANA for a sensor
front end. Two clocked StrongARM comparators request charge for their
rail at every rising edge of the 100 MHz clock, and a SystemVerilog
arbiter grants at most one pulse a cycle and steers it through the
demultiplexing switches to the rail that asked. Each rail has its own
quantum level, so a load step on VDIG never changes the size of VANA's
pulses, and VANA is served first.

The blocks and their signals are shown below.

::

                          VIN
                           │
     EN ──┬──►┌────────────┴────────┐ S1, S4 gates ┌──────────────┐           ┌────────────┐
          │   │ gate drive          │─────────────►│ 2 cells      │──────────►│ demux      │──► VDIG (1 nF)
          │   │ non-overlap, level  │              │ 2 × 105 pF   │           │ 8 switches │──► VANA (2 nF)
          │   │ shifters, drivers   │ S2, S3 gates └──────────────┘           └─────▲──────┘
          │   └────────────▲────────┘────────────────────────────────────────────┘
          │                │ PA, PB, GA, GB, SEL
          │   ┌────────────┴────────┐ REQD, REQA       ┌──────────────┐◄── VDIG, VREF
          └──►│ arbiter             │◄─────────────────│ comparator×2 │◄── VANA, VREF
     CLK ─┬──►│ (SystemVerilog)     │                  └──────▲───────┘
          │   └─────────────────────┘                         │
          └───────────────────────────────────────────────────┘

2. Pins
=======

The top-level subcircuit scsido takes its pins in the order below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 2.3 to 2.5 V
     - power input, pre-regulated
   * - VDD12
     - supply
     - 1.2 V ± 10%
     - comparators, clock, arbiter and level-shifter inputs
   * - VSS
     - ground
     - 0 V
     - common ground
   * - VDIG
     - output
     - 1.0 V
     - digital rail, up to 1.2 mA, 1 nF of cap_cmim outside the core
   * - VANA
     - output
     - 1.0 V
     - sensor rail, up to 0.8 mA, 2 nF of cap_cmim outside the core
   * - VREF
     - input
     - 1.0 V
     - reference of both comparators
   * - CLK
     - input
     - VDD12
     - 100 MHz clock
   * - EN
     - input
     - VDD12
     - low holds the arbiter in reset and every switch open

3. Operating conditions
=======================

The figures of section 4 are the worst of the four locked corners, which
lie within the conditions below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - VIN
     - 2.3 to 2.5 V
   * - VDD12
     - 1.08 to 1.32 V
   * - temperature
     - −20 to 85 °C
   * - total load
     - at most 2.0 mA, VDIG at most 1.2 mA and VANA at most 0.8 mA
   * - clock
     - 100 MHz

The corners are tt (VIN 2.4 V, 27 °C), ss_cold (ss, VIN 2.3 V, −20 °C,
0.9× capacitance, VDD12 1.08 V), ss_hot (ss, VIN 2.3 V, 85 °C, 0.9×
capacitance, VDD12 1.08 V) and ff_hot (ff, VIN 2.5 V, 85 °C, 1.1×
capacitance, VDD12 1.32 V). The efficiency rows run at VIN 2.4 V at
every corner.

Both slow corners hold VIN at 2.3 V, so no locked corner has the slow
process with VIN at 2.5 V. At ss, −20 °C, VIN 2.5 V and VDD12 1.08 V the
step testbench gives a VANA excursion of 0.66 mV under the VDIG step and
a VANA ripple of 21.4 mV at VDIG 1.2 mA (signoff sim of the step
testbench at ss_cold with VIN 2.5 V on commit 8176215). The ripple there
is above the worst of the locked corners in section 4. make crossed runs
further crossings of process, supply and temperature, which the design
review lists in its section 4.

4. Electrical characteristics
=============================

Each figure below is the worst of its runs over the four corners, from
the CI run of commit ba2c61c on a clean clone. The transistor figures
simulate the comparators and kit buffers from their schematics and the
power core as extracted from its layout, capacitance only. The column
Source names what gives the figure.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Limit
     - Worst
     - Corner
     - Margin
     - Source
   * - VANA excursion beyond its band, VDIG 0.2 to 1.2 mA in 1 ns,
       VANA 0.5 mA
     - ≤ 20 mV (10 mV stretch)
     - 0.73 mV
     - ff_hot
     - 19.3 mV
     - extracted core
   * - VANA mean over 2 µs, VANA 0.2 and 0.8 mA, VDIG 1.2 mA, three
       mismatch samples
     - 0.970 to 1.030 V
     - 1.0251 V in three samples. Mean + 3σ 1.0310 V at ff_hot, 0.2 mA,
       16 of 30 samples, with the former switches
     - ss_hot, 0.2 mA
     - every sample meets it
     - extracted core
   * - VANA ripple at 0.5 mA
     - ≤ 60 mV
     - 19.8 mV
     - ff_hot
     - 40.2 mV
     - extracted core
   * - VANA at 1 MHz, 50 mV 1 MHz sine on VIN
     - ≤ 5 mV
     - 1.74 mV
     - ss_hot
     - 3.3 mV
     - extracted core
   * - efficiency at VIN 2.4 V and 1.5 mA
     - ≥ 55% (70% stretch at tt)
     - 57.29% (tt 61.75%)
     - ss_hot
     - 2.29 points
     - extracted core
   * - both outputs within 5% after EN, full load
     - ≤ 3 µs
     - 0.730 µs
     - ss_hot
     - 2.27 µs
     - extracted core
   * - no-load current from VIN and VDD12
     - ≤ 200 µA
     - 36.7 µA
     - tt
     - 163 µA
     - extracted core
   * - mean error of VDIG and VANA at 1.0 and 0.5 mA
     - ≤ 30 mV
     - 6.69 mV
     - ss_hot
     - 23.3 mV
     - extracted core
   * - model efficiency against the transistors at 1.5 mA
     - ≤ 3 points
     - 1.90 points
     - ss_hot
     - 1.10 points
     - model from block runs
   * - arbiter testbench failures
     - 0
     - 0 in 347 checks, 11 listed misses
     -
     - met
     - arbiter RTL and model
   * - unknown arbiter outputs after reset, Icarus
     - 0
     - 0
     -
     - met
     - arbiter RTL and its kit cells
   * - arbiter router violations, setup and hold slack, 5% derate
     - 0, ≥ 0 ns, ≥ 0 ns
     - 0, 0.071 ns, 0.124 ns
     - slow, fast
     - met
     - stock OpenROAD flow

Every characteristic meets its limit. The rows of the project's own
that the design adds are given in the README's results, among them the
efficiency with the arbiter's estimated power (55.85% at ss_hot against
55%), the charge of one cell at ss_hot (15.82 pC against the 15 pC that
the arbiter's capacity needs), the VDIG peak at nominal load (at most
1.0343 V at every corner against 1.045 V), the arbiter duty at 2.0 mA
(at most 73.0% against 80%) and the isolation of the output not
selected at a select change, where no switch of that output conducts at
any corner.

5. Efficiency against load
==========================

The curves below come from the model of section 9 (make curves), fed
with the block runs of the efficiency testbench of the CI run of commit
8176215 at each corner at VIN 2.4 V, with two thirds of the load on
VDIG. They are model figures, and the model reads 1.7 to 1.9 points
above the transistors at 1.5 mA. The efficiency falls at light load,
where the quiescent power of 36 to 58 µW is a large share of the output
power.

.. image:: efficiency_curves.png

6. VANA under a VDIG load step
==============================

The plot below shows both outputs in the step testbench at tt and
ss_hot, VDIG stepping from 0.2 to 1.2 mA in 1 ns with VANA at 0.5 mA, on
the extracted core (make plots). VANA leaves its pre-step band by at
most 0.73 mV at any corner in the CI run. At ss_hot VDIG falls to
0.947 V after the step, where one cell carries 15.82 pC.

.. image:: vdig_step.png

7. Start-up
===========

The plot below shows a start at full load at tt and ss_cold, VIN and
VDD12 having risen first with EN low and EN rising at 0.4 µs (make
plots). In the CI run both outputs are within 5% of 1.0 V at most
0.730 µs after EN at any corner, and VDIG peaks at 1.0280 V at tt.

.. image:: startup.png

8. Layout and area
==================

The power core, with both cells, the demultiplexing switches and the
gate drive, is drawn as one cell of 749.2 by 331.5 µm, 248,362 µm², with
no error in the kit's DRC deck, no place closer than the kit's wide-line
space rules in the project's own check of them, and an LVS match in the
CI run of commit ba2c61c. The four TopMetal2 rails are 5 µm wide and
3 µm apart. The output capacitors lie outside it. The arbiter through
the stock OpenROAD flow takes 4126 µm² of cells in a 100 µm core, and
the comparators are not drawn yet.

.. image:: power_core.png

The arbiter draws 84.1 µW at 100 MHz at typical (67.6 µW slow, 104.2 µW
fast) in OpenSTA's report_power on its synthesized netlist with the
requests of the mean testbench at tt, and 4.7 µW with no request. The
flow's own report, with its default switching activity on every net,
gives 620 µW at fast and 403 µW at slow. The efficiency with the
arbiter's estimated power added is 59.67% at tt and 55.85% at ss_hot.

9. Model
========

model/scsido_model.sv is a real-number SystemVerilog model of the
converter at cycle level, and model/scsido_converter.sv joins it to the
arbiter RTL. Each conducting cell moves
Q = C·(VIN − 2·VOUT)·tanh(t/2τ) into the selected output, and the model
books the ideal 2:1 input charge, the switching energy of each cell
pulse and a quiescent power. It takes the charge and energy of a cell
pulse and the quiescent power from block runs at the same corner, and
prints its efficiency, output means and ranges. A model run of 20 µs
takes about 3 s in Icarus.

`make profiles` runs it over 1.2 ms at each corner, VDIG bursting to
1.2 mA for 20 µs in every 100 µs over 0.1 mA with an idle span at no
load, and VANA at 0.3, 0.8 and 0.1 mA. The efficiency over the profile
is 61.5% at tt and 58.1% at ss_hot, and VANA moves by at most 2.76 mV
beyond its band in the 2 µs after a VDIG burst starts. At ss_hot with
VIN at 2.4 V, VDIG reached 1.0465 V as its load fell from 1.2 to 0.1 mA,
above the 1.045 V that the project holds and within its 5% band, and
the case is open.
