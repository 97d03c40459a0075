#!/usr/bin/env python3
# ============================================================================
# plots.py   Datasheet plots from testbench and model records
# ============================================================================

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

SIZE = (6.0, 3.4)
DPI = 100


class PlotError(Exception):
    pass


# ---------------------------------------------------------------- curves
def plot_curves(paths, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.5, SIZE[1]))
    for path in paths:
        rows = measure.read_curves(path)
        corner = rows[0][0]
        load = [row[1] for row in rows]
        left.plot(load, [row[2] for row in rows], marker=".", label=corner)
        right.plot(load, [row[3] for row in rows], marker=".", label=f"VDIG {corner}")
        right.plot(load, [row[4] for row in rows], linestyle="--", label=f"VANA {corner}")
    left.axhline(55, color="grey", linewidth=0.8)
    left.set_xlabel("total load (mA), two thirds on VDIG")
    left.set_ylabel("efficiency (%)")
    left.set_title("Efficiency, model, VIN 2.4 V")
    left.legend(fontsize=7)
    right.set_xlabel("total load (mA)")
    right.set_ylabel("mean (V)")
    right.set_title("Output means, model")
    right.legend(fontsize=6, ncol=2)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


# ---------------------------------------------------------------- waveforms
def plot_step(paths, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    for label, path in paths:
        waves = measure.read_waveforms(path)
        time = measure.column(waves, "time") * 1e6
        top.plot(time, measure.column(waves, "v(vdig)"), linewidth=0.7, label=label)
        bottom.plot(time, measure.column(waves, "v(vana)"), linewidth=0.7, label=label)
    for axes in (top, bottom):
        axes.axvline(measure.STEP_S * 1e6, color="grey", linewidth=0.8)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    top.set_ylabel("VDIG (V)")
    bottom.set_ylabel("VANA (V)")
    bottom.set_xlabel("time (us), VDIG 0.2 to 1.2 mA at the grey line")
    top.set_title("VDIG load step, extracted core")
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


def plot_startup(paths, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for label, path in paths:
        waves = measure.read_waveforms(path)
        time = measure.column(waves, "time") * 1e6
        axes.plot(time, measure.column(waves, "v(vdig)"), linewidth=0.7, label=f"VDIG {label}")
        axes.plot(time, measure.column(waves, "v(vana)"), linewidth=0.7, linestyle="--",
                  label=f"VANA {label}")
    axes.axhspan(0.95, 1.05, color="grey", alpha=0.15)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("output (V)")
    axes.set_title("Start-up at full load, extracted core")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)


# ---------------------------------------------------------------- main
def labelled(items):
    pairs = []
    for item in items:
        label, _, path = item.partition("=")
        if not path:
            raise PlotError(f"{item}: LABEL=PATH expected")
        pairs.append((label, path))
    return pairs


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--curves", nargs="*", default=[], help="model curve records")
    parser.add_argument("--step", nargs="*", default=[], help="LABEL=step.dat")
    parser.add_argument("--startup", nargs="*", default=[], help="LABEL=startup.dat")
    parser.add_argument("--out", required=True, help="folder of the PNG files")
    options = parser.parse_args(arguments)
    try:
        if options.curves:
            plot_curves(options.curves, os.path.join(options.out, "efficiency_curves.png"))
        if options.step:
            plot_step(labelled(options.step), os.path.join(options.out, "vdig_step.png"))
        if options.startup:
            plot_startup(labelled(options.startup), os.path.join(options.out, "startup.png"))
    except (PlotError, measure.MeasureError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
