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
# The arbiter's outputs change just after each falling clock edge and hold
# for a cycle. A window starts on a rising edge, and each cycle is read
# 0.5 ns after its rising edge, in the middle of the pulse it carries.
SAMPLE_OFFSET_S = 0.5e-9


def grants(time, go_a, go_b, select_dig, threshold, start, stop, period=PERIOD_S):
    """The grant of each cycle in the window as (cells, output), output
    being "dig", "ana" or None when no cell conducts."""
    if not start < stop:
        raise MeasureError("empty pulse window")
    window(time, go_a, start, stop)
    cycles = round((stop - start) / period)
    moments = start + np.arange(cycles) * period + SAMPLE_OFFSET_S
    levels = [np.interp(moments, time, signal) > threshold
              for signal in (go_a, go_b, select_dig)]
    result = []
    for cell_a, cell_b, dig in zip(*levels):
        cells = int(cell_a) + int(cell_b)
        result.append((cells, ("dig" if dig else "ana") if cells else None))
    return result


def pulse_counts(cycle_grants):
    """Pulses, cell pulses, and for each output its pulses, its two-cell
    pulses (level 3) and the pulses that followed one to the same output."""
    counts = {"pulses": 0, "cell_pulses": 0}
    for output in ("dig", "ana"):
        counts.update({f"{output}_pulses": 0, f"{output}_two_cell": 0,
                       f"{output}_back_to_back": 0})
    previous = None
    for cells, output in cycle_grants:
        if output:
            counts["pulses"] += 1
            counts["cell_pulses"] += cells
            counts[f"{output}_pulses"] += 1
            if cells == 2:
                counts[f"{output}_two_cell"] += 1
            if output == previous:
                counts[f"{output}_back_to_back"] += 1
        previous = output
    if not cycle_grants:
        raise MeasureError("no cycle in the pulse window")
    counts["duty"] = counts["pulses"] / len(cycle_grants)
    return counts


# The arbiter registers the requests on the falling edge before the cycle
# that carries their grant, so each request is read just before that edge.
REQUEST_OFFSET_S = -5.5e-9


def requests(time, request_dig, request_ana, threshold, start, cycles, period=PERIOD_S):
    """The requests (dig, ana) on which the grant of each cycle was decided."""
    moments = start + np.arange(cycles) * period + REQUEST_OFFSET_S
    if cycles < 1 or moments[0] < time[0] or moments[-1] > time[-1]:
        raise MeasureError("request window lies outside the run")
    asked = [np.interp(moments, time, request) > threshold
             for request in (request_dig, request_ana)]
    return [(bool(dig), bool(ana)) for dig, ana in zip(*asked)]


def blocked_cycles(time, request_dig, request_ana, threshold, cycle_grants, start,
                   period=PERIOD_S):
    """For each output, the cycles whose grant was decided on a request from
    it and went elsewhere or nowhere."""
    asked = requests(time, request_dig, request_ana, threshold, start,
                     len(cycle_grants), period)
    blocked = {"dig_blocked": 0, "ana_blocked": 0}
    for (dig, ana), (_, served) in zip(asked, cycle_grants):
        if dig and served != "dig":
            blocked["dig_blocked"] += 1
        if ana and served != "ana":
            blocked["ana_blocked"] += 1
    return blocked


def pulse_summary(counts):
    """Printed pulse figures: duty, two-cell share and back-to-back count of
    each output."""
    summary = {"duty_pct": 100 * counts["duty"]}
    for output in ("dig", "ana"):
        pulses = counts[f"{output}_pulses"]
        share = counts[f"{output}_two_cell"] / pulses if pulses else 0.0
        summary[f"{output}_two_cell_pct"] = 100 * share
        summary[f"{output}_back_to_back"] = counts[f"{output}_back_to_back"]
    return summary


# ---------------------------------------------------------------- output switches
# A switch counts as conducting while its gate stands more than 0.5 V above
# the lower of its two terminals.
ON_VGS_V = 0.5


def time_above(time, values, level, start, stop):
    """Time between start and stop for which values exceed level, with each
    crossing interpolated between its two samples."""
    t, v = window(time, values, start, stop)
    over = v - level
    total = 0.0
    for t0, t1, a, b in zip(t[:-1], t[1:], over[:-1], over[1:]):
        if a > 0 and b > 0:
            total += t1 - t0
        elif a > 0 or b > 0:
            total += (t1 - t0) * max(a, b) / (abs(a) + abs(b))
    return total


