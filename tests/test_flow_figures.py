# ============================================================================
# test_flow_figures.py   Known answers for the arbiter's flow figures
# ============================================================================

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import flow_figures  # noqa: E402
from flow_figures import FigureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def edited(tmp_path, name, old, new):
    text = open(case(name)).read()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return str(path)


# ---------------------------------------------------------------- timing
def test_worst_slack_of_the_good_report():
    report = flow_figures.read_corners(case("flow_corners_good.rpt"))
    assert flow_figures.untimed_pins(report) == []
    assert flow_figures.worst_slack(report, "max") == (pytest.approx(0.23), "slow")
    assert flow_figures.worst_slack(report, "min") == (pytest.approx(0.13), "fast")


@pytest.mark.parametrize("name", ["flow_corners_good.rpt", "flow_corners_fast_first.rpt"])
def test_worst_corner_in_either_order(name):
    report = flow_figures.read_corners(case(name))
    assert flow_figures.worst_slack(report, "max") == (pytest.approx(0.23), "slow")
    assert flow_figures.worst_slack(report, "min") == (pytest.approx(0.13), "fast")


def test_negative_slack_stays_negative():
    report = flow_figures.read_corners(case("flow_corners_negative.rpt"))
    assert flow_figures.worst_slack(report, "max") == (pytest.approx(-0.30), "slow")
    assert flow_figures.worst_slack(report, "min") == (pytest.approx(-0.03), "slow")


def test_borrowing_latch_zero_is_skipped_only_for_setup(tmp_path):
    path = edited(tmp_path, "flow_corners_good.rpt",
                  "dig.level[0]$_DFFE_NN0P_/D (sg13g2_dfrbpq_1)    5.2500    5.0200    0.2300 (MET)",
                  "dig.level[0]$_DFFE_NN0P_/D (sg13g2_dfrbpq_1)    5.2500    5.2500    0.0000 (MET)")
    report = flow_figures.read_corners(path)
    assert flow_figures.worst_slack(report, "max") == (0.0, "slow")


@pytest.mark.parametrize("old, new", [
    ("_413_/B (sg13g2_nand2_1)                5.2100    5.5000    0.2900 (MET)",
     "_413_/B (sg13g2_nand2_1)                5.2100    5.5000    0.2900"),
    ("Data pins: 4", "Data pins: four"),
    ("Reset pins: 3", "Reset pins: 30"),
    ("Corner: fast min", "Corner: fast"),
])
def test_garbled_report_fails(tmp_path, old, new):
    with pytest.raises(FigureError):
        flow_figures.read_corners(edited(tmp_path, "flow_corners_good.rpt", old, new))


def test_garbled_case_fails():
    with pytest.raises(FigureError):
        flow_figures.read_corners(case("flow_corners_garbled.rpt"))


def test_cut_report_fails(tmp_path):
    text = open(case("flow_corners_good.rpt")).read()
    path = tmp_path / "cut.rpt"
    path.write_text(text[:text.index("Corner: fast min")])
    with pytest.raises(FigureError):
        flow_figures.read_corners(str(path))


def test_missing_report_fails(tmp_path):
    with pytest.raises(FigureError):
        flow_figures.read_corners(str(tmp_path / "6_corners.rpt"))


def test_untimed_register_is_found(tmp_path):
    path = edited(tmp_path, "flow_corners_good.rpt",
                  "go_a$_DFF_PN0_/D (sg13g2_dfrbpq_1)      5.3300    5.5200    0.1900 (MET)\n", "")
    report = flow_figures.read_corners(path)
    assert flow_figures.untimed_pins(report) == ["go_a$_DFF_PN0_/D (fast min)"]


def test_unclocked_register_fails(tmp_path):
    path = edited(tmp_path, "flow_corners_good.rpt", "Check setup:\n",
                  "Check setup:\nWarning: There is 1 unclocked register/latch pin.\n"
                  "  go_a$_DFF_PN0_/CLK\n")
    with pytest.raises(FigureError, match="unclocked"):
        flow_figures.read_corners(path)


