#!/usr/bin/env python3
# ============================================================================
# efficiency.py   Efficiency of the transistors and of the model
# ============================================================================

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.getcwd()
BENCHES = os.path.join(ROOT, "benches")
MODEL_SOURCES = ["rtl/arbiter.sv", "model/scsido_model.sv", "model/scsido_converter.sv",
                 "benches/model_efficiency.sv"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- printed figures
def printed_figures(text, names):
    """The values of names from lines "name = number" of a simulator's
    output. A name that is missing, printed twice or not a finite number
    fails."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(NUMBER, value):
            raise BenchError(f"{name} = {value} is not a number")
        found[name] = float(value)
        if not math.isfinite(found[name]):
            raise BenchError(f"{name} = {value} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("not printed: " + ", ".join(missing))
    return found


def model_error(model_pct, transistor_pct):
    """Distance in points between the model's efficiency and the
    transistors'."""
    return abs(model_pct - transistor_pct)


def quiescent_power(blocks):
    """Power in uW that does not depend on pulses: the core at rest from
    VIN and VDD12, the comparators and the clock."""
    return blocks["rest_vin_uw"] + blocks["rest_logic_uw"] + blocks["clock_logic_uw"]


# ---------------------------------------------------------------- decks
def expand(path):
    """A deck's text with $ROOT set and the project's own includes inlined,
    so that nested paths need no substitution by ngspice."""
    lines = []
    with open(path) as handle:
        for line in handle.read().replace("$ROOT", ROOT).splitlines():
            match = re.fullmatch(r"\.include\s+(\S+)\s*", line)
            if match and match.group(1).startswith(ROOT):
                lines.extend(expand(match.group(1)).splitlines())
            else:
                lines.append(line)
    return "\n".join(lines) + "\n"


def compose(deck, header, netlist):
    """The deck after the corner's header and the cells, with the header's
    parameters repeated after the deck's own."""
    with open(header) as handle:
        header_params = [line for line in handle.read().splitlines() if line.startswith(".param")]
    body = expand(deck).splitlines()
    title, body = body[0], body[1:]
    lines = [title, f".include {header}", f".include {netlist}"]
    placed = False
    for line in body:
        if line.strip().lower() == ".control" and not placed:
            lines.extend(header_params)
            placed = True
        lines.append(line)
    if not placed:
        raise BenchError(f"{deck} has no .control section")
    return "\n".join(lines) + "\n"


def spiceinit():
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        lines.append(f"osdi {os.path.join(kit, model + '.osdi')}")
    return "\n".join(lines) + "\n"


def run_spice(name, folder, header, netlist):
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(compose(os.path.join(BENCHES, name + ".sp"), header, netlist))
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice {name} exited with {result.returncode}, see {log}")
    if re.search(r"^\s*Error", text, re.MULTILINE) or "simulation(s) aborted" in text:
        raise BenchError(f"ngspice {name} reported an error, see {log}")
    return text


# ---------------------------------------------------------------- model
def run_model(folder, corner, volts_in, blocks):
    binary = os.path.join(folder, "model_efficiency.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    build = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog: " + build.stderr.strip())
    arguments = [f"+corner={corner}", f"+vin={volts_in}",
                 f"+charge_pc={blocks['pulse_charge_pc']}",
                 f"+cell_pj={blocks['pulse_vin_pj']}",
                 f"+logic_pj={blocks['pulse_logic_pj']}",
                 f"+quiescent_uw={quiescent_power(blocks)}"]
    run = subprocess.run(["vvp", "-n", binary] + arguments, cwd=folder,
                         capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError("model run failed: " + (run.stderr or run.stdout).strip()[-300:])
    return printed_figures(run.stdout, ["model_pct", "model_vdig_mean_v", "model_vana_mean_v",
                                        "model_cell_pulses"])


# ---------------------------------------------------------------- main
def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        volts_in = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"efficiency.py: {error.args[0]} is not set", file=sys.stderr)
        return 1

    try:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(spiceinit())

        # whole circuit
        run_spice("efficiency", folder, header, netlist)
        waves = measure.read_waveforms(os.path.join(folder, "efficiency.dat"))
        figures = measure.bench_efficiency(waves)

        # blocks
        blocks = printed_figures(run_spice("cell_pulse", folder, header, netlist),
                                 ["rest_vin_uw", "rest_logic_uw", "pulse_charge_pc",
                                  "pulse_vin_pj", "pulse_logic_pj"])
        blocks.update(printed_figures(run_spice("quiescent", folder, header, netlist),
                                      ["clock_logic_uw", "comparators_uw"]))
        figures.update(blocks)
        figures["quiescent_uw"] = quiescent_power(blocks)

        # model
        model = run_model(folder, corner, volts_in, blocks)
        figures.update(model)
        figures["model_error_pp"] = model_error(model["model_pct"], figures["transistor_pct"])
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"efficiency.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