def crossings(time, values, level, start, stop, direction=0):
    """Times between start and stop at which values cross level, rising
    (direction 1), falling (-1) or either way (0)."""
    t, v = window(time, values, start, stop)
    over = v > level
    found = []
    for index in np.nonzero(over[1:] != over[:-1])[0]:
        if direction and over[index + 1] != (direction > 0):
            continue
        t0, t1, a, b = t[index], t[index + 1], v[index], v[index + 1]
        found.append(t0 + (t1 - t0) * (level - a) / (b - a))
    return found


def select_change_figures(time, edges, selected_dig, switches, currents, level=ON_VGS_V):
    """Worst figures of the output switches over the cycles between edges.

    switches maps a name to (cell, kind, output, gate-source voltage), kind
    being "S2" or "S3" and output "dig" or "ana". currents maps each output
    to the current that the core puts into it. In each cycle the output not
    selected must keep off every switch that was off at the cycle's edge,
    and no charge may reach it once its own switches have turned off."""
    if len(edges) < 2 or len(selected_dig) != len(edges) - 1:
        raise MeasureError(f"{len(edges)} edges and {len(selected_dig)} selects do not make cycles")
    worst = {"unselected_on_ns": 0.0, "both_s2_on_ns": 0.0, "both_s3_on_ns": 0.0,
             "stray_charge_pc": 0.0, "select_changes": 0}
    pairs = {}
    for cell, kind, output, vgs in switches.values():
        pairs.setdefault((cell, kind), {})[output] = vgs
    if any(set(pair) != {"dig", "ana"} for pair in pairs.values()):
        raise MeasureError("a cell lacks one of its output switches")

    for index, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        unselected = "ana" if selected_dig[index] else "dig"
        if index and selected_dig[index] != selected_dig[index - 1]:
            worst["select_changes"] += 1
        released = start
        for cell, kind, output, vgs in switches.values():
            if output != unselected:
                continue
            if np.interp(start, time, vgs) > level:
                falls = crossings(time, vgs, level, start, stop, -1)
                if not falls:
                    raise MeasureError(f"a switch of cell {cell} stays on through the cycle at {start:.4g} s")
                released = max(released, falls[0])
                continue
            on = time_above(time, vgs, level, start, stop)
            worst["unselected_on_ns"] = max(worst["unselected_on_ns"], 1e9 * on)
        for (cell, kind), pair in pairs.items():
            both = np.minimum(pair["dig"], pair["ana"])
            key = "both_s2_on_ns" if kind == "S2" else "both_s3_on_ns"
            worst[key] = max(worst[key], 1e9 * time_above(time, both, level, start, stop))
        if stop > released:
            charge = mean(time, currents[unselected], released, stop) * (stop - released)
            worst["stray_charge_pc"] = max(worst["stray_charge_pc"], 1e12 * charge)
    return worst


def clear_margin(time, start, stop, old_bit, phase_inputs, level):
    """Time from the fall of the old output's conduction bit through level to
    the moment from which every phase-side input of that output's switch
    gate stands above level. Negative when the phase gets there first."""
    cleared = crossings(time, old_bit, level, start, stop, -1)
    if not cleared:
        raise MeasureError(f"the old conduction bit does not fall in the cycle at {start:.4g} s")
    ready = crossings(time, np.minimum.reduce(phase_inputs), level, start, stop, 1)
    if not ready:
        raise MeasureError(f"the phase does not reach the switch gate in the cycle at {start:.4g} s")
    return ready[-1] - cleared[0]


# ---------------------------------------------------------------- power
def ramp_capacitance(time, voltage, current, start, stop):
    """Capacitance of a capacitor on a voltage ramp, as the charge it took
    over the window divided by its rise (current into the capacitor)."""
    t, v = window(time, voltage, start, stop)
    rise = v[-1] - v[0]
    if rise <= 0:
        raise MeasureError("the capacitance probe did not rise")
    charge = mean(time, current, start, stop) * (t[-1] - t[0])
    return charge / rise


