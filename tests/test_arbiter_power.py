# ============================================================================
# test_arbiter_power.py   Known answers for the arbiter power figures
# ============================================================================

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import arbiter_power  # noqa: E402
from arbiter_power import PowerError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


# ---------------------------------------------------------------- power report
def test_reads_total_line():
    power = arbiter_power.read_power_report(case("power_report_good.txt"))
    assert power["internal"] == pytest.approx(249.25e-6, rel=1e-4)
    assert power["switching"] == pytest.approx(26.695e-6, rel=1e-4)
    assert power["leakage"] == pytest.approx(31.936e-9, rel=1e-4)
    assert power["total"] == pytest.approx(275.98e-6, rel=1e-4)


def test_total_in_microwatts():
    assert arbiter_power.microwatts(case("power_report_good.txt")) == pytest.approx(275.98, abs=0.01)


@pytest.mark.parametrize("name", ["power_report_garbled.txt", "power_report_no_total.txt",
                                  "power_report_swapped.txt", "power_report_missing.txt"])
def test_bad_report_fails(name):
    with pytest.raises(PowerError):
        arbiter_power.read_power_report(case(name))


# ---------------------------------------------------------------- request file
def test_reads_the_mean_testbench_requests():
    requests = arbiter_power.read_requests(case("mean_requests_tt.txt"))
    assert len(requests) == 200
    assert requests[:4] == [(0, 0), (0, 1), (1, 1), (1, 0)]


@pytest.mark.parametrize("text", ["1 0\n1 2\n", "1 0\n1\n", "# nothing\n"])
def test_bad_requests_fail(tmp_path, text):
    path = tmp_path / "requests.txt"
    path.write_text(text)
    with pytest.raises(PowerError):
        arbiter_power.read_requests(str(path))


def test_short_file_repeats():
    sequence = arbiter_power.played([(1, 0), (0, 1)])
    assert len(sequence) == arbiter_power.WARMUP_CYCLES + arbiter_power.CYCLES
    assert arbiter_power.toggle_rate(sequence, 0) == pytest.approx(1.0)


# ---------------------------------------------------------------- figures
def test_main_prints_every_corner(tmp_path, capsys):
    for corner in arbiter_power.CORNERS:
        for activity in arbiter_power.ACTIVITIES:
            shutil.copy(case("power_report_good.txt"), tmp_path / f"{corner}_{activity}.rpt")
    assert arbiter_power.main(["arbiter_power.py", "--measure-only", "--out", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "arbiter_uw_typical = 276.0" in lines
    assert "arbiter_uw_fast_idle = 276.0" in lines
    assert len(lines) == 6


def test_main_fails_without_reports(tmp_path, capsys):
    assert arbiter_power.main(["arbiter_power.py", "--measure-only", "--out", str(tmp_path)]) == 1
    assert "slow_requests.rpt" in capsys.readouterr().err
