# ============================================================================
# Makefile   Build, simulate and test scsido
# ============================================================================

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -ec

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM   := build/cosim/arbiter_cosim.so
GDS     := build/layout/power_core.gds
MERGED  := build/merged/power_core.spice
VENV    := build/venv
POWER   := build/power/power.txt
RTL     := $(filter-out rtl/arbiter_cosim.v,$(wildcard rtl/*.sv))

# The testbench post-processing runs as python3 from PATH, so the venv goes
# first on PATH for signoff too.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all cosim layout spacing sim test unit arbiter signoff power blocks mismatch crossed profiles curves plots clean

all: cosim layout

# ---------------------------------------------------------------- python
$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy pytest
	touch $@

# ---------------------------------------------------------------- co-simulation
# vlnggen names the library after its first .v argument, so the wrapper
# comes last and keeps its .v name.
cosim: $(COSIM)

$(COSIM): rtl/arbiter.sv rtl/arbiter_cosim.v
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -sv --language 1800-2017 \
	    $(abspath rtl/arbiter.sv) $(abspath rtl/arbiter_cosim.v)
	test -f $@

# ---------------------------------------------------------------- layout
# The script reads gate_drive's netlist, so a schematic change redraws it.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: $(GDS) $(MERGED)

$(GDS): layout/power_core.py spice/gate_drive.spice
	mkdir -p build/layout
	$(KLAYOUT) -r layout/power_core.py
	test -f $@

# Magic's netlist holds every finger apart. The whole-circuit testbenches
# simulate it with the fingers merged, which halves the transistor count.
EXTRACTED := build/extracted/power_core.spice
CORE      := spice/power_core.spice spice/power_stage.spice spice/gate_drive.spice spice/demux.spice

$(MERGED): $(GDS) $(CORE) layout/merge_fingers.py
	signoff extract signoff/power_core.toml power_core
	mkdir -p build/merged
	python3 layout/merge_fingers.py $(EXTRACTED) $@

# The kit's deck lets a wide line's own edge shield the space beside it,
# so the wide-line space rules run again here, edge to edge.
spacing: $(GDS)
	klayout -zz -r layout/wide_space.py -rd gds=$(GDS) -rd top=power_core

doc/power_core.png: $(GDS) layout/plot.py
	$(KLAYOUT) -r layout/plot.py

# ---------------------------------------------------------------- main job
sim: $(COSIM) $(MERGED) $(POWER) $(VENV)/ready
	signoff sim signoff/scsido.toml function --corner tt

# ---------------------------------------------------------------- tests
test: unit spacing signoff

unit: $(VENV)/ready
	python3 -m pytest -q tests

# The bench prints bench_failures = N last, and fails unless N is 0. A
# bench stopped early has no such line and fails too.
ARBITER := build/arbiter

arbiter: rtl/arbiter.sv model/scsido_model.sv tests/arbiter/arbiter_bench.sv
	mkdir -p $(ARBITER)
	iverilog -g2012 -o $(ARBITER)/arbiter_bench.vvp $^
	vvp -n -l $(ARBITER)/arbiter_bench.log $(ARBITER)/arbiter_bench.vvp > /dev/null
	tail -n 1 $(ARBITER)/arbiter_bench.log | grep -qx 'bench_failures = 0'

signoff: $(COSIM) $(MERGED) $(POWER) $(VENV)/ready
	@set -e; for config in $(CONFIGS); do \
	    signoff run $$config; \
	done

# ---------------------------------------------------------------- arbiter power
# d_cosim draws no current, so the arbiter's power comes from its mapped
# netlist, the kit's Liberty and the requests of a mean testbench run. The
# efficiency and idle testbenches add it to their own figures.
REQUESTS := tests/cases/mean_requests_tt.txt

power: $(POWER)

$(POWER): $(RTL) $(wildcard flow/arbiter_*) $(REQUESTS) $(VENV)/ready
	mkdir -p $(dir $@)
	python3 flow/arbiter_power.py --requests $(REQUESTS) --out $(dir $@) > $@.part
	mv $@.part $@
	cat $@

# ---------------------------------------------------------------- sweeps
# Longer than CI. Each keeps its printout in build/sweeps for the README.
CORNERS := tt,ss_cold,ff_hot
SWEEPS  := build/sweeps
BLOCKS  := benches/blocks/blocks.toml

blocks: $(VENV)/ready
	mkdir -p $(SWEEPS)
	signoff sim $(BLOCKS) comparator comparator_solver gate_drive loop --corner $(CORNERS) -j 8 \
	    --out $(SWEEPS)/blocks | tee $(SWEEPS)/blocks.txt
	signoff sim $(BLOCKS) comparator_offset --corner $(CORNERS) -j 8 \
	    --samples 30 --seed 1 --out $(SWEEPS)/offset | tee $(SWEEPS)/offset.txt
	signoff sim $(BLOCKS) energy_split --corner tt,ss_cold,ss_hot,ff_hot --at vdd=2.4 -j 4 \
	    --out $(SWEEPS)/energy_split | tee $(SWEEPS)/energy_split.txt

mismatch: $(COSIM) $(MERGED) $(POWER) $(VENV)/ready
	mkdir -p $(SWEEPS)
	signoff sim signoff/scsido.toml mean --corner ff_hot --at iana=0.0002 -j 8 \
	    --samples 30 --seed 101 --out $(SWEEPS)/mean_ff_hot | tee $(SWEEPS)/mean_ff_hot.txt
	signoff sim signoff/scsido.toml mean --corner ss_cold --at iana=0.0008 -j 8 \
	    --samples 30 --seed 102 --out $(SWEEPS)/mean_ss_cold | tee $(SWEEPS)/mean_ss_cold.txt
	signoff sim signoff/scsido.toml startup --corner ff_hot --at load=0 -j 8 \
	    --samples 10 --seed 103 --out $(SWEEPS)/startup_ff_hot | tee $(SWEEPS)/startup_ff_hot.txt

CROSSED := sf,fs,ss_hot,ff_cold,ff_hot_low,ss_cold_high,ss_cold_cap,ff_hot_cap

# The select change testbench crosses every process with both ends of VIN,
# VDD12 and temperature, 40 runs of about a minute.
SELECT_PROCESSES := tt,ss_cold,ff_hot,sf,fs

# Both parts run even when the first misses a row, and the target fails
# at the end if either did.
crossed: $(COSIM) $(MERGED) $(POWER) $(VENV)/ready
	mkdir -p $(SWEEPS)
	status=0; \
	signoff sim benches/crossed.toml comparator gate_drive loop function \
	    --corner $(CROSSED) -j 8 --out $(SWEEPS)/crossed | tee $(SWEEPS)/crossed.txt || status=1; \
	signoff sim benches/crossed.toml select_change --corner $(SELECT_PROCESSES) \
	    --at vdd=2.3,2.5 --at temp=-20,85 --at vlogic=1.08,1.32 -j 8 \
	    --out $(SWEEPS)/select_change | tee $(SWEEPS)/select_change.txt || status=1; \
	exit $$status

# ---------------------------------------------------------------- model records
# Long load profiles and load curves on the model, with the block figures
# of the efficiency testbench. Run with -j 4 for one corner a core.
RECORDS       := build/records
RECORD_SOURCE := rtl/arbiter.sv model/scsido_model.sv model/scsido_converter.sv \
                 benches/profile_meter.sv benches/model_records.sv
RECORD_CORNERS := tt ss_cold ss_hot ff_hot

$(RECORDS)/model_records.vvp: $(RECORD_SOURCE)
	mkdir -p $(RECORDS)
	iverilog -g2012 -o $@ $^

$(RECORDS)/profile_%.txt: $(RECORDS)/model_records.vvp
	vvp -n $< +corner=$* +mode=profile > $@.part
	mv $@.part $@

$(RECORDS)/curve_%.txt: $(RECORDS)/model_records.vvp
	vvp -n $< +corner=$* +mode=curve > $@.part
	mv $@.part $@

profiles: $(foreach corner,$(RECORD_CORNERS),$(RECORDS)/profile_$(corner).txt)
	cat $^

curves: $(foreach corner,$(RECORD_CORNERS),$(RECORDS)/curve_$(corner).txt)
	cat $^

# ---------------------------------------------------------------- datasheet plots
# The step and start-up plots take their waveforms from signoff sim runs of
# the two testbenches, and the efficiency plot from make curves.
PLOT_VENV := build/plotvenv
PLOT_RUNS := build/plots

$(PLOT_VENV)/ready:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q numpy matplotlib
	touch $@

plots: curves $(COSIM) $(MERGED) $(POWER) $(VENV)/ready $(PLOT_VENV)/ready
	signoff sim signoff/scsido.toml step --corner tt,ss_hot -j 2 --out $(PLOT_RUNS)/step
	signoff sim signoff/scsido.toml startup --corner tt,ss_cold -j 4 --out $(PLOT_RUNS)/startup
	$(PLOT_VENV)/bin/python doc/plots.py --out doc \
	    --curves $(foreach corner,$(RECORD_CORNERS),$(RECORDS)/curve_$(corner).txt) \
	    --step tt=$(PLOT_RUNS)/step/spec/step/tt/step.dat ss_hot=$(PLOT_RUNS)/step/spec/step/ss_hot/step.dat \
	    --startup tt=$(PLOT_RUNS)/startup/spec/startup/tt/startup.dat \
	              ss_cold=$(PLOT_RUNS)/startup/spec/startup/ss_cold/startup.dat

clean:
	rm -rf build