def stored_energy_change(time, voltage, capacitance, start, stop):
    """Change of 1/2 C V^2 between the window edges."""
    _, v = window(time, voltage, start, stop)
    return 0.5 * capacitance * (v[-1] ** 2 - v[0] ** 2)


def power_figures(time, vin, iin, vlogic, ilogic, outputs, stored, cell_pulses,
                  start, stop):
    """Efficiency and the switching energy of one cell's pulse.

    outputs holds (voltage, current) pairs read between the converter's pins
    and the output capacitors, so their energy includes what the capacitors
    stored. stored is the energy taken up by the flying capacitors over the
    window, which the input supplied but the window did not spend. An ideal
    2:1 cell draws half of the output charge from VIN, so the VIN energy
    above VIN times that half charge is what the pulses cost in gate drive
    and plate parasitics."""
    span = stop - start
    input_energy = mean(time, vin * iin, start, stop) * span
    logic_energy = mean(time, vlogic * ilogic, start, stop) * span
    output_energy = sum(mean(time, v * i, start, stop) for v, i in outputs) * span
    output_charge = sum(mean(time, i, start, stop) for _, i in outputs) * span
    spent = input_energy + logic_energy - stored
    if input_energy + logic_energy <= 0 or spent <= 0:
        raise MeasureError("no input energy in the window")
    ideal_energy = mean(time, vin, start, stop) * output_charge / 2
    figures = {
        "transistor_pct": 100 * output_energy / spent,
        "input_uw": 1e6 * input_energy / span,
        "logic_uw": 1e6 * logic_energy / span,
        "output_uw": 1e6 * output_energy / span,
        "flying_stored_pj": 1e12 * stored,
    }
    if cell_pulses > 0:
        figures["cell_energy_pj"] = 1e12 * (input_energy - stored - ideal_energy) / cell_pulses
        figures["cell_charge_pc"] = 1e12 * output_charge / cell_pulses
    return figures


# ---------------------------------------------------------------- arbiter power
# d_cosim draws no current, so the arbiter's power is read from make power,
# which maps the RTL to the kit's cells and takes report_power at the
# Liberty corner of each process. The kit has no skewed cell library, so
# the crossed processes take the typical one.
ARBITER_POWER = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                             "build", "power", "power.txt")
LIBERTY_CORNERS = {"ss": "slow", "tt": "typical", "ff": "fast", "sf": "typical", "fs": "typical"}


def arbiter_power(process, idle=False, path=ARBITER_POWER):
    """The arbiter's power in watts at the Liberty corner of a process."""
    if process not in LIBERTY_CORNERS:
        raise MeasureError(f"no Liberty corner for process {process!r}")
    name = f"arbiter_uw_{LIBERTY_CORNERS[process]}" + ("_idle" if idle else "")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    values = [line.split("=", 1)[1] for line in lines
              if "=" in line and line.split("=", 1)[0].strip() == name]
    if len(values) != 1:
        raise MeasureError(f"{path}: {len(values)} lines name {name}, 1 expected")
    try:
        microwatts = float(values[0])
    except ValueError as error:
        raise MeasureError(f"{path}: {name}: {error}") from error
    if not math.isfinite(microwatts) or microwatts <= 0:
        raise MeasureError(f"{path}: {name} is not a positive power")
    return 1e-6 * microwatts


def process_of_run():
    process = os.environ.get("SIGNOFF_PROCESS")
    if not process:
        raise MeasureError("SIGNOFF_PROCESS is not set, so the arbiter's corner is unknown")
    return process


# ---------------------------------------------------------------- model records
CURVE_FIELDS = 8


def read_curves(path):
    """Rows of one corner's curve record from benches/model_records.sv:
    corner, total load in mA, efficiency in %, VDIG and VANA means, VDIG low
    and high, in rising load."""
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0] != "curve":
                continue
            if len(fields) != CURVE_FIELDS:
                raise MeasureError(f"{path}: {line.strip()}: {CURVE_FIELDS} fields expected")
            try:
                values = [float(field) for field in fields[2:]]
            except ValueError:
                raise MeasureError(f"{path}: {line.strip()}: not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}: {line.strip()}: not finite")
            if rows and fields[1] != rows[0][0]:
                raise MeasureError(f"{path}: corners {rows[0][0]} and {fields[1]} in one record")
            if rows and values[0] <= rows[-1][1]:
                raise MeasureError(f"{path}: load {values[0]} mA does not rise")
            rows.append((fields[1], *values))
    if not rows:
        raise MeasureError(f"{path}: no curve rows")
    return rows


