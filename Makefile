# ============================================================================
# Makefile   Build, simulate and test scsido
# ============================================================================

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM   := build/cosim/arbiter_cosim.so
VENV    := build/venv

# The testbench post-processing runs as python3 from PATH, so the venv goes
# first on PATH for signoff too.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all cosim sim test unit signoff clean

all: cosim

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

# ---------------------------------------------------------------- main job
sim: $(COSIM) $(VENV)/ready
	signoff sim signoff/scsido.toml function --corner tt

# ---------------------------------------------------------------- tests
test: unit signoff

unit: $(VENV)/ready
	python3 -m pytest -q tests

signoff: $(COSIM) $(VENV)/ready
	@set -e; for config in $(CONFIGS); do \
	    signoff run $$config; \
	done

clean:
	rm -rf build
