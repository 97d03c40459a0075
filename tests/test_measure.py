# ============================================================================
# test_measure.py   Known answers for the testbench measurements
# ============================================================================

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
STEP = 20e-12


def timeline(stop, step=STEP):
    return np.arange(0, stop + step / 2, step)


# ---------------------------------------------------------------- waveform file
def test_reads_named_columns():
    waves = measure.read_waveforms(os.path.join(CASES, "waveform_good.dat"))
    assert list(waves) == ["time", "v(vdig)", "v(vana)"]
    assert waves["v(vana)"][2] == pytest.approx(0.98)


@pytest.mark.parametrize("name", ["waveform_garbled.dat", "waveform_short_row.dat",
                                  "waveform_time_back.dat", "waveform_empty.dat",
                                  "waveform_missing.dat"])
def test_bad_waveform_fails(name):
    with pytest.raises(MeasureError):
        measure.read_waveforms(os.path.join(CASES, name))


def test_missing_vector_fails():
    waves = measure.read_waveforms(os.path.join(CASES, "waveform_good.dat"))
    with pytest.raises(MeasureError):
        measure.column(waves, "v(vin)")


def test_main_fails_without_its_file(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["measure.py", "function"]) == 1
    assert measure.main(["measure.py", "nothing"]) == 2


# ---------------------------------------------------------------- windows
def test_window_outside_run_fails():
    time = timeline(1e-6)
    with pytest.raises(MeasureError):
        measure.mean(time, np.ones_like(time), 0.5e-6, 1.5e-6)


def test_mean_and_ripple_of_a_sine():
    time = timeline(2e-6)
    values = 1.0 + 0.02 * np.sin(2 * math.pi * 10e6 * time)
    assert measure.mean(time, values, 0.0, 2e-6) == pytest.approx(1.0, abs=1e-5)
    assert measure.peak_to_peak(time, values, 0.0, 2e-6) == pytest.approx(0.04, rel=1e-3)


def test_mean_of_a_ramp_is_its_midpoint():
    time = timeline(1e-6)
    values = 0.9 + 0.2 * time / 1e-6
    assert measure.mean(time, values, 0.25e-6, 0.75e-6) == pytest.approx(1.0, abs=1e-9)


# ---------------------------------------------------------------- regulation
@pytest.mark.parametrize("means", [[0.98, 1.01], [1.01, 0.98]])
def test_worst_error_takes_the_larger(means):
    assert measure.worst_error(means) == pytest.approx(0.02)


def test_worst_error_needs_a_mean():
    with pytest.raises(MeasureError):
        measure.worst_error([])


def ripple_then(after):
    time = timeline(2e-6)
    values = 1.0 + 0.01 * np.sin(2 * math.pi * 20e6 * time)
    late = time > 1e-6
    values[late] = after(time[late], values[late])
    return time, values


def test_excursion_below_the_band():
    time, values = ripple_then(lambda t, v: v - 0.03 * ((t > 1.2e-6) & (t < 1.3e-6)))
    assert measure.excursion(time, values, 0.0, 1e-6, 2e-6) == pytest.approx(0.03, rel=1e-3)


def test_excursion_above_the_band():
    time, values = ripple_then(lambda t, v: v + 0.012 * ((t > 1.2e-6) & (t < 1.3e-6)))
    assert measure.excursion(time, values, 0.0, 1e-6, 2e-6) == pytest.approx(0.012, rel=1e-3)


def test_excursion_inside_the_band_is_zero():
    time, values = ripple_then(lambda t, v: 0.5 * (v - 1.0) + 1.0)
    assert measure.excursion(time, values, 0.0, 1e-6, 2e-6) == 0.0


def test_tone_amplitude_ignores_the_ripple():
    time = timeline(2.3e-6)
    values = (1.0 + 0.005 * np.sin(2 * math.pi * 1e6 * time + 0.4)
              + 0.02 * np.sin(2 * math.pi * 33e6 * time))
    amplitude = measure.tone_amplitude(time, values, 1e6, 0.3e-6, 2.3e-6)
    assert amplitude == pytest.approx(0.005, rel=0.02)


