# ============================================================================
# test_wide_space.py   Tests of the wide-line space check
# ============================================================================

import os
import re
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "wide_space")
CHECK = os.path.join(HERE, "..", "layout", "wide_space.py")


NAMES = ["plates_close", "plates_clear", "line_beside_plate", "rails_close", "rails_run"]


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wide_space")
    lists = ",".join(os.path.join(CASES, name + ".txt") for name in NAMES)
    subprocess.run(["klayout", "-zz", "-r", os.path.join(HERE, "wide_space_case.py"),
                    "-rd", f"cases={lists}", "-rd", f"out={folder}"], check=True, capture_output=True)
    return {name: str(folder / (name + ".gds")) for name in NAMES}


def check(gds, top="case", env=None):
    run = subprocess.run(["klayout", "-zz", "-r", CHECK, "-rd", f"gds={gds}", "-rd", f"top={top}"],
                         capture_output=True, text=True, env=env)
    found = {}
    for line in run.stdout.splitlines():
        match = re.match(r"(\S+)\s+(\d+)\s+space .*?(?:  at (.*))?$", line)
        if match:
            found[match[1]] = re.findall(r"\(([-\d.]+), ([-\d.]+)\)", match[3] or "")
    return run.returncode, found, run.stdout


# ---------------------------------------------------------------- known answers
def test_plates_half_a_micron_apart(layouts):
    code, found, _ = check(layouts["plates_close"])
    assert code == 1
    assert found["M5.f"] == [("10", "20.25")]
    assert all(not places for rule, places in found.items() if rule != "M5.f")


def test_plates_at_the_rule_pass(layouts):
    code, found, out = check(layouts["plates_clear"])
    assert code == 0
    assert len(found) == 11 and not any(found.values())
    assert out.strip().endswith("wide_space_errors = 0")


def test_narrow_line_on_either_side(layouts):
    code, found, _ = check(layouts["line_beside_plate"])
    assert code == 1
    assert sorted(found["M5.f"]) == [("10", "-0.25"), ("20.2", "10")]


def test_rails_wider_than_five_microns(layouts):
    code, found, _ = check(layouts["rails_close"])
    assert code == 1
    assert found["TM2.bR"] == [("30", "7")]


def test_run_must_exceed_fifty_microns(layouts):
    code, found, _ = check(layouts["rails_run"])
    assert code == 1
    assert found["TM2.bR"] == [("34", "37")]


# ---------------------------------------------------------------- bad inputs
def test_missing_layout_fails(tmp_path):
    code, found, out = check(str(tmp_path / "none.gds"))
    assert code == 2 and not found and "no layout" in out


def test_garbled_layout_fails():
    code, found, out = check(os.path.join(CASES, "garbled_layout.txt"))
    assert code == 2 and not found


def test_missing_cell_fails(layouts):
    code, found, out = check(layouts["plates_clear"], top="other")
    assert code == 2 and "no cell other" in out


def test_missing_rule_table_fails(layouts, tmp_path):
    gds = layouts["plates_clear"]
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    code, found, out = check(gds, env=env)
    assert code == 2 and "no rule table" in out
