# ============================================================================
# test_efficiency_bench.py   Known answers for the efficiency command
# ============================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import efficiency  # noqa: E402
from efficiency import BenchError  # noqa: E402

BLOCK_OUTPUT = """
Circuit: cell pulse testbench
rest_vin_uw = 5.012000e+00
rest_logic_uw = 2.000000e+01
pulse_charge_pc = 2.250000e+01
pulse_vin_pj = 1.237000e+01
pulse_logic_pj = 4.100000e-01
"""
BLOCK_NAMES = ["rest_vin_uw", "rest_logic_uw", "pulse_charge_pc", "pulse_vin_pj",
               "pulse_logic_pj"]


# ---------------------------------------------------------------- printed figures
def test_reads_printed_figures():
    found = efficiency.printed_figures(BLOCK_OUTPUT, BLOCK_NAMES)
    assert found["pulse_charge_pc"] == pytest.approx(22.5)
    assert found["pulse_logic_pj"] == pytest.approx(0.41)
    assert found["rest_vin_uw"] == pytest.approx(5.012)


def test_ignores_other_lines():
    text = BLOCK_OUTPUT + "note = starting\nvdd = 2.4\n"
    assert efficiency.printed_figures(text, ["pulse_vin_pj"]) == {"pulse_vin_pj": 12.37}


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="pulse_vin_pj"):
        efficiency.printed_figures(BLOCK_OUTPUT.replace("pulse_vin_pj", "pulse_vin"),
                                   BLOCK_NAMES)


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="not a number"):
        efficiency.printed_figures(BLOCK_OUTPUT.replace("2.250000e+01", "2.25e+0x"),
                                   BLOCK_NAMES)


def test_unfinite_figure_fails():
    with pytest.raises(BenchError):
        efficiency.printed_figures("clock_logic_uw = nan\n", ["clock_logic_uw"])


def test_repeated_figure_fails():
    with pytest.raises(BenchError, match="twice"):
        efficiency.printed_figures(BLOCK_OUTPUT + "pulse_charge_pc = 1\n", BLOCK_NAMES)


# ---------------------------------------------------------------- model error
def test_model_error_in_both_orders():
    assert efficiency.model_error(56.7, 58.2) == pytest.approx(1.5)
    assert efficiency.model_error(58.2, 56.7) == pytest.approx(1.5)


def test_quiescent_power_sums_its_terms():
    blocks = {"rest_vin_uw": 5.0, "rest_logic_uw": 20.0, "clock_logic_uw": 60.0}
    assert efficiency.quiescent_power(blocks) == pytest.approx(85.0)


# ---------------------------------------------------------------- deck
def test_compose_repeats_header_parameters(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.param vdd=2.4\nR1 a 0 1\n.control\nrun\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.lib models.lib mos_ss\n.param vdd=2.3\n.temp 85\n")
    text = efficiency.compose(str(deck), str(header), "cells.spice").splitlines()
    assert text[0] == "title line"
    assert text[1] == f".include {header}"
    assert text[2] == ".include cells.spice"
    assert text.index(".param vdd=2.3") > text.index(".param vdd=2.4")
    assert text.index(".param vdd=2.3") < text.index(".control")


def test_compose_needs_a_control_section(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\nR1 a 0 1\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=2.3\n")
    with pytest.raises(BenchError, match="control"):
        efficiency.compose(str(deck), str(header), "cells.spice")
