#!/usr/bin/env python3
# ============================================================================
# measure.py   Figures of the scsido testbenches from their waveforms
# ============================================================================

import math
import os
import sys

import numpy as np

TARGET_V = 1.0
PERIOD_S = 10e-9


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- waveform file
def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, keyed by vector name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError as error:
        raise MeasureError(f"no vector {name}") from error


# ---------------------------------------------------------------- windows
def window(time, values, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.3g} to {stop:.3g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"window {start:.3g} to {stop:.3g} s holds fewer than two samples")
    return time[inside], values[inside]


def mean(time, values, start, stop):
    t, v = window(time, values, start, stop)
    return np.trapezoid(v, t) / (t[-1] - t[0])


def peak_to_peak(time, values, start, stop):
    _, v = window(time, values, start, stop)
    return v.max() - v.min()


# ---------------------------------------------------------------- regulation
def worst_error(means, target=TARGET_V):
    """Largest distance of any mean from the target."""
    if not means:
        raise MeasureError("no mean to judge")
    return max(abs(value - target) for value in means)


def excursion(time, values, band_start, band_stop, stop):
    """How far the signal leaves, after band_stop, the band that it spanned
    between band_start and band_stop. Zero inside the band."""
    _, before = window(time, values, band_start, band_stop)
    _, after = window(time, values, band_stop, stop)
    above = after.max() - before.max()
    below = before.min() - after.min()
    return max(above, below, 0.0)


def tone_amplitude(time, values, frequency, start, stop):
    """Amplitude of one tone, by correlation over a whole number of periods."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"window holds {periods:.4g} periods, not a whole number")
    t, v = window(time, values, start, stop)
    span = t[-1] - t[0]
    phase = 2 * math.pi * frequency * t
    in_phase = 2 * np.trapezoid(v * np.cos(phase), t) / span
    quadrature = 2 * np.trapezoid(v * np.sin(phase), t) / span
    return math.hypot(in_phase, quadrature)


def settle_time(time, signals, start, target=TARGET_V, tolerance=0.05):
    """Time after start from which every signal stays within tolerance of
    the target to the end of the run, or None if one ends outside."""
    band = tolerance * target
    last_outside = start
    for values in signals:
        t, v = window(time, values, start, time[-1])
        outside = np.abs(v - target) > band
        if outside[-1]:
            return None
        if outside.any():
            last_outside = max(last_outside, t[np.nonzero(outside)[0][-1] + 1])
    return last_outside - start


# ---------------------------------------------------------------- pulses
def crossings(time, values, threshold, rising):
    above = values > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    return time[index + 1]


def pulse_counts(time, phase, select_dig, select_ana, threshold, start, stop,
                 period=PERIOD_S):
    """Pulses in the window from the phase bit, which toggles on every grant,
    and the select that each pulse used. A pulse whose output had the
    previous cycle's pulse too counts as back to back."""
    if not start < stop:
        raise MeasureError("empty pulse window")
    window(time, phase, start, stop)
    toggles = np.sort(np.concatenate([crossings(time, phase, threshold, True),
                                      crossings(time, phase, threshold, False)]))
    toggles = toggles[(toggles >= start) & (toggles <= stop)]

    counts = {"pulses": 0, "dig": 0, "ana": 0, "back_to_back": 0, "both": 0}
    previous = None
    previous_time = None
    for moment in toggles:
        after = np.searchsorted(time, moment + period / 2)
        if after >= len(time):
            break
        dig = select_dig[after] > threshold
        ana = select_ana[after] > threshold
        if dig and ana:
            counts["both"] += 1
        output = "dig" if dig else "ana" if ana else None
        counts["pulses"] += 1
        if output:
            counts[output] += 1
        if (output and output == previous
                and moment - previous_time < 1.5 * period):
            counts["back_to_back"] += 1
        previous, previous_time = output, moment

    cycles = round((stop - start) / period)
    counts["duty"] = counts["pulses"] / cycles
    return counts