def test_tone_amplitude_needs_whole_periods():
    time = timeline(2.3e-6)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(time, np.ones_like(time), 1e6, 0.3e-6, 1.8e-6)


def approach(time, start, tau, final=1.0):
    values = final * (1 - np.exp(-(time - start) / tau))
    values[time < start] = 0.0
    return values


def test_settle_time_of_an_exponential():
    time = timeline(4e-6)
    values = approach(time, 1e-6, 0.2e-6)
    expected = 0.2e-6 * math.log(20)
    assert measure.settle_time(time, [values], 1e-6) == pytest.approx(expected, abs=2 * STEP)


@pytest.mark.parametrize("order", [1, -1])
def test_settle_time_takes_the_slower_signal(order):
    time = timeline(4e-6)
    signals = [approach(time, 1e-6, 0.1e-6), approach(time, 1e-6, 0.3e-6)][::order]
    expected = 0.3e-6 * math.log(20)
    assert measure.settle_time(time, signals, 1e-6) == pytest.approx(expected, abs=2 * STEP)


def test_settle_time_of_a_signal_that_ends_high():
    time = timeline(4e-6)
    assert measure.settle_time(time, [approach(time, 1e-6, 0.1e-6, final=1.06)], 1e-6) is None


# ---------------------------------------------------------------- pulses
def logic_waves(cycle_grants, period=10e-9, high=1.2):
    """Conduction and select bits from one grant a cycle: "d1", "d2", "a1",
    "a2" (output and cells) or "" for none. One-cell pulses alternate the
    cells. The bits change 5.5 ns after each rising edge, as the arbiter's
    do after the falling edge, so the grant of cycle k stands across the
    start of cycle k + 1: each grant is written one cycle early."""
    time = timeline((len(cycle_grants) + 1) * period)
    go_a = np.zeros_like(time)
    go_b = np.zeros_like(time)
    select = np.zeros_like(time)
    turn = 0
    for cycle, grant in enumerate(cycle_grants):
        edge = (cycle - 1) * period + 5.5e-9
        span = (time >= edge) & (time < edge + period)
        if not grant:
            continue
        if grant[1] == "2":
            go_a[span] = go_b[span] = high
        else:
            (go_a if turn == 0 else go_b)[span] = high
            turn = 1 - turn
        if grant[0] == "d":
            select[span] = high
    return time, go_a, go_b, select


def test_grants_read_each_cycle():
    cycle_grants = ["a1", "", "d2", "d1", "a2"]
    time, go_a, go_b, select = logic_waves(cycle_grants)
    assert measure.grants(time, go_a, go_b, select, 0.6, 0.0, 50e-9) == [
        (1, "ana"), (0, None), (2, "dig"), (1, "dig"), (2, "ana")]


def test_pulse_counts_of_a_known_sequence():
    cycle_grants = ["a1", "", "d1", "d2", "a1", "", "", "a2", "a2", "a1", "d1"]
    time, go_a, go_b, select = logic_waves(cycle_grants)
    counts = measure.pulse_counts(measure.grants(time, go_a, go_b, select,
                                                 0.6, 0.0, 110e-9))
    assert counts["pulses"] == 8
    assert counts["cell_pulses"] == 11
    assert counts["dig_pulses"] == 3
    assert counts["ana_pulses"] == 5
    assert counts["dig_two_cell"] == 1
    assert counts["ana_two_cell"] == 2
    assert counts["dig_back_to_back"] == 1
    assert counts["ana_back_to_back"] == 2
    assert counts["duty"] == pytest.approx(8 / 11)


@pytest.mark.parametrize("first, second", [("d", "a"), ("a", "d")])
def test_pulse_summary_keeps_the_outputs_apart(first, second):
    cycle_grants = [first + "2", "", first + "2", "", second + "1", "", second + "1", ""]
    time, go_a, go_b, select = logic_waves(cycle_grants)
    summary = measure.pulse_summary(measure.pulse_counts(
        measure.grants(time, go_a, go_b, select, 0.6, 0.0, 80e-9)))
    named = {"d": "dig", "a": "ana"}
    assert summary["duty_pct"] == pytest.approx(50.0)
    assert summary[f"{named[first]}_two_cell_pct"] == pytest.approx(100.0)
    assert summary[f"{named[second]}_two_cell_pct"] == pytest.approx(0.0)