# ---------------------------------------------------------------- benches
# Every steady-state bench opens its window 0.15 us after its settled start,
# once the gears have settled, on a rising clock edge.
SETTLE_S = 0.15e-6


def load_currents(waves):
    """Output voltages and the currents that the converter delivers."""
    return [(column(waves, "v(vdig)"), column(waves, "i(vmeterdig)")),
            (column(waves, "v(vana)"), column(waves, "i(vmeterana)"))]


def logic_threshold(waves):
    return 0.5 * float(column(waves, "v(vdd12)").max())


def bench_grants(waves, start, stop):
    return grants(column(waves, "time"), column(waves, "v(xdut.ga)"),
                  column(waves, "v(xdut.gb)"), column(waves, "v(xdut.sel)"),
                  logic_threshold(waves), start, stop)


def pulse_figures(waves, start, stop):
    return pulse_counts(bench_grants(waves, start, stop))


def bench_function(waves):
    time = column(waves, "time")
    start, stop = SETTLE_S, SETTLE_S + 1e-6
    vdig, vana = column(waves, "v(vdig)"), column(waves, "v(vana)")
    means = [mean(time, vdig, start, stop), mean(time, vana, start, stop)]
    figures = {
        "vdig_mean_v": means[0],
        "vana_mean_v": means[1],
        "vdig_ripple_mv": 1e3 * peak_to_peak(time, vdig, start, stop),
        "vana_ripple_mv": 1e3 * peak_to_peak(time, vana, start, stop),
        "vdig_peak_v": window(time, vdig, start, stop)[1].max(),
        "worst_error_mv": 1e3 * worst_error(means),
    }
    figures.update(pulse_summary(pulse_figures(waves, start, stop)))
    return figures


def bench_mean(waves):
    time = column(waves, "time")
    start, stop = SETTLE_S, SETTLE_S + 2e-6
    cycle_grants = bench_grants(waves, start, stop)
    figures = {
        "vana_mean_v": mean(time, column(waves, "v(vana)"), start, stop),
        "vdig_mean_v": mean(time, column(waves, "v(vdig)"), start, stop),
    }
    figures.update(pulse_summary(pulse_counts(cycle_grants)))
    figures.update(blocked_cycles(time, column(waves, "v(xdut.reqdi)"),
                                  column(waves, "v(xdut.reqai)"), logic_threshold(waves),
                                  cycle_grants, start))
    return figures


# The VDIG load steps at 0.65 us, after a 0.5 us pre-step window. The
# post-step ripple is taken once the step has been answered, 0.2 us later.
STEP_S = 0.65e-6
STEP_RUN_S = 0.7e-6


def bench_step(waves):
    time = column(waves, "time")
    vana, vdig = column(waves, "v(vana)"), column(waves, "v(vdig)")
    stop = STEP_S + STEP_RUN_S
    ripple = max(peak_to_peak(time, vana, SETTLE_S, STEP_S),
                 peak_to_peak(time, vana, STEP_S + 0.2e-6, stop))
    _, dig_after = window(time, vdig, STEP_S, stop)
    figures = {
        "vana_excursion_mv": 1e3 * excursion(time, vana, SETTLE_S, STEP_S, stop),
        "vana_ripple_mv": 1e3 * ripple,
        "vdig_low_v": dig_after.min(),
        "vdig_peak_v": window(time, vdig, SETTLE_S, stop)[1].max(),
    }
    figures.update(pulse_summary(pulse_figures(waves, STEP_S, stop)))
    return figures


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


# The flying capacitor of each cell is this many probe-sized units.
FLYING_UNITS = 15
CELLS = ("a", "b")


def flying_stored_energy(waves, start, stop):
    """Energy taken up by both flying capacitors over the window, with the
    unit capacitance read from the probe at the same corner."""
    time = column(waves, "time")
    unit = ramp_capacitance(time, column(waves, "v(probe)"),
                            -column(waves, "i(vprobe)"), start, stop)
    stored = 0.0
    for cell in CELLS:
        plates = (column(waves, f"v(xdut.xcore.top{cell})")
                  - column(waves, f"v(xdut.xcore.bot{cell})"))
        stored += stored_energy_change(time, plates, FLYING_UNITS * unit, start, stop)
    return stored


