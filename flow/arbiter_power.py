#!/usr/bin/env python3
# ============================================================================
# arbiter_power.py   Arbiter power from its mapped netlist
# ============================================================================

import argparse
import glob
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")

CORNERS = {
    "slow":    "sg13g2_stdcell_slow_1p08V_125C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "fast":    "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SYNTHESIS_CORNER = "typical"
ACTIVITIES = ("requests", "idle")

ENABLE_CYCLES = 4
WARMUP_CYCLES = 100
CYCLES        = 1000
SCOPE         = "arbiter_power_bench/cells"

FLIP_FLOP  = re.compile(r"sg13g2_s?df")
LATCH      = re.compile(r"sg13g2_dl[hl]")
CLOCK_GATE = re.compile(r"sg13g2_s?lgcp")

FIELDS = ("internal", "switching", "leakage", "total")


class PowerError(Exception):
    pass


# ---------------------------------------------------------------- power report
def read_power_report(path):
    """Total row of an OpenSTA report_power, in watts, keyed by column."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PowerError(f"{path}: {error.strerror}") from error

    if not any("(Watts)" in line for line in lines):
        raise PowerError(f"{path}: no header in watts")
    totals = [line for line in lines if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise PowerError(f"{path}: {len(totals)} Total lines, 1 expected")

    fields = totals[0].split()[1:5]
    if len(fields) != 4:
        raise PowerError(f"{path}: Total line holds {len(fields)} of 4 figures")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise PowerError(f"{path}: Total line: {error}") from error
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise PowerError(f"{path}: Total line holds a negative or infinite figure")

    # The columns must add up, which a shifted or swapped column rarely does.
    power = dict(zip(FIELDS, values))
    parts = power["internal"] + power["switching"] + power["leakage"]
    if abs(parts - power["total"]) > 0.01 * power["total"] + 1e-12:
        raise PowerError(f"{path}: internal, switching and leakage add to {parts:.4g} W,"
                         f" not the total of {power['total']:.4g} W")
    return power


def microwatts(path):
    return read_power_report(path)["total"] * 1e6


# ---------------------------------------------------------------- request file
def read_requests(path):
    """Pairs (req_dig, req_ana), one a clock cycle. Blank lines and lines
    starting with # are skipped."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PowerError(f"{path}: {error.strerror}") from error

    requests = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or any(field not in ("0", "1") for field in fields):
            raise PowerError(f"{path}:{number}: expected two bits, req_dig and req_ana")
        requests.append((int(fields[0]), int(fields[1])))
    if not requests:
        raise PowerError(f"{path}: no requests")
    return requests


def played(requests):
    """The sequence driven from EN on, with the file repeated to fill the run."""
    return [requests[cycle % len(requests)] for cycle in range(WARMUP_CYCLES + CYCLES)]


def toggle_rate(sequence, bit):
    window = sequence[WARMUP_CYCLES - 1:]
    changes = sum(1 for before, after in zip(window, window[1:]) if before[bit] != after[bit])
    return changes / CYCLES


def write_memory(path, sequence):
    with open(path, "w") as handle:
        handle.writelines(f"{dig}{ana}\n" for dig, ana in sequence)


# ---------------------------------------------------------------- tools
def run(command, log, env=None):
    try:
        result = subprocess.run(command, env=env, capture_output=True, text=True)
    except OSError as error:
        raise PowerError(f"{command[0]}: {error.strerror}") from error
    with open(log, "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    if result.returncode != 0:
        raise PowerError(f"{command[0]} failed with code {result.returncode}, see {log}")
    return result.stdout


def sources(rtl):
    files = sorted(path for path in glob.glob(os.path.join(rtl, "*.sv"))
                   if "cosim" not in os.path.basename(path))
    if not files:
        raise PowerError(f"{rtl}: no SystemVerilog sources")
    return files


def cell_library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PowerError("PDK_ROOT is not set")
    return os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")


# ---------------------------------------------------------------- synthesis
def synthesize(rtl_files, library, out):
    netlist = os.path.join(out, "arbiter_cells.v")
    stats = os.path.join(out, "arbiter_cells.json")
    env = dict(os.environ,
               ARBITER_SOURCES=" ".join(rtl_files),
               ARBITER_LIBERTY=os.path.join(library, "lib", CORNERS[SYNTHESIS_CORNER]),
               ARBITER_NETLIST=netlist,
               ARBITER_STATS=stats)
    run(["yosys", "-q", "-c", os.path.join(FLOW, "arbiter_synth.tcl")],
        os.path.join(out, "yosys.log"), env)
    return netlist, cell_counts(stats)


def cell_counts(stats):
    try:
        with open(stats) as handle:
            modules = json.load(handle)["modules"]
    except (OSError, ValueError, KeyError) as error:
        raise PowerError(f"{stats}: unreadable statistics ({error})") from error
    if len(modules) != 1:
        raise PowerError(f"{stats}: {len(modules)} modules, one flat module expected")
    module = next(iter(modules.values()))
    types = module["num_cells_by_type"]

    def count(pattern):
        return sum(number for name, number in types.items() if pattern.match(name))

    return {
        "cells":       module["num_cells"],
        "flip_flops":  count(FLIP_FLOP),
        "latches":     count(LATCH),
        "clock_gates": count(CLOCK_GATE),
        "area_um2":    module["area"],
    }


# ---------------------------------------------------------------- activity
def simulate(rtl_files, netlist, library, out, sequences):
    """Gate-level runs of the mapped netlist beside the RTL, one VCD each."""
    models = os.path.join(library, "verilog")
    program = os.path.join(out, "arbiter_power_bench.vvp")
    parameters = [f"-Parbiter_power_bench.{name}={value}" for name, value in
                  (("ENABLE_CYCLES", ENABLE_CYCLES), ("WARMUP_CYCLES", WARMUP_CYCLES),
                   ("CYCLES", CYCLES))]
    run(["iverilog", "-g2012", "-o", program, *parameters,
         os.path.join(FLOW, "arbiter_power_bench.sv"), *rtl_files, netlist,
         os.path.join(models, "sg13g2_stdcell.v"), os.path.join(models, "sg13g2_udp.v")],
        os.path.join(out, "iverilog.log"))

    for activity, sequence in sequences.items():
        memory = os.path.join(out, f"{activity}.mem")
        vcd = os.path.join(out, f"{activity}.vcd")
        log = os.path.join(out, f"{activity}_bench.log")
        write_memory(memory, sequence)
        printout = run(["vvp", "-n", program, f"+requests={memory}", f"+vcd={vcd}"], log)
        match = re.search(r"^bench_mismatches = (\d+)$", printout, re.MULTILINE)
        if not match:
            raise PowerError(f"{log}: the testbench stopped early")
        if int(match.group(1)) != 0:
            raise PowerError(f"{log}: the mapped netlist left the RTL in"
                             f" {match.group(1)} cycles")


# ---------------------------------------------------------------- power
def report_power(netlist, library, out):
    for corner, liberty in CORNERS.items():
        for activity in ACTIVITIES:
            log = os.path.join(out, f"{corner}_{activity}_sta.log")
            env = dict(os.environ,
                       ARBITER_LIBERTY=os.path.join(library, "lib", liberty),
                       ARBITER_NETLIST=netlist,
                       ARBITER_VCD=os.path.join(out, f"{activity}.vcd"),
                       ARBITER_SCOPE=SCOPE,
                       ARBITER_REPORT=report_name(out, corner, activity))
            printout = run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit",
                            os.path.join(FLOW, "arbiter_power.tcl")], log, env)

            # A wrong scope matches no pin and leaves the default activity in
            # place without an error, so the annotation count is checked.
            match = re.search(r"Annotated (\d+) pin activities", printout)
            if not match or int(match.group(1)) == 0:
                raise PowerError(f"{log}: the VCD annotated no pin")


