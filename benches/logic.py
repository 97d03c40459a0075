#!/usr/bin/env python3
# ============================================================================
# logic.py   Arbiter testbench and reset test in Icarus
# ============================================================================

import os
import re
import subprocess
import sys
from collections import namedtuple

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import arbiter_power  # noqa: E402

RTL        = "rtl/arbiter.sv"
MODEL      = "model/scsido_model.sv"
BENCH      = "tests/arbiter/arbiter_bench.sv"
RESET_TEST = "tests/arbiter/reset_test.sv"

# The mapped netlist is written into the run folder, and the kit's cell
# models come from PDK_ROOT.
CELLS      = "@cells"
KIT_MODELS = "@models"

Simulation = namedtuple("Simulation", "name figure printed sources defines stops_on_count")

# The reset test ends in $stop when it counts an unknown, and vvp -N turns
# that into exit code 1. The testbench always ends in $finish. The reset test
# runs on the RTL and on its kit cells, because Icarus takes the else branch
# of an if whose condition is unknown, and a mapped netlist carries the
# unknown through its gates instead.
SIMULATIONS = [
    Simulation("arbiter_bench", "bench_failures", "bench_failures",
               [RTL, MODEL, BENCH], [], False),
    Simulation("reset_test", "reset_unknowns", "reset_unknowns_rtl",
               [RTL, RESET_TEST], [], True),
    Simulation("reset_test_cells", "reset_unknowns", "reset_unknowns_cells",
               [CELLS, KIT_MODELS, RESET_TEST], ["ARBITER=arbiter_cells"], True),
]
RESET_PARTS = ("reset_unknowns_rtl", "reset_unknowns_cells")


class LogicError(Exception):
    pass


# ---------------------------------------------------------------- simulation
def map_cells(folder):
    """Map the arbiter's RTL to kit cells in folder, as make power does."""
    try:
        library = arbiter_power.cell_library()
        arbiter_power.synthesize(arbiter_power.sources(os.path.join(ROOT, "rtl")), library, folder)
    except arbiter_power.PowerError as error:
        raise LogicError(f"mapping to kit cells: {error}") from error


def resolved(sources, folder):
    paths = []
    for source in sources:
        if source == CELLS:
            paths.append(os.path.join(folder, "arbiter_cells.v"))
        elif source == KIT_MODELS:
            try:
                models = os.path.join(arbiter_power.cell_library(), "verilog")
            except arbiter_power.PowerError as error:
                raise LogicError(str(error)) from error
            paths += [os.path.join(models, "sg13g2_stdcell.v"), os.path.join(models, "sg13g2_udp.v")]
        else:
            paths.append(os.path.join(ROOT, source))
    return paths


def simulate(simulation, folder, sources=None):
    """Compile and run one testbench in folder and return vvp's exit code.
    The log of an earlier run is removed first, so that a run that writes
    none cannot be read as this one."""
    compiled = os.path.join(folder, f"{simulation.name}.vvp")
    log = os.path.join(folder, f"{simulation.name}.log")
    errors_path = os.path.join(folder, f"{simulation.name}.err")
    for stale in (compiled, log):
        if os.path.exists(stale):
            os.remove(stale)
    sources = resolved(sources or simulation.sources, folder)
    defines = [f"-D{define}" for define in simulation.defines]

    with open(errors_path, "w") as errors:
        try:
            build = subprocess.run(["iverilog", "-g2012", *defines, "-o", compiled] + sources,
                                   stdout=errors, stderr=subprocess.STDOUT)
            if build.returncode != 0:
                raise LogicError(f"{simulation.name}: iverilog exited with {build.returncode}, "
                                 f"see {errors_path}")
            run = subprocess.run(["vvp", "-N", "-l", log, compiled],
                                 stdout=subprocess.DEVNULL, stderr=errors)
        except OSError as error:
            raise LogicError(f"{simulation.name}: {error}") from error
    return run.returncode


# ---------------------------------------------------------------- log
def read_figure(path, figure):
    """The count on the log's last line, which must read 'figure = N' and be
    the only line that names the figure."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise LogicError(f"{path}: {error.strerror}") from error
    if not lines:
        raise LogicError(f"{path}: empty")

    named = [line for line in lines if line.split("=")[0].strip() == figure]
    if not named:
        raise LogicError(f"{path}: no line {figure}")
    if len(named) > 1:
        raise LogicError(f"{path}: {len(named)} lines {figure}")
    if lines[-1] != named[0]:
        raise LogicError(f"{path}: last line is '{lines[-1]}', not {figure}")

    match = re.fullmatch(rf"{figure} = (\d+)", lines[-1])
    if not match:
        raise LogicError(f"{path}: garbled line '{lines[-1]}'")
    return int(match.group(1))


def measure(simulation, folder, exit_code):
    value = read_figure(os.path.join(folder, f"{simulation.name}.log"), simulation.figure)
    expected = 1 if simulation.stops_on_count and value > 0 else 0
    if exit_code != expected:
        raise LogicError(f"{simulation.name}: vvp exited with {exit_code} after "
                         f"{simulation.figure} = {value}, {expected} expected")
    return value


# ---------------------------------------------------------------- main
def main(arguments):
    if len(arguments) != 1:
        print("usage: logic.py", file=sys.stderr)
        return 2
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    os.makedirs(folder, exist_ok=True)

    failed = False
    mapped = True
    printed = {}
    try:
        map_cells(folder)
    except LogicError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        failed = True
        mapped = False
    for simulation in SIMULATIONS:
        if not mapped and CELLS in simulation.sources:
            continue
        try:
            value = measure(simulation, folder, simulate(simulation, folder))
        except LogicError as error:
            print(f"logic.py: {error}", file=sys.stderr)
            failed = True
            continue
        printed[simulation.printed] = value
        print(f"{simulation.printed} = {value}", flush=True)

    # The row holds both reset runs, so it gets no figure unless both ran.
    if all(part in printed for part in RESET_PARTS):
        print(f"reset_unknowns = {sum(printed[part] for part in RESET_PARTS)}")
    return 1 if failed else 0

if __name__ == "__main__":
    sys.exit(main(sys.argv))