# ---------------------------------------------------------------- power
def power_figures(time, vin, iin, vlogic, ilogic, outputs, pulses, start, stop):
    """Efficiency and the switching energy of a pulse.

    outputs holds (voltage, current) pairs of the loads. An ideal 2:1 cell
    draws half of the output charge from VIN, so the VIN energy above
    VIN times that half charge is what the pulses cost in gate drive and
    plate parasitics."""
    span = stop - start
    input_energy = mean(time, vin * iin, start, stop) * span
    logic_energy = mean(time, vlogic * ilogic, start, stop) * span
    output_energy = sum(mean(time, v * i, start, stop) for v, i in outputs) * span
    output_charge = sum(mean(time, i, start, stop) for _, i in outputs) * span
    if input_energy + logic_energy <= 0:
        raise MeasureError("no input energy in the window")
    ideal_energy = mean(time, vin, start, stop) * output_charge / 2
    figures = {
        "transistor_pct": 100 * output_energy / (input_energy + logic_energy),
        "input_uw": 1e6 * input_energy / span,
        "logic_uw": 1e6 * logic_energy / span,
        "output_uw": 1e6 * output_energy / span,
    }
    if pulses > 0:
        figures["pulse_energy_pj"] = 1e12 * (input_energy - ideal_energy) / pulses
        figures["pulse_charge_pc"] = 1e12 * output_charge / pulses
    return figures


# ---------------------------------------------------------------- benches
# Every steady-state bench settles for 0.3 us before its window opens.
SETTLE_S = 0.3e-6


def load_currents(waves):
    """Load currents from the testbench ammeters (current into the load)."""
    return [(column(waves, "v(vdig)"), column(waves, "i(vmeterdig)")),
            (column(waves, "v(vana)"), column(waves, "i(vmeterana)"))]


def pulse_figures(waves, start, stop):
    threshold = 0.5 * float(column(waves, "v(vdd12)").max())
    return pulse_counts(column(waves, "time"), column(waves, "v(xdut.phase)"),
                        column(waves, "v(xdut.seld)"), column(waves, "v(xdut.sela)"),
                        threshold, start, stop)


def bench_function(waves):
    time = column(waves, "time")
    start, stop = SETTLE_S, SETTLE_S + 2e-6
    vdig, vana = column(waves, "v(vdig)"), column(waves, "v(vana)")
    means = [mean(time, vdig, start, stop), mean(time, vana, start, stop)]
    pulses = pulse_figures(waves, start, stop)
    return {
        "vdig_mean_v": means[0],
        "vana_mean_v": means[1],
        "vdig_ripple_mv": 1e3 * peak_to_peak(time, vdig, start, stop),
        "vana_ripple_mv": 1e3 * peak_to_peak(time, vana, start, stop),
        "worst_error_mv": 1e3 * worst_error(means),
        "duty_pct": 100 * pulses["duty"],
        "back_to_back": pulses["back_to_back"],
    }


def bench_mean(waves):
    time = column(waves, "time")
    start, stop = SETTLE_S, SETTLE_S + 2e-6
    pulses = pulse_figures(waves, start, stop)
    return {
        "vana_mean_v": mean(time, column(waves, "v(vana)"), start, stop),
        "vdig_mean_v": mean(time, column(waves, "v(vdig)"), start, stop),
        "duty_pct": 100 * pulses["duty"],
        "back_to_back": pulses["back_to_back"],
        "double_select": pulses["both"],
    }


# The VDIG load steps at 1.3 us. The post-step ripple is taken once the
# step has been answered, 0.2 us later.
STEP_S = 1.3e-6


def bench_step(waves):
    time = column(waves, "time")
    vana = column(waves, "v(vana)")
    stop = STEP_S + 1e-6
    ripple = max(peak_to_peak(time, vana, SETTLE_S, STEP_S),
                 peak_to_peak(time, vana, STEP_S + 0.2e-6, stop))
    pulses = pulse_figures(waves, SETTLE_S, stop)
    return {
        "vana_excursion_mv": 1e3 * excursion(time, vana, SETTLE_S, STEP_S, stop),
        "vana_ripple_mv": 1e3 * ripple,
        "back_to_back": pulses["back_to_back"],
    }


def bench_supply(waves):
    time = column(waves, "time")
    start, stop = SETTLE_S, SETTLE_S + 2e-6
    return {
        "vana_1mhz_mv": 1e3 * tone_amplitude(time, column(waves, "v(vana)"), 1e6, start, stop),
        "vdig_1mhz_mv": 1e3 * tone_amplitude(time, column(waves, "v(vdig)"), 1e6, start, stop),
    }


