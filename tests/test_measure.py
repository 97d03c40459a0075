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
def logic_waves(grants, period=10e-9, high=1.2):
    """Phase and selects from a list of grants per cycle ('d', 'a' or '')."""
    time = timeline(len(grants) * period + period)
    phase = np.zeros_like(time)
    dig = np.zeros_like(time)
    ana = np.zeros_like(time)
    level = 0.0
    for cycle, grant in enumerate(grants):
        edge = (cycle + 0.5) * period
        span = (time >= edge) & (time < edge + period)
        if grant:
            level = high - level
            (dig if grant == "d" else ana)[span] = high
        phase[time >= edge] = level
    return time, phase, dig, ana


def test_pulse_counts_of_a_known_sequence():
    grants = ["a", "", "d", "d", "a", "", "", "a", "a", "a"]
    time, phase, dig, ana = logic_waves(grants)
    counts = measure.pulse_counts(time, phase, dig, ana, 0.6, 0.0, 100e-9)
    assert counts["pulses"] == 7
    assert counts["dig"] == 2
    assert counts["ana"] == 5
    assert counts["back_to_back"] == 3
    assert counts["both"] == 0
    assert counts["duty"] == pytest.approx(0.7)


def test_pulse_counts_see_a_double_select():
    time, phase, dig, ana = logic_waves(["a", "a"])
    dig[:] = ana
    assert measure.pulse_counts(time, phase, dig, ana, 0.6, 0.0, 20e-9)["both"] == 2


# ---------------------------------------------------------------- power
def test_power_figures_of_an_ideal_converter():
    time = timeline(2e-6)
    ones = np.ones_like(time)
    vin, vout = 2.4 * ones, 1.0 * ones
    iout = 1.5e-3 * ones
    gate = 10e-12 * 50 / 2e-6
    iin = iout / 2 + gate / 2.4
    figures = measure.power_figures(time, vin, iin, 1.2 * ones, 10e-6 * ones,
                                    [(vout, iout)], 50, 0.0, 2e-6)
    expected = 100 * 1.5e-3 / (2.4 * 0.75e-3 + gate + 12e-6)
    assert figures["transistor_pct"] == pytest.approx(expected, rel=1e-6)
    assert figures["pulse_energy_pj"] == pytest.approx(10.0, rel=1e-6)
    assert figures["pulse_charge_pc"] == pytest.approx(60.0, rel=1e-6)
    assert figures["logic_uw"] == pytest.approx(12.0, rel=1e-6)


def test_power_figures_need_input_energy():
    time = timeline(1e-6)
    zeros = np.zeros_like(time)
    with pytest.raises(MeasureError):
        measure.power_figures(time, zeros, zeros, zeros, zeros, [(zeros, zeros)], 1, 0.0, 1e-6)


# ---------------------------------------------------------------- benches
def bench_waves(stop, dig, ana, grants=()):
    time = timeline(stop)
    waves = {"time": time, "v(vdig)": dig(time), "v(vana)": ana(time),
             "v(vdd12)": 1.2 * np.ones_like(time)}
    _, phase, select_dig, select_ana = logic_waves(list(grants) + [""] * 300)
    waves["v(xdut.phase)"] = np.interp(time, timeline(len(phase) * STEP - STEP), phase)
    waves["v(xdut.seld)"] = np.interp(time, timeline(len(phase) * STEP - STEP), select_dig)
    waves["v(xdut.sela)"] = np.interp(time, timeline(len(phase) * STEP - STEP), select_ana)
    return waves


def flat(level, ripple=0.0):
    return lambda t: level + ripple * np.sin(2 * math.pi * 50e6 * t)


@pytest.mark.parametrize("dig, ana", [(1.012, 0.985), (0.985, 1.012)])
def test_function_bench_reports_the_worse_rail(dig, ana):
    figures = measure.bench_function(bench_waves(2.4e-6, flat(dig, 0.01), flat(ana, 0.005)))
    assert figures["worst_error_mv"] == pytest.approx(15.0, abs=0.05)
    assert figures["vdig_ripple_mv"] == pytest.approx(20.0, rel=1e-3)
    assert figures["vana_ripple_mv"] == pytest.approx(10.0, rel=1e-3)


def test_startup_bench_of_a_known_ramp():
    def rail(t):
        values = approach(t, measure.ENABLE_S, 0.25e-6)
        values[t < measure.ENABLE_S] = 0.02
        return values

    time = timeline(measure.ENABLE_S + measure.STARTUP_RUN_S)
    waves = {"time": time, "v(vdig)": rail(time), "v(vana)": rail(time),
             "i(vinput)": np.where(time < 0.3e-6, -3e-6, -8e-6)}
    figures = measure.bench_startup(waves)
    assert figures["settle_us"] == pytest.approx(0.25 * math.log(20), abs=0.001)
    assert figures["vin_hold_ua"] == pytest.approx(3.0, rel=1e-3)
    assert figures["vin_before_en_ua"] == pytest.approx(8.0, rel=1e-3)
    assert figures["vout_before_en_v"] == pytest.approx(0.02)


@pytest.mark.parametrize("current", [4e-6, -4e-6])
def test_hold_bench_prints_the_vin_current_as_a_magnitude(current):
    time = timeline(0.7e-6)
    waves = {"time": time,
             "i(vinput)": np.where(time < 0.6e-6, -50e-6, -current),
             "v(vdig)": np.where(time < 0.5e-6, 0.99, 1.02),
             "v(vana)": np.full_like(time, 0.98)}
    figures = measure.bench_hold(waves)
    assert figures["vin_hold_ua"] == pytest.approx(4.0, rel=1e-3)
    assert figures["vout_max_v"] == pytest.approx(1.02)
