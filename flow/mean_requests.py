#!/usr/bin/env python3
# ============================================================================
# mean_requests.py   Request trace of a mean testbench run
# ============================================================================

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

WINDOW_CYCLES = 200


def trace(waves):
    """The requests of each cycle of the mean testbench's 2 us window."""
    time = measure.column(waves, "time")
    return measure.requests(time, measure.column(waves, "v(xdut.reqdi)"),
                            measure.column(waves, "v(xdut.reqai)"),
                            measure.logic_threshold(waves), measure.SETTLE_S, WINDOW_CYCLES)


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("waves", help="mean.dat of one mean testbench run")
    parser.add_argument("--source", required=True, help="the run, named in the header")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    try:
        cycles = trace(measure.read_waveforms(options.waves))
    except measure.MeasureError as error:
        print(f"mean_requests.py: {error}", file=sys.stderr)
        return 1
    with open(options.out, "w") as handle:
        handle.write("# Requests of the mean testbench, one cycle a line: req_dig req_ana.\n")
        handle.write(f"# Written by flow/mean_requests.py from {options.source}.\n")
        handle.writelines(f"{int(dig)} {int(ana)}\n" for dig, ana in cycles)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
