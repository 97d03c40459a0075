#!/usr/bin/env python3
# ============================================================================
# flow_figures.py   Arbiter figures from the OpenROAD flow's reports
# ============================================================================

import json
import math
import os
import re
import sys

PLATFORM = "ihp-sg13g2"
DESIGN   = "arbiter"
VARIANT  = "base"
CORNERS  = ("slow", "fast")

# The fast corner, at 1.32 V, draws the most power of the two.
POWER_CORNER = "fast"

ENDPOINT = re.compile(r"^(?P<pin>\S+) \((?P<cell>[^)]+)\)\s+(?P<required>-?\d+\.\d+)"
                      r"\s+(?P<arrival>-?\d+\.\d+)\s+(?P<slack>-?\d+\.\d+) \((?:MET|VIOLATED)\)$")
GROUP    = re.compile(r"^(max_delay/setup|min_delay/hold) group ")
HEADER   = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")
COUNTED  = re.compile(r"^(Data|Reset|Latch) pins: (\d+)$")
CORNER   = re.compile(r"^Corner: (\S+) (max|min)$")
ROUTED   = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FigureError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from error


def number(text, path):
    try:
        value = float(text)
    except ValueError as error:
        raise FigureError(f"{path}: '{text}' is not a number") from error
    if not math.isfinite(value):
        raise FigureError(f"{path}: '{text}' is not a finite number")
    return value


# ---------------------------------------------------------------- routing
def route_violations(log_path, drc_path):
    """Violations left by the detailed router, read from its log and its
    DRC report, which must agree."""
    log = read_text(log_path)
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FigureError(f"{log_path}: the detailed router did not finish")
    counts = ROUTED.findall(log)
    if not counts:
        raise FigureError(f"{log_path}: no violation count")
    count = int(counts[-1])

    listed = sum(1 for line in read_text(drc_path).splitlines()
                 if line.startswith("violation type:"))
    if listed != count:
        raise FigureError(f"{drc_path}: {listed} violations listed, the router's log "
                          f"counts {count}")
    return count


# ---------------------------------------------------------------- timing
def read_corners(path):
    """Pins and endpoint slacks of the final timing report, keyed by
    corner and side (max, min)."""
    lines = read_text(path).splitlines()
    if not lines or lines[-1].strip() != "End":
        raise FigureError(f"{path}: no End line, the report was cut short")

    pins = {}
    endpoints = {}
    warnings = []
    section = None
    index = 0
    while index < len(lines):
        line = lines[index].strip()
        index += 1

        counted = COUNTED.match(line)
        corner = CORNER.match(line)
        if counted:
            kind, size = counted.group(1).lower(), int(counted.group(2))
            listed = [name.strip() for name in lines[index:index + size]]
            if len(listed) != size or any(not name or " " in name for name in listed):
                raise FigureError(f"{path}: the {kind} pin list is short or garbled")
            pins[kind] = set(listed)
            index += size
            section = None
        elif corner:
            section = (corner.group(1), corner.group(2))
            if section in endpoints:
                raise FigureError(f"{path}: corner {section[0]} {section[1]} twice")
            endpoints[section] = {}
        elif line == "Check setup:":
            section = "check"
        elif line == "End":
            break
        elif section == "check":
            if line:
                warnings.append(line)
        elif section is not None:
            if not line or GROUP.match(line) or HEADER.match(line) or line == "No paths found.":
                continue
            row = ENDPOINT.match(line)
            if not row:
                raise FigureError(f"{path}: unreadable line '{line}'")
            slacks = endpoints[section]
            slack = number(row.group("slack"), path)
            slacks[row.group("pin")] = min(slack, slacks.get(row.group("pin"), slack))
        elif line:
            raise FigureError(f"{path}: line '{line}' outside any section")

    for kind in ("data", "reset", "latch"):
        if kind not in pins:
            raise FigureError(f"{path}: no list of {kind} pins")
    if not pins["data"]:
        raise FigureError(f"{path}: no data pins")
    if warnings:
        raise FigureError(f"{path}: check_setup warns: {'; '.join(warnings)}")
    return {"pins": pins, "endpoints": endpoints}


def untimed_pins(report, corners=CORNERS):
    """Register pins that some corner leaves without their check."""
    pins = report["pins"]
    endpoints = report["endpoints"]
    missing = []
    for corner in corners:
        for side, kinds in (("max", ("data", "reset")), ("min", ("data",))):
            timed = endpoints.get((corner, side), {})
            for kind in kinds:
                missing += [f"{pin} ({corner} {side})" for pin in sorted(pins[kind] - timed.keys())]
    return missing