def request_waves(cycle_requests, start, period=10e-9, high=1.2):
    """Request levels of each cycle ("d", "a", "da" or ""), held by the
    comparators' latches from 1.5 ns after the rising edge before the
    falling edge that registers them."""
    time = timeline(start + (len(cycle_requests) + 1) * period)
    levels = {"d": np.zeros_like(time), "a": np.zeros_like(time)}
    for cycle, wanted in enumerate(cycle_requests):
        edge = start + (cycle - 1) * period + 1.5e-9
        span = (time >= edge) & (time < edge + period)
        for output in wanted:
            levels[output][span] = high
    return time, levels["d"], levels["a"]


def test_requests_are_read_before_the_falling_edge():
    time, request_dig, request_ana = request_waves(["d", "da", "", "a"], 20e-9)
    assert measure.requests(time, request_dig, request_ana, 0.6, 20e-9, 4) == [
        (True, False), (True, True), (False, False), (False, True)]


@pytest.mark.parametrize("first, second", [("d", "a"), ("a", "d")])
def test_blocked_cycles_count_each_output(first, second):
    named = {"d": "dig", "a": "ana"}
    requests = [first, first + second, second, "", first, first + second]
    cycle_grants = [(1, named[first]), (1, named[second]), (0, None), (0, None),
                    (2, named[second]), (1, named[second])]
    time, request_dig, request_ana = request_waves(requests, 20e-9)
    blocked = measure.blocked_cycles(time, request_dig, request_ana, 0.6,
                                     cycle_grants, 20e-9)
    assert blocked[f"{named[first]}_blocked"] == 3
    assert blocked[f"{named[second]}_blocked"] == 1


def test_blocked_cycles_need_their_requests():
    time, request_dig, request_ana = request_waves(["d", "d"], 0.0)
    with pytest.raises(MeasureError):
        measure.blocked_cycles(time, request_dig, request_ana, 0.6,
                               [(1, "dig"), (1, "dig")], 0.0)
    with pytest.raises(MeasureError):
        measure.blocked_cycles(time, request_dig, request_ana, 0.6, [], 20e-9)


def test_grants_need_a_window():
    time, go_a, go_b, select = logic_waves(["a1"])
    with pytest.raises(MeasureError):
        measure.grants(time, go_a, go_b, select, 0.6, 10e-9, 10e-9)
    with pytest.raises(MeasureError):
        measure.grants(time, go_a, go_b, select, 0.6, 0.0, 1e-6)


# ---------------------------------------------------------------- power
def test_ramp_capacitance_of_a_known_capacitor():
    time = timeline(1e-6)
    voltage = 0.8 + 0.8 * time / 1e-6
    current = 7e-12 * 0.8 / 1e-6 * np.ones_like(time)
    assert measure.ramp_capacitance(time, voltage, current, 0.1e-6, 0.9e-6) == \
        pytest.approx(7e-12, rel=1e-6)


def test_ramp_capacitance_needs_a_rise():
    time = timeline(1e-6)
    with pytest.raises(MeasureError):
        measure.ramp_capacitance(time, np.ones_like(time), np.ones_like(time), 0.0, 1e-6)


@pytest.mark.parametrize("low, high, sign", [(1.0, 1.2, 1), (1.2, 1.0, -1)])
def test_stored_energy_change_has_its_sign(low, high, sign):
    time = timeline(1e-6)
    voltage = low + (high - low) * time / 1e-6
    change = measure.stored_energy_change(time, voltage, 70e-12, 0.0, 1e-6)
    assert change == pytest.approx(sign * 0.5 * 70e-12 * (1.44 - 1.0), rel=1e-9)