def supply_currents(waves):
    """Currents drawn from the VIN and VDD12 sources (positive out of them)."""
    return -column(waves, "i(vinput)"), -column(waves, "i(vlogic)")


def bench_efficiency(waves):
    time = column(waves, "time")
    start, stop = SETTLE_S, SETTLE_S + 2e-6
    iin, ilogic = supply_currents(waves)
    pulses = pulse_figures(waves, start, stop)
    figures = power_figures(time, column(waves, "v(vinsource)"), iin,
                            column(waves, "v(vlogicsource)"), ilogic,
                            load_currents(waves), pulses["pulses"], start, stop)
    figures["duty_pct"] = 100 * pulses["duty"]
    return figures


def bench_idle(waves):
    time = column(waves, "time")
    start, stop = SETTLE_S, SETTLE_S + 1e-6
    iin, ilogic = supply_currents(waves)
    return {
        "supply_ua": 1e6 * mean(time, iin + ilogic, start, stop),
        "vin_ua": 1e6 * mean(time, iin, start, stop),
        "logic_ua": 1e6 * mean(time, ilogic, start, stop),
        "pulses": pulse_figures(waves, start, stop)["pulses"],
    }


# Start-up sequence: VIN ramps from 0.05 to 0.15 us, VDD12 from 0.25 to
# 0.3 us, EN rises at 0.4 us, and the run ends 3.2 us after EN.
HOLD_WINDOW_S  = (0.20e-6, 0.25e-6)
LOGIC_WINDOW_S = (0.33e-6, 0.39e-6)
ENABLE_S       = 0.4e-6
STARTUP_RUN_S  = 3.2e-6


def bench_startup(waves):
    time = column(waves, "time")
    iin = -column(waves, "i(vinput)")
    vdig, vana = column(waves, "v(vdig)"), column(waves, "v(vana)")
    settle = settle_time(time, [vdig, vana], ENABLE_S)
    _, dig_early = window(time, vdig, 0.0, ENABLE_S)
    _, ana_early = window(time, vana, 0.0, ENABLE_S)
    _, dig_late = window(time, vdig, ENABLE_S + 2e-6, time[-1])
    return {
        "settle_us": 1e6 * (STARTUP_RUN_S if settle is None else settle),
        "settled": 0 if settle is None else 1,
        "vin_hold_ua": 1e6 * mean(time, iin, *HOLD_WINDOW_S),
        "vin_before_en_ua": 1e6 * mean(time, iin, *LOGIC_WINDOW_S),
        "vout_before_en_v": max(dig_early.max(), ana_early.max()),
        "vdig_peak_v": dig_late.max(),
    }


# Supply loss: settled converter, VDD12 falls from 0.3 to 0.35 us while VIN
# stays, and the run ends at 0.7 us. The VIN current is printed as a
# magnitude, because a stage that returns charge to VIN is as wrong as one
# that draws it.
def bench_hold(waves):
    time = column(waves, "time")
    iin = -column(waves, "i(vinput)")
    vdig, vana = column(waves, "v(vdig)"), column(waves, "v(vana)")
    _, dig = window(time, vdig, 0.35e-6, 0.7e-6)
    _, ana = window(time, vana, 0.35e-6, 0.7e-6)
    return {
        "vin_hold_ua": 1e6 * abs(mean(time, iin, 0.6e-6, 0.7e-6)),
        "vout_max_v": max(dig.max(), ana.max()),
    }


BENCHES = {
    "function": bench_function,
    "mean": bench_mean,
    "step": bench_step,
    "supply": bench_supply,
    "efficiency": bench_efficiency,
    "idle": bench_idle,
    "startup": bench_startup,
    "hold": bench_hold,
}


# signoff starts the post in the project root and names the run folder in
# SIGNOFF_DIR. A hand run reads the current folder.
def main(arguments):
    if len(arguments) != 2 or arguments[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = arguments[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[bench](read_waveforms(os.path.join(folder, f"{bench}.dat")))
    except MeasureError as error:
        print(f"measure.py: {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
