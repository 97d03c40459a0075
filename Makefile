# ============================================================================
# Makefile   Build, simulate and test scsido
# ============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)
COSIM   := build/cosim/arbiter_cosim.so

.PHONY: all cosim sim test unit signoff clean

all: cosim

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
sim: $(COSIM)
	signoff sim signoff/scsido.toml function --corner tt

# ---------------------------------------------------------------- tests
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: $(COSIM)
	@set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	    signoff run $$config; \
	done

clean:
	rm -rf build
