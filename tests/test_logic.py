# ============================================================================
# test_logic.py   Known answers for the logic bench and reset test
# ============================================================================

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic  # noqa: E402
from logic import LogicError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
BENCH, RESET, RESET_CELLS = logic.SIMULATIONS


def case(name):
    return os.path.join(CASES, name)


def placed(folder, simulation, name):
    shutil.copy(case(name), os.path.join(folder, f"{simulation.name}.log"))


# ---------------------------------------------------------------- log
@pytest.mark.parametrize("name, figure, value", [
    ("logic_bench_good.log",     "bench_failures", 0),
    ("logic_bench_failing.log",  "bench_failures", 3),
    ("logic_reset_good.log",     "reset_unknowns", 0),
    ("logic_reset_unknowns.log", "reset_unknowns", 7),
])
def test_reads_the_last_line(name, figure, value):
    assert logic.read_figure(case(name), figure) == value


@pytest.mark.parametrize("name, figure", [
    ("logic_bench_garbled.log", "bench_failures"),
    ("logic_bench_cut.log",     "bench_failures"),
    ("logic_bench_missing.log", "bench_failures"),
    ("logic_reset_fatal.log",   "reset_unknowns"),
    ("logic_reset_twice.log",   "reset_unknowns"),
    ("logic_bench_good.log",    "reset_unknowns"),
])
def test_bad_log_fails(name, figure):
    with pytest.raises(LogicError):
        logic.read_figure(case(name), figure)


@pytest.mark.parametrize("text", ["", "\n\n", "bench_failures = -1\n", "bench_failures = 0.0\n",
                                  "bench_failures=0\n", "bench_failures = 0 1\n"])
def test_garbled_text_fails(tmp_path, text):
    path = tmp_path / "arbiter_bench.log"
    path.write_text(text)
    with pytest.raises(LogicError):
        logic.read_figure(str(path), "bench_failures")


# ---------------------------------------------------------------- exit codes
@pytest.mark.parametrize("simulation, name, code, value", [
    (BENCH, "logic_bench_good.log",     0, 0),
    (BENCH, "logic_bench_failing.log",  0, 3),
    (RESET, "logic_reset_good.log",     0, 0),
    (RESET, "logic_reset_unknowns.log", 1, 7),
])
def test_consistent_exit_passes(tmp_path, simulation, name, code, value):
    placed(tmp_path, simulation, name)
    assert logic.measure(simulation, str(tmp_path), code) == value


@pytest.mark.parametrize("simulation, name, code", [
    (BENCH, "logic_bench_good.log",     1),
    (BENCH, "logic_bench_good.log",     -11),
    (RESET, "logic_reset_good.log",     1),
    (RESET, "logic_reset_unknowns.log", 0),
    (RESET, "logic_reset_unknowns.log", 2),
])
def test_crash_fails(tmp_path, simulation, name, code):
    placed(tmp_path, simulation, name)
    with pytest.raises(LogicError):
        logic.measure(simulation, str(tmp_path), code)


# ---------------------------------------------------------------- command
LOGS = {BENCH.name: ("logic_bench_failing.log", 0), RESET.name: ("logic_reset_good.log", 0),
        RESET_CELLS.name: ("logic_reset_unknowns.log", 1)}


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    def simulate(simulation, folder):
        name, code = LOGS[simulation.name]
        placed(folder, simulation, name)
        return code

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "simulate", simulate)
    monkeypatch.setattr(logic, "map_cells", lambda folder: None)
    assert logic.main(["logic.py"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "bench_failures = 3", "reset_unknowns_rtl = 0", "reset_unknowns_cells = 7",
        "reset_unknowns = 7"]


def test_main_prints_nothing_for_a_missing_log(tmp_path, monkeypatch, capsys):
    def simulate(simulation, folder):
        if simulation is not BENCH:
            placed(folder, simulation, "logic_reset_good.log")
        return 0

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "simulate", simulate)
    monkeypatch.setattr(logic, "map_cells", lambda folder: None)
    assert logic.main(["logic.py"]) == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines() == ["reset_unknowns_rtl = 0", "reset_unknowns_cells = 0",
                                         "reset_unknowns = 0"]
    assert "arbiter_bench.log" in captured.err


