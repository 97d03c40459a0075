#!/usr/bin/env bash
# ============================================================================
# arbiter_flow.sh   Arbiter through the OpenROAD flow, with its figures
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$root/build/flow
cores=2

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
    echo "arbiter_flow.sh: FLOW_HOME must name the flow folder of OpenROAD-flow-scripts" >&2
    exit 1
fi

# ---------------------------------------------------------------- run folder
# make takes a step whose tool failed as done once its log exists, so every
# run starts from an empty folder.
rm -rf "$run"
mkdir -p "$run"
cd "$run"

# ---------------------------------------------------------------- flow
# yosys-abc keeps its scratch files under TMPDIR.
started=$(date +%s)
if ! TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        NUM_CORES=$cores > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "arbiter_flow.sh: the flow failed, its log is $run/flow.log" >&2
    exit 1
fi
echo "flow wall time: $(( $(date +%s) - started )) s on $cores cores"

# ---------------------------------------------------------------- figures
python3 "$root/flow/flow_figures.py" "$run"