def ideal_converter(stored):
    """A converter whose flying capacitors take up `stored` joules over the
    window: 1.5 mA out at 1.0 V, half the charge from 2.4 V, 10 pJ a cell
    pulse for 50 cell pulses, and 12 uW of logic."""
    time = timeline(1e-6)
    ones = np.ones_like(time)
    iout = 1.5e-3 * ones
    overhead = (10e-12 * 50 + stored) / 1e-6
    iin = iout / 2 + overhead / 2.4
    return time, ones, iin, iout


@pytest.mark.parametrize("stored", [0.0, 60e-12, -60e-12])
def test_power_figures_of_an_ideal_converter(stored):
    time, ones, iin, iout = ideal_converter(stored)
    figures = measure.power_figures(time, 2.4 * ones, iin, 1.2 * ones, 10e-6 * ones,
                                    [(1.0 * ones, iout)], stored, 50, 0.0, 1e-6)
    expected = 100 * 1.5e-3 / (2.4 * 0.75e-3 + 10e-12 * 50 / 1e-6 + 12e-6)
    assert figures["transistor_pct"] == pytest.approx(expected, rel=1e-6)
    assert figures["cell_energy_pj"] == pytest.approx(10.0, rel=1e-6)
    assert figures["cell_charge_pc"] == pytest.approx(30.0, rel=1e-6)
    assert figures["logic_uw"] == pytest.approx(12.0, rel=1e-6)
    assert figures["flying_stored_pj"] == pytest.approx(1e12 * stored, abs=1e-6)


def test_power_figures_need_input_energy():
    time = timeline(1e-6)
    zeros = np.zeros_like(time)
    with pytest.raises(MeasureError):
        measure.power_figures(time, zeros, zeros, zeros, zeros, [(zeros, zeros)],
                              0.0, 1, 0.0, 1e-6)


# ---------------------------------------------------------------- benches
def bench_waves(stop, dig, ana, cycle_grants=()):
    time = timeline(stop)
    waves = {"time": time, "v(vdig)": dig(time), "v(vana)": ana(time),
             "v(vdd12)": 1.2 * np.ones_like(time)}
    cycles = round(stop / 10e-9)
    logic_time, go_a, go_b, select = logic_waves(
        (list(cycle_grants) + [""] * cycles)[:cycles])
    for name, signal in (("ga", go_a), ("gb", go_b), ("sel", select)):
        waves[f"v(xdut.{name})"] = np.interp(time, logic_time, signal)
    return waves


def flat(level, ripple=0.0):
    return lambda t: level + ripple * np.sin(2 * math.pi * 50e6 * t)