def test_main_gives_no_reset_figure_without_the_cells(tmp_path, monkeypatch, capsys):
    def simulate(simulation, folder):
        name, code = LOGS[simulation.name]
        placed(folder, simulation, name)
        return code

    def map_cells(folder):
        raise LogicError("mapping to kit cells: yosys failed")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "simulate", simulate)
    monkeypatch.setattr(logic, "map_cells", map_cells)
    assert logic.main(["logic.py"]) == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines() == ["bench_failures = 3", "reset_unknowns_rtl = 0"]
    assert "yosys failed" in captured.err


# ---------------------------------------------------------------- planted reset fault
# The level register loses its reset branch in a copy of the RTL. Its unknown
# level reaches the cell choice at the first grant after EN rises.
LEVEL_RESET = """    if (!en)
      level <= HELD;
    else
      level <= level_next;"""


def test_reset_test_passes_on_the_rtl(tmp_path):
    code = logic.simulate(RESET, str(tmp_path))
    assert logic.measure(RESET, str(tmp_path), code) == 0


def test_reset_test_catches_a_missing_reset(tmp_path):
    with open(os.path.join(ROOT, logic.RTL)) as handle:
        text = handle.read()
    assert text.count(LEVEL_RESET) == 1
    planted = tmp_path / "arbiter.sv"
    planted.write_text(text.replace(LEVEL_RESET, "    level <= level_next;"))

    code = logic.simulate(RESET, str(tmp_path), [str(planted), logic.RESET_TEST])
    assert code != 0
    assert logic.measure(RESET, str(tmp_path), code) > 0


# ---------------------------------------------------------------- reset test on kit cells
# Without its reset, a count bit or the start counter stays unknown, but the
# RTL run takes the else branch of each if on it and shows no unknown output.
# The mapped netlist carries the unknown to the outputs.
COUNT_RESET = """    always_ff @(posedge count_clk[i] or negedge en)
      if (!en)
        value <= 1'b0;
      else
        value <= count_next[i];"""
START_RESET = """  always_ff @(posedge start_clk or negedge en)
    if (!en)
      start_count <= 6'd0;
    else
      start_count <= start_count + 6'd1;"""
UNRESET = {
    "count": (COUNT_RESET, """    always_ff @(posedge count_clk[i])
      value <= count_next[i];"""),
    "start": (START_RESET, """  always_ff @(posedge start_clk)
    start_count <= start_count + 6'd1;"""),
}


def cells_of(tmp_path, rtl):
    library = logic.arbiter_power.cell_library()
    logic.arbiter_power.synthesize([str(rtl)], library, str(tmp_path))


def test_reset_test_passes_on_the_cells(tmp_path):
    cells_of(tmp_path, os.path.join(ROOT, logic.RTL))
    code = logic.simulate(RESET_CELLS, str(tmp_path))
    assert logic.measure(RESET_CELLS, str(tmp_path), code) == 0


@pytest.mark.parametrize("register", sorted(UNRESET))
def test_cells_catch_a_reset_that_the_rtl_misses(tmp_path, register):
    with open(os.path.join(ROOT, logic.RTL)) as handle:
        text = handle.read()
    reset, bare = UNRESET[register]
    assert text.count(reset) == 1
    planted = tmp_path / "arbiter.sv"
    planted.write_text(text.replace(reset, bare))

    rtl_folder = tmp_path / "rtl_run"
    rtl_folder.mkdir()
    code = logic.simulate(RESET, str(rtl_folder), [str(planted), logic.RESET_TEST])
    assert logic.measure(RESET, str(rtl_folder), code) == 0

    cells_of(tmp_path, planted)
    code = logic.simulate(RESET_CELLS, str(tmp_path))
    assert code != 0
    assert logic.measure(RESET_CELLS, str(tmp_path), code) > 0
