# ============================================================================
# test_mean_requests.py   Request trace of a mean testbench run
# ============================================================================

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import mean_requests  # noqa: E402


def write_run(path, dig_every):
    """VDIG requests in every dig_every-th cycle of the window, VANA in none,
    each held from 1.5 ns after the rising edge before its falling edge."""
    time = np.arange(0, 2.2e-6, 0.1e-9)
    cycle = np.floor((time - 1.5e-9) / 10e-9).astype(int) + 1 - 15
    dig = np.where((cycle >= 0) & (cycle % dig_every == 0), 1.2, 0.0)
    with open(path, "w") as handle:
        handle.write("time v(vdd12) v(xdut.reqdi) v(xdut.reqai)\n")
        for row in zip(time, np.full_like(time, 1.2), dig, np.zeros_like(time)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_trace_of_a_known_run(tmp_path):
    write_run(tmp_path / "mean.dat", 3)
    out = tmp_path / "requests.txt"
    assert mean_requests.main([str(tmp_path / "mean.dat"), "--source", "a test",
                               "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[1] == "# Written by flow/mean_requests.py from a test."
    cycles = lines[2:]
    assert len(cycles) == mean_requests.WINDOW_CYCLES
    assert cycles[:4] == ["1 0", "0 0", "0 0", "1 0"]


def test_trace_of_a_missing_run_fails(tmp_path):
    assert mean_requests.main([str(tmp_path / "mean.dat"), "--source", "a test",
                               "--out", str(tmp_path / "requests.txt")]) == 1