@pytest.mark.parametrize("dig, ana", [(1.012, 0.985), (0.985, 1.012)])
def test_function_bench_reports_the_worse_rail(dig, ana):
    figures = measure.bench_function(bench_waves(2.4e-6, flat(dig, 0.01), flat(ana, 0.005)))
    assert figures["worst_error_mv"] == pytest.approx(15.0, abs=0.05)
    assert figures["vdig_ripple_mv"] == pytest.approx(20.0, rel=1e-3)
    assert figures["vana_ripple_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["vdig_peak_v"] == pytest.approx(dig + 0.01, abs=1e-4)


def test_step_bench_reads_vdig_before_and_after_the_step():
    def dig(t):
        values = np.full_like(t, 1.0)
        values[(t > 0.3e-6) & (t < 0.31e-6)] = 1.041
        values[(t > 0.7e-6) & (t < 0.75e-6)] = 0.962
        return values

    def ana(t):
        values = np.full_like(t, 1.0)
        values[(t > 0.9e-6) & (t < 0.95e-6)] = 0.993
        return values

    figures = measure.bench_step(bench_waves(1.35e-6, dig, ana))
    assert figures["vdig_peak_v"] == pytest.approx(1.041)
    assert figures["vdig_low_v"] == pytest.approx(0.962)
    assert figures["vana_excursion_mv"] == pytest.approx(7.0, abs=1e-6)


def test_function_bench_reads_the_pulses():
    cycle_grants = ["a1", "d2", "", "d1"] * 30
    figures = measure.bench_function(bench_waves(1.2e-6, flat(1.0), flat(1.0), cycle_grants))
    assert figures["duty_pct"] == pytest.approx(75.0)
    assert figures["dig_two_cell_pct"] == pytest.approx(50.0)
    assert figures["ana_two_cell_pct"] == pytest.approx(0.0)
    assert figures["dig_back_to_back"] == 0


def test_efficiency_bench_counts_the_flying_capacitors():
    start, stop = measure.SETTLE_S, measure.SETTLE_S + 1e-6
    time = timeline(1.2e-6)
    ones = np.ones_like(time)
    ramp = np.clip((time - start) / (stop - start), 0.0, 1.0)
    stored = 0.5 * 105e-12 * (1.2 ** 2 - 1.1 ** 2)
    cycle_grants = ["a1", "d1"] * 60
    waves = bench_waves(1.2e-6, flat(1.0), flat(1.0), cycle_grants)
    pulses = 100
    overhead = 10e-12 * pulses + stored
    waves.update({
        "v(vinsource)": 2.4 * ones, "i(vinput)": -(0.75e-3 + overhead / 1e-6 / 2.4) * ones,
        "v(vlogicsource)": 1.2 * ones, "i(vlogic)": -10e-6 * ones,
        "i(vmeterdig)": 1.0e-3 * ones, "i(vmeterana)": 0.5e-3 * ones,
        "v(probe)": 0.8 + 0.8 * time / 1.2e-6, "i(vprobe)": -7e-12 * 0.8 / 1.2e-6 * ones,
        "v(xdut.xcore.topa)": 1.1 + 0.1 * ramp, "v(xdut.xcore.bota)": 0 * ones,
        "v(xdut.xcore.topb)": 2.4 * ones, "v(xdut.xcore.botb)": 1.2 * ones,
    })
    figures = measure.bench_efficiency(waves, arbiter_w=100e-6)
    spent = 2.4 * 0.75e-3 + 10e-12 * pulses / 1e-6 + 12e-6
    assert figures["flying_stored_pj"] == pytest.approx(1e12 * stored, rel=1e-3)
    assert figures["transistor_pct"] == pytest.approx(100 * 1.5e-3 / spent, rel=1e-4)
    assert figures["cell_energy_pj"] == pytest.approx(10.0, rel=1e-3)
    assert figures["logic_included_pct"] == pytest.approx(100 * 1.5e-3 / (spent + 100e-6),
                                                          rel=1e-4)


def test_flying_units_match_the_power_stage():
    with open(os.path.join(ROOT, "spice", "power_stage.spice")) as netlist:
        units = [line.split() for line in netlist if line.startswith("XC")]
    for cell in ("A", "B"):
        nets = [f"TOP{cell}", f"BOT{cell}"]
        count = sum(1 for unit in units if unit[1:3] == nets and unit[3] == "cap_cmim")
        assert count == measure.FLYING_UNITS


def test_efficiency_bench_needs_the_probe():
    waves = bench_waves(1.2e-6, flat(1.0), flat(1.0))
    with pytest.raises(MeasureError):
        measure.bench_efficiency(waves, arbiter_w=100e-6)


# ---------------------------------------------------------------- arbiter power
def power_file(tmp_path, text):
    path = tmp_path / "power.txt"
    path.write_text(text)
    return str(path)


POWER_TEXT = """arbiter_cells = 148
activity_source = gate-level VCD of 1000 cycles
arbiter_uw_slow = 80.5
arbiter_uw_typical = 98.2
arbiter_uw_fast = 120.0
arbiter_uw_slow_idle = 61.0
arbiter_uw_typical_idle = 74.4
arbiter_uw_fast_idle = 90.1
"""


@pytest.mark.parametrize("process, idle, watts", [
    ("ss", False, 80.5e-6), ("ff", False, 120.0e-6), ("tt", True, 74.4e-6),
    ("tt", False, 98.2e-6), ("ff", True, 90.1e-6)])
def test_arbiter_power_of_each_process(tmp_path, process, idle, watts):
    path = power_file(tmp_path, POWER_TEXT)
    assert measure.arbiter_power(process, idle, path) == pytest.approx(watts)


@pytest.mark.parametrize("text", ["", "arbiter_uw_typical = lots\n",
                                  "arbiter_uw_typical = 98.2\narbiter_uw_typical = 99.0\n",
                                  "arbiter_uw_typical = -3\n"])
def test_arbiter_power_fails_on_a_bad_file(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.arbiter_power("tt", False, power_file(tmp_path, text))


def test_arbiter_power_fails_without_its_file_or_corner(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        measure.arbiter_power("tt", False, str(tmp_path / "power.txt"))
    with pytest.raises(MeasureError):
        measure.arbiter_power("nokit", False, power_file(tmp_path, POWER_TEXT))
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    with pytest.raises(MeasureError):
        measure.process_of_run()


def test_idle_bench_adds_the_arbiter_current():
    time = timeline(0.7e-6)
    waves = bench_waves(0.7e-6, flat(1.0), flat(1.0))
    waves.update({"i(vinput)": np.full_like(time, -2e-6),
                  "i(vlogic)": np.full_like(time, -30e-6)})
    figures = measure.bench_idle(waves, arbiter_w=60e-6)
    assert figures["supply_ua"] == pytest.approx(32.0, rel=1e-4)
    assert figures["arbiter_ua"] == pytest.approx(50.0, rel=1e-4)
    assert figures["logic_included_ua"] == pytest.approx(82.0, rel=1e-4)


# The deck's run ends 1.6 us after enable.
STARTUP_RUN_S = 1.6e-6


def test_startup_bench_of_a_known_ramp():
    def rail(t):
        values = approach(t, measure.ENABLE_S, 0.25e-6)
        values[t < measure.ENABLE_S] = 0.02
        return values

    time = timeline(measure.ENABLE_S + STARTUP_RUN_S)
    waves = {"time": time, "v(vdig)": rail(time), "v(vana)": rail(time),
             "i(vinput)": np.where(time < 0.3e-6, -3e-6, -8e-6)}
    figures = measure.bench_startup(waves)
    assert figures["settle_us"] == pytest.approx(0.25 * math.log(20), abs=0.001)
    assert figures["vin_hold_ua"] == pytest.approx(3.0, rel=1e-3)
    assert figures["vin_before_en_ua"] == pytest.approx(8.0, rel=1e-3)
    assert figures["vout_before_en_v"] == pytest.approx(0.02)


def startup_waves(dig):
    time = timeline(measure.ENABLE_S + STARTUP_RUN_S)
    return {"time": time, "v(vdig)": dig(time - measure.ENABLE_S),
            "v(vana)": np.where(time < measure.ENABLE_S, 0.0, 1.0),
            "i(vinput)": np.full_like(time, -3e-6)}


def test_startup_bench_takes_the_vdig_peak_after_settling():
    def dig(t):
        values = np.where(t < 0, 0.0, 1.0)
        values[(t >= 0) & (t < 0.1e-6)] = 1.08
        values[(t > 1.0e-6) & (t < 1.05e-6)] = 1.03
        return values

    figures = measure.bench_startup(startup_waves(dig))
    assert figures["settle_us"] == pytest.approx(0.1, abs=0.001)
    assert figures["vdig_start_peak_v"] == pytest.approx(1.08)
    assert figures["vdig_peak_v"] == pytest.approx(1.03)


def test_startup_bench_fails_when_it_ends_soon_after_settling():
    def dig(t):
        values = np.where(t < 0, 0.0, 1.0)
        values[(t >= 0) & (t < 1.2e-6)] = 0.9
        return values

    with pytest.raises(MeasureError):
        measure.bench_startup(startup_waves(dig))


def test_startup_bench_fails_without_settling():
    time = timeline(measure.ENABLE_S + STARTUP_RUN_S)
    rail = approach(time, measure.ENABLE_S, 0.25e-6, final=1.06)
    waves = {"time": time, "v(vdig)": rail, "v(vana)": approach(time, measure.ENABLE_S, 0.25e-6),
             "i(vinput)": np.full_like(time, -3e-6)}
    with pytest.raises(MeasureError):
        measure.bench_startup(waves)


@pytest.mark.parametrize("current", [4e-6, -4e-6])
def test_hold_bench_prints_the_vin_current_as_a_magnitude(current):
    time = timeline(0.6e-6)
    waves = {"time": time,
             "i(vinput)": np.where(time < 0.5e-6, -50e-6, -current),
             "v(vdig)": np.where(time < 0.4e-6, 0.99, 1.02),
             "v(vana)": np.full_like(time, 0.98)}
    figures = measure.bench_hold(waves)
    assert figures["vin_hold_ua"] == pytest.approx(4.0, rel=1e-3)
    assert figures["vout_max_v"] == pytest.approx(1.02)


# ---------------------------------------------------------------- output switches
STEP_SELECT = 10e-12


def pulse(time, start, stop, high=2.0):
    """A gate-source voltage of -1 V that ramps in 100 ps to high, crossing
    the middle at start, and back down, crossing it at stop."""
    rise = np.clip((time - start) / 100e-12 + 0.5, 0.0, 1.0)
    fall = np.clip((stop - time) / 100e-12 + 0.5, 0.0, 1.0)
    return -1.0 + (high + 1.0) * np.minimum(rise, fall)


def test_time_above_of_a_ramp():
    time = timeline(10e-9, STEP_SELECT)
    assert measure.time_above(time, time / 10e-9, 0.25, 0.0, 10e-9) == pytest.approx(7.5e-9, abs=1e-15)


def test_time_above_interpolates_between_coarse_samples():
    time = np.array([0.0, 4e-9, 8e-9])
    values = np.array([0.0, 1.0, 0.0])
    assert measure.time_above(time, values, 0.5, 0.0, 8e-9) == pytest.approx(4e-9)


@pytest.mark.parametrize("direction, expected", [(1, [2.5e-9]), (-1, [7.5e-9]), (0, [2.5e-9, 7.5e-9])])
def test_crossings_keep_their_direction(direction, expected):
    time = timeline(10e-9, STEP_SELECT)
    values = pulse(time, 2.5e-9, 7.5e-9, high=1.0)
    found = measure.crossings(time, values, 0.0, 0.0, 10e-9, direction)
    assert found == pytest.approx(expected, abs=1e-13)


def switch_set(time, faults=()):
    """Cell A's switches for two cycles: VDIG from 0 to 10 ns on S3D, then
    VANA from 10 to 20 ns on S2A. The S3D pulse turns off 1 ns into the
    second cycle. faults adds (switch, start, stop) pulses."""
    on = {"S3D": [(0.5e-9, 11e-9)], "S2A": [(12e-9, 21e-9)], "S2D": [], "S3A": []}
    for name, start, stop in faults:
        on[name].append((start, stop))
    switches = {}
    for name, spans in on.items():
        vgs = np.full_like(time, -1.0)
        for start, stop in spans:
            vgs = np.maximum(vgs, pulse(time, start, stop))
        output = "dig" if name[2] == "D" else "ana"
        switches[name] = ("a", name[:2], output, vgs)
    return switches


def select_case(faults=(), charge_at=None, charge=0.0):
    time = timeline(21e-9, STEP_SELECT)
    currents = {"dig": np.zeros_like(time), "ana": np.zeros_like(time)}
    if charge_at is not None:
        output, start = charge_at
        currents[output][(time >= start) & (time < start + 1e-9)] = charge / 1e-9
    return measure.select_change_figures(time, [0.0, 10e-9, 20e-9], [True, False],
                                         switch_set(time, faults), currents)


def test_select_change_of_clean_switches():
    figures = select_case()
    assert figures["unselected_on_ns"] == 0.0
    assert figures["both_s2_on_ns"] == 0.0 and figures["both_s3_on_ns"] == 0.0
    assert figures["stray_charge_pc"] == 0.0
    assert figures["select_changes"] == 1


def test_select_change_times_a_stray_switch():
    figures = select_case(faults=[("S3A", 2e-9, 4e-9)])
    assert figures["unselected_on_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["both_s3_on_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["both_s2_on_ns"] == 0.0


def test_select_change_ignores_the_old_switch_turning_off():
    figures = select_case(faults=[("S2D", 10.2e-9, 10.8e-9)])
    assert figures["unselected_on_ns"] == pytest.approx(0.6, abs=0.01)
    assert select_case()["unselected_on_ns"] == 0.0


@pytest.mark.parametrize("faults", [[("S3A", 2e-9, 3e-9), ("S2D", 13e-9, 15e-9)],
                                    [("S3A", 2e-9, 4e-9), ("S2D", 13e-9, 14e-9)]])
def test_select_change_takes_the_longer_stray_in_either_cycle(faults):
    figures = select_case(faults=faults)
    assert figures["unselected_on_ns"] == pytest.approx(2.0, abs=0.01)


def test_select_change_counts_charge_after_release():
    figures = select_case(charge_at=("dig", 15e-9), charge=3e-12)
    assert figures["stray_charge_pc"] == pytest.approx(3.0, rel=0.01)


def test_select_change_leaves_the_old_pulse_tail_out():
    figures = select_case(charge_at=("dig", 10e-9), charge=3e-12)
    assert figures["stray_charge_pc"] < 0.5


def test_select_change_reads_the_selected_output():
    time = timeline(21e-9, STEP_SELECT)
    currents = {"dig": np.zeros_like(time), "ana": np.zeros_like(time)}
    swapped = measure.select_change_figures(time, [0.0, 10e-9, 20e-9], [False, True],
                                            switch_set(time), currents)
    assert swapped["unselected_on_ns"] > 5.0


def test_select_change_needs_both_switches_of_a_pair():
    time = timeline(21e-9, STEP_SELECT)
    switches = switch_set(time)
    del switches["S3A"]
    currents = {"dig": np.zeros_like(time), "ana": np.zeros_like(time)}
    with pytest.raises(MeasureError):
        measure.select_change_figures(time, [0.0, 10e-9, 20e-9], [True, False], switches, currents)


def test_select_change_needs_a_select_for_each_cycle():
    time = timeline(21e-9, STEP_SELECT)
    currents = {"dig": np.zeros_like(time), "ana": np.zeros_like(time)}
    with pytest.raises(MeasureError):
        measure.select_change_figures(time, [0.0, 10e-9, 20e-9], [True], switch_set(time), currents)


@pytest.mark.parametrize("cleared, ready, expected", [(2e-9, 3e-9, 1e-9), (3e-9, 2e-9, -1e-9)])
def test_clear_margin_has_its_sign(cleared, ready, expected):
    time = timeline(10e-9, STEP_SELECT)
    old_bit = 2.5 - 2.5 * np.clip((time - cleared) / 100e-12 + 0.5, 0.0, 1.0)
    late = 2.5 * np.clip((time - ready) / 100e-12 + 0.5, 0.0, 1.0)
    early = 2.5 * np.clip((time - ready) / 100e-12 + 5.5, 0.0, 1.0)
    margin = measure.clear_margin(time, 0.0, 10e-9, old_bit, [early, late], 1.25)
    assert margin == pytest.approx(expected, abs=1e-12)


def test_clear_margin_needs_the_old_bit_to_fall():
    time = timeline(10e-9, STEP_SELECT)
    high = np.full_like(time, 2.5)
    rising = 2.5 * np.clip((time - 3e-9) / 100e-12, 0.0, 1.0)
    with pytest.raises(MeasureError):
        measure.clear_margin(time, 0.0, 10e-9, high, [rising], 1.25)


def test_core_node_reads_either_netlist():
    waves = {"v(xcore.xdrive.pah)": 1, "v(xcore.xdrive_pbh)": 2}
    assert measure.core_node(waves, "xdrive", "pah") == 1
    assert measure.core_node(waves, "xdrive", "pbh") == 2
    with pytest.raises(MeasureError):
        measure.core_node(waves, "xdrive", "cdah")