def with_arbiter(figures, arbiter_w):
    """Efficiency with the arbiter's power added to what the window spent."""
    spent_uw = figures["output_uw"] * 100 / figures["transistor_pct"]
    return 100 * figures["output_uw"] / (spent_uw + 1e6 * arbiter_w)


def bench_efficiency(waves, arbiter_w=None):
    time = column(waves, "time")
    start, stop = SETTLE_S, SETTLE_S + 1e-6
    iin, ilogic = supply_currents(waves)
    counts = pulse_figures(waves, start, stop)
    figures = power_figures(time, column(waves, "v(vinsource)"), iin,
                            column(waves, "v(vlogicsource)"), ilogic,
                            load_currents(waves), flying_stored_energy(waves, start, stop),
                            counts["cell_pulses"], start, stop)
    if arbiter_w is None:
        arbiter_w = arbiter_power(process_of_run())
    figures["arbiter_uw"] = 1e6 * arbiter_w
    figures["logic_included_pct"] = with_arbiter(figures, arbiter_w)
    figures.update(pulse_summary(counts))
    return figures


def bench_idle(waves, arbiter_w=None):
    time = column(waves, "time")
    start, stop = SETTLE_S, SETTLE_S + 0.5e-6
    iin, ilogic = supply_currents(waves)
    if arbiter_w is None:
        arbiter_w = arbiter_power(process_of_run(), idle=True)
    supply = mean(time, iin + ilogic, start, stop)
    arbiter = arbiter_w / mean(time, column(waves, "v(vdd12)"), start, stop)
    return {
        "supply_ua": 1e6 * supply,
        "vin_ua": 1e6 * mean(time, iin, start, stop),
        "logic_ua": 1e6 * mean(time, ilogic, start, stop),
        "arbiter_ua": 1e6 * arbiter,
        "logic_included_ua": 1e6 * (supply + arbiter),
        "pulses": pulse_figures(waves, start, stop)["pulses"],
    }


# Start-up sequence: VIN ramps from 0.05 to 0.15 us, VDD12 from 0.25 to
# 0.3 us, EN rises at 0.4 us, and the run ends 1.6 us after EN. A run whose
# outputs end outside the band gives no settling time, and one that ends
# less than 0.5 us after settling shows too little of the settled state, so
# either fails its rows.
HOLD_WINDOW_S  = (0.20e-6, 0.25e-6)
LOGIC_WINDOW_S = (0.33e-6, 0.39e-6)
ENABLE_S       = 0.4e-6
SETTLED_VIEW_S = 0.5e-6


def bench_startup(waves):
    time = column(waves, "time")
    iin = -column(waves, "i(vinput)")
    vdig, vana = column(waves, "v(vdig)"), column(waves, "v(vana)")
    settle = settle_time(time, [vdig, vana], ENABLE_S)
    if settle is None:
        raise MeasureError("an output ends the run outside 5% of 1.0 V")
    settled = ENABLE_S + settle
    if time[-1] - settled < SETTLED_VIEW_S:
        raise MeasureError(f"the run ends {1e6 * (time[-1] - settled):.3f} us after settling, "
                           f"less than {1e6 * SETTLED_VIEW_S:.1f} us")
    _, dig_early = window(time, vdig, 0.0, ENABLE_S)
    _, ana_early = window(time, vana, 0.0, ENABLE_S)
    _, dig_late = window(time, vdig, ENABLE_S, time[-1])
    _, dig_settled = window(time, vdig, settled, time[-1])
    return {
        "settle_us": 1e6 * settle,
        "vin_hold_ua": 1e6 * mean(time, iin, *HOLD_WINDOW_S),
        "vin_before_en_ua": 1e6 * mean(time, iin, *LOGIC_WINDOW_S),
        "vout_before_en_v": max(dig_early.max(), ana_early.max()),
        "vdig_start_peak_v": dig_late.max(),
        "vdig_peak_v": dig_settled.max(),
    }