def test_missing_corner_fails():
    report = flow_figures.read_corners(case("flow_corners_good.rpt"))
    with pytest.raises(FigureError):
        flow_figures.worst_slack(report, "max", corners=("slow", "typical"))


# ---------------------------------------------------------------- routing
def test_clean_route():
    assert flow_figures.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 0


def test_violations_left_by_the_router():
    assert flow_figures.route_violations(case("flow_route_left.log"),
                                         case("flow_route_left_drc.rpt")) == 2


@pytest.mark.parametrize("log, drc", [
    ("flow_route_left.log", "flow_route_drc.rpt"),
    ("flow_route.log", "flow_route_left_drc.rpt"),
    ("flow_route.log", "no_such_drc.rpt"),
    ("no_such_route.log", "flow_route_drc.rpt"),
])
def test_route_reports_that_disagree_or_lack_fail(log, drc):
    with pytest.raises(FigureError):
        flow_figures.route_violations(case(log), case(drc))


def test_unfinished_route_fails(tmp_path):
    path = edited(tmp_path, "flow_route.log", "[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FigureError):
        flow_figures.route_violations(path, case("flow_route_drc.rpt"))


# ---------------------------------------------------------------- power and area
def test_power_at_each_corner():
    assert flow_figures.flow_power(case("flow_finish_power.rpt")) == pytest.approx(6.03e-4)
    assert flow_figures.flow_power(case("flow_finish_power.rpt"), "slow") == pytest.approx(3.92e-4)


@pytest.mark.parametrize("old, new", [
    ("Total                  3.93e-04   2.10e-04   1.58e-07   6.03e-04 100.0%",
     "Total                  3.93e-04   2.10e-04   1.58e-07"),
    ("Total                  3.93e-04   2.10e-04   1.58e-07   6.03e-04 100.0%",
     "Total                  3.93e-04   2.10e-04   1.58e-07   6.O3e-04 100.0%"),
    ("Corner: fast\nGroup", "Corner: typical\nGroup"),
    ("finish report_power\n", "finish report_energy\n"),
])
def test_garbled_power_fails(tmp_path, old, new):
    with pytest.raises(FigureError):
        flow_figures.flow_power(edited(tmp_path, "flow_finish_power.rpt", old, new))


def test_core_cell_area():
    assert flow_figures.core_cell_area(case("flow_report.json")) == pytest.approx(4083.46)


@pytest.mark.parametrize("old, new", [
    ('"finish__design__instance__area": 4083.46,', '"finish__design__instance__area": "4083.46",'),
    ('"finish__design__instance__area": 4083.46,', ''),
    ('"finish__design__core__area": 9434.88,', '"finish__design__core__area": 9434.88'),
])
def test_garbled_area_fails(tmp_path, old, new):
    with pytest.raises(FigureError):
        flow_figures.core_cell_area(edited(tmp_path, "flow_report.json", old, new))


# ---------------------------------------------------------------- figures
def run_folder(tmp_path):
    paths = flow_figures.run_paths(str(tmp_path))
    for key, name in (("route_log", "flow_route.log"), ("route_drc", "flow_route_drc.rpt"),
                      ("corners", "flow_corners_good.rpt"), ("finish", "flow_finish_power.rpt"),
                      ("metrics", "flow_report.json")):
        os.makedirs(os.path.dirname(paths[key]), exist_ok=True)
        shutil.copy(case(name), paths[key])
    return paths


def test_main_prints_the_figures_last(tmp_path, capsys):
    run_folder(tmp_path)
    assert flow_figures.main(["flow_figures.py", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-5:] == [
        "route_violations = 0",
        "setup_slack_ns = 0.2300",
        "hold_slack_ns = 0.1300",
        "flow_power_uw = 603.0",
        "flow_area_um2 = 4083.5",
    ]


@pytest.mark.parametrize("key", ["route_log", "route_drc", "corners", "finish", "metrics"])
def test_main_fails_on_a_missing_report(tmp_path, capsys, key):
    os.remove(run_folder(tmp_path)[key])
    assert flow_figures.main(["flow_figures.py", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "_ns =" not in captured.out
    assert os.path.basename(flow_figures.run_paths(str(tmp_path))[key]) in captured.err