def report_name(out, corner, activity):
    return os.path.join(out, f"{corner}_{activity}.rpt")


# ---------------------------------------------------------------- figures
def figure_lines(out):
    lines = []
    for activity in ACTIVITIES:
        suffix = "" if activity == "requests" else "_idle"
        for corner in CORNERS:
            value = microwatts(report_name(out, corner, activity))
            lines.append(f"arbiter_uw_{corner}{suffix} = {value:.1f}")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog=os.path.basename(argv[0]),
                                     description="Arbiter power at 100 MHz from its mapped netlist")
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl"))
    parser.add_argument("--requests",
                        default=os.path.join(ROOT, "tests", "cases", "mean_requests_tt.txt"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "power"))
    parser.add_argument("--measure-only", action="store_true",
                        help="read the reports already in --out")
    options = parser.parse_args(argv[1:])

    try:
        if not options.measure_only:
            os.makedirs(options.out, exist_ok=True)
            library = cell_library()
            rtl_files = sources(options.rtl)
            requests = played(read_requests(options.requests))
            idle = [(0, 0)] * len(requests)

            netlist, counts = synthesize(rtl_files, library, options.out)
            simulate(rtl_files, netlist, library, options.out,
                     {"requests": requests, "idle": idle})
            report_power(netlist, library, options.out)

            print(f"arbiter_cells = {counts['cells']}")
            print(f"arbiter_flip_flops = {counts['flip_flops']}")
            print(f"arbiter_latches = {counts['latches']}")
            print(f"arbiter_clock_gates = {counts['clock_gates']}")
            print(f"arbiter_area_um2 = {counts['area_um2']:.1f}")
            print(f"activity_source = gate-level VCD of {CYCLES} cycles,"
                  f" {os.path.relpath(options.requests)}")
            print(f"request_toggle_dig = {toggle_rate(requests, 0):.3f}")
            print(f"request_toggle_ana = {toggle_rate(requests, 1):.3f}")
        figures = figure_lines(options.out)
    except PowerError as error:
        print(f"{os.path.basename(argv[0])}: {error}", file=sys.stderr)
        return 1

    for line in figures:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