def worst_slack(report, side, corners=CORNERS):
    """Worst slack over the corners, in ns, with the corner it comes from.

    A latch that borrows time shows zero setup slack at its D pin, and its
    margin carries on along the path from its Q. Those zeros are skipped, so
    the figure is the margin of that path. A latch that borrows more than it
    may has negative slack, which is kept."""
    worst = None
    for corner in corners:
        slacks = report["endpoints"].get((corner, side))
        if not slacks:
            raise FigureError(f"no {side} endpoints at the {corner} corner")
        for pin, slack in slacks.items():
            if side == "max" and slack == 0.0 and pin in report["pins"]["latch"]:
                continue
            if worst is None or slack < worst[0]:
                worst = (slack, corner)
    if worst is None:
        raise FigureError(f"no {side} slack to judge")
    return worst


# ---------------------------------------------------------------- power
def flow_power(path, corner=POWER_CORNER):
    """Total of the flow's final report_power at one corner, in watts."""
    lines = read_text(path).splitlines()
    sections = [index for index, line in enumerate(lines) if line == "finish report_power"]
    if len(sections) != 1:
        raise FigureError(f"{path}: {len(sections)} report_power sections, 1 expected")
    try:
        start = lines.index(f"Corner: {corner}", sections[0])
    except ValueError as error:
        raise FigureError(f"{path}: no report_power at the {corner} corner") from error

    table = lines[start + 1:start + 14]
    if not any("(Watts)" in line for line in table[:3]):
        raise FigureError(f"{path}: the {corner} power table has no header in watts")
    for line in table:
        fields = line.split()
        if fields[:1] == ["Total"]:
            if len(fields) != 6 or not fields[5].endswith("%"):
                raise FigureError(f"{path}: garbled Total line '{line.strip()}'")
            return number(fields[4], path)
        if line.startswith("Corner:"):
            break
    raise FigureError(f"{path}: no Total line at the {corner} corner")


# ---------------------------------------------------------------- area
def core_cell_area(path):
    """Cell area in the core without fill cells, from the final metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: {error}") from error
    if not isinstance(metrics, dict) or "finish__design__instance__area" not in metrics:
        raise FigureError(f"{path}: no finish__design__instance__area")
    value = metrics["finish__design__instance__area"]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"{path}: area '{value}' is not a number")
    if not math.isfinite(value) or value <= 0:
        raise FigureError(f"{path}: area {value} is out of range")
    return float(value)


# ---------------------------------------------------------------- figures
def run_paths(run):
    tail = os.path.join(PLATFORM, DESIGN, VARIANT)
    logs = os.path.join(run, "logs", tail)
    reports = os.path.join(run, "reports", tail)
    return {
        "route_log": os.path.join(logs, "5_2_route.log"),
        "route_drc": os.path.join(reports, "5_route_drc.rpt"),
        "corners":   os.path.join(reports, "6_corners.rpt"),
        "finish":    os.path.join(reports, "6_finish.rpt"),
        "metrics":   os.path.join(logs, "6_report.json"),
    }


def figures(run):
    paths = run_paths(run)
    violations = route_violations(paths["route_log"], paths["route_drc"])

    report = read_corners(paths["corners"])
    missing = untimed_pins(report)
    if missing:
        raise FigureError(f"{paths['corners']}: untimed register pins: {', '.join(missing)}")
    setup = worst_slack(report, "max")
    hold = worst_slack(report, "min")

    return {
        "route_violations": violations,
        "setup":            setup,
        "hold":             hold,
        "power_w":          flow_power(paths["finish"]),
        "area_um2":         core_cell_area(paths["metrics"]),
        "registers":        len(report["pins"]["data"]),
    }


def main(argv):
    if len(argv) != 2:
        print(f"usage: {os.path.basename(argv[0])} RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except FigureError as error:
        print(f"{os.path.basename(argv[0])}: {error}", file=sys.stderr)
        return 1

    print(f"registers timed at both corners: {found['registers']}")
    print(f"worst setup at the {found['setup'][1]} corner, worst hold at the "
          f"{found['hold'][1]} corner")
    print(f"power from report_power at the {POWER_CORNER} corner, with the flow's "
          f"default activity")
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup'][0]:.4f}")
    print(f"hold_slack_ns = {found['hold'][0]:.4f}")
    print(f"flow_power_uw = {found['power_w'] * 1e6:.1f}")
    print(f"flow_area_um2 = {found['area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