# Supply loss: settled converter, VDD12 falls from 0.15 to 0.2 us while VIN
# stays, and the run ends at 0.6 us. The VIN current is printed as a
# magnitude, because a stage that returns charge to VIN is as wrong as one
# that draws it.
def bench_hold(waves):
    time = column(waves, "time")
    iin = -column(waves, "i(vinput)")
    vdig, vana = column(waves, "v(vdig)"), column(waves, "v(vana)")
    _, dig = window(time, vdig, 0.2e-6, 0.6e-6)
    _, ana = window(time, vana, 0.2e-6, 0.6e-6)
    return {
        "vin_hold_ua": 1e6 * abs(mean(time, iin, 0.5e-6, 0.6e-6)),
        "vout_max_v": max(dig.max(), ana.max()),
    }


# Select changes: cell A changes phase at every edge, so its phase input
# marks the cycles. The cells settle in three cycles, the window opens at
# the fourth edge, and SEL and the phases are read 1 ns before each next
# edge. A cell that turns to its series side must keep the old output's S2
# off, and one that turns to its parallel side that output's S3.
SELECT_START_S = 35e-9
SELECT_READ_S = 1e-9
SWITCH_PLATES = {"S2": "bot", "S3": "top"}
OUTPUT_LETTERS = {"dig": "d", "ana": "a"}


def core_node(waves, *path):
    """A node inside the core, named hierarchically in the schematic and
    flattened with underscores in the extracted netlist."""
    for joiner in (".", "_"):
        name = f"v(xcore.{joiner.join(path)})"
        if name in waves:
            return waves[name]
    raise MeasureError(f"no vector for the core node {'.'.join(path)}")


def bench_select_change(waves):
    time = column(waves, "time")
    threshold = logic_threshold(waves)
    edges = crossings(time, column(waves, "v(pa)"), threshold, SELECT_START_S, time[-1])
    if len(edges) < 2:
        raise MeasureError("the phase input of cell A does not toggle in the window")
    reads = np.array(edges[1:]) - SELECT_READ_S
    selected = np.interp(reads, time, column(waves, "v(sel)")) > threshold
    pins = {"dig": column(waves, "v(digpin)"), "ana": column(waves, "v(anapin)")}

    switches = {}
    for cell in "ab":
        for kind, plate in SWITCH_PLATES.items():
            plate_v = column(waves, f"v(xcore.{plate}{cell})")
            for output, letter in OUTPUT_LETTERS.items():
                gate = column(waves, f"v(xcore.g{kind[1]}{letter}{cell})")
                vgs = gate - np.minimum(plate_v, pins[output])
                switches[f"{kind}{letter}{cell}"] = (cell, kind, output, vgs)
    currents = {"dig": column(waves, "i(vmdig)"), "ana": column(waves, "i(vmana)")}
    figures = select_change_figures(time, edges, list(selected), switches, currents)

    level = 0.5 * column(waves, "v(vin)")
    margins = []
    for index in range(1, len(edges) - 1):
        if selected[index] == selected[index - 1]:
            continue
        old = OUTPUT_LETTERS["dig" if selected[index - 1] else "ana"]
        start, stop = edges[index], edges[index + 1]
        for cell in "ab":
            phase = core_node(waves, "xdrive", f"p{cell}h")
            if np.interp(reads[index], time, phase) > np.interp(reads[index], time, level):
                inputs = [phase, core_node(waves, "xdrive", f"xcel{cell}", "offparallel")]
            else:
                inputs = [core_node(waves, "xdrive", f"p{cell}hb"),
                          core_node(waves, "xdrive", f"xcel{cell}", "offseries"),
                          column(waves, f"v(xcore.g1{cell})")]
            old_bit = core_node(waves, "xdrive", f"c{old}{cell}h")
            margins.append(clear_margin(time, start, stop, old_bit, inputs,
                                        float(np.interp(start, time, level))))
    if not margins:
        raise MeasureError("no select change in the window")
    figures["clear_margin_ns"] = 1e9 * min(margins)
    return figures


BENCHES = {
    "function": bench_function,
    "mean": bench_mean,
    "step": bench_step,
    "supply": bench_supply,
    "efficiency": bench_efficiency,
    "idle": bench_idle,
    "startup": bench_startup,
    "hold": bench_hold,
    "select_change": bench_select_change,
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
