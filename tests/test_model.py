# ============================================================================
# test_model.py   Known answers of the model and its records
# ============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
MODEL = ["model/scsido_model.sv", "benches/profile_meter.sv", "tests/model/model_test.sv"]
RECORDS = ["rtl/arbiter.sv", "model/scsido_model.sv", "model/scsido_converter.sv",
           "benches/profile_meter.sv", "benches/model_records.sv"]


def compiled(tmp_path, sources):
    binary = str(tmp_path / "run.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary] + [os.path.join(ROOT, s) for s in sources],
                   check=True)
    return binary


def run(binary, *arguments):
    return subprocess.run(["vvp", "-n", binary] + list(arguments), capture_output=True,
                          text=True, timeout=120)


def printed(text, name):
    values = [line.split("=")[1] for line in text.splitlines() if line.startswith(name + " =")]
    assert len(values) == 1, text
    return int(values[0])


# ---------------------------------------------------------------- model
def test_model_known_answers(tmp_path):
    result = run(compiled(tmp_path, MODEL))
    assert result.returncode == 0, result.stdout + result.stderr
    assert printed(result.stdout, "model_test_failures") == 0, result.stdout
    assert printed(result.stdout, "model_test_checks") >= 45


@pytest.mark.parametrize("case, message", [
    ("charge_high", "block charge"),
    ("no_energy", "no input energy"),
    ("coupling", "beyond"),
])
def test_model_refuses_bad_input(tmp_path, case, message):
    result = run(compiled(tmp_path, MODEL), f"+case={case}")
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert "ran to its end" not in result.stdout


# ---------------------------------------------------------------- records
def test_curve_record_reads_back(tmp_path):
    result = run(compiled(tmp_path, RECORDS), "+corner=tt", "+mode=curve", "+points=1")
    assert result.returncode == 0, result.stderr
    record = tmp_path / "curve_tt.txt"
    record.write_text(result.stdout)
    rows = measure.read_curves(str(record))
    assert len(rows) == 1
    corner, load, efficiency, vdig, vana, low, high = rows[0]
    assert (corner, load) == ("tt", pytest.approx(0.1))
    assert 40 < efficiency < 60
    assert vdig == pytest.approx(1.0, abs=0.02)
    assert vana == pytest.approx(1.0, abs=0.02)
    assert low < vdig < high


@pytest.mark.parametrize("arguments, message", [
    (["+corner=nokit", "+mode=curve"], "no block figures"),
    (["+corner=tt"], "+mode"),
    (["+corner=tt", "+mode=sweep"], "unknown mode"),
    (["+corner=tt", "+mode=curve", "+points=0"], "+points"),
])
def test_records_refuse_bad_arguments(tmp_path, arguments, message):
    result = run(compiled(tmp_path, RECORDS), *arguments)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


# ---------------------------------------------------------------- curve reader
def test_reads_curve_rows():
    rows = measure.read_curves(os.path.join(CASES, "curve_good.txt"))
    assert [row[1] for row in rows] == [0.1, 0.2, 0.3]
    assert rows[1] == ("tt", 0.2, 54.834, 1.01291, 1.00693, 0.99645, 1.02777)


@pytest.mark.parametrize("text, message", [
    ("", "no curve rows"),
    ("curve tt 0.10 48.5 1.01 1.00 0.99\n", "8 fields"),
    ("curve tt 0.10 48.5 1.01 1.00 0.99 x\n", "not a number"),
    ("curve tt 0.10 nan 1.01 1.00 0.99 1.02\n", "not finite"),
    ("curve tt 0.10 48.5 1.01 1.00 0.99 1.02\ncurve ss_hot 0.20 50 1 1 0.99 1.02\n", "corners"),
    ("curve tt 0.20 48.5 1.01 1.00 0.99 1.02\ncurve tt 0.10 50 1 1 0.99 1.02\n", "does not rise"),
])
def test_bad_curve_record_fails(tmp_path, text, message):
    record = tmp_path / "curve.txt"
    record.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_curves(str(record))


def test_missing_curve_record_fails(tmp_path):
    with pytest.raises(OSError):
        measure.read_curves(str(tmp_path / "absent.txt"))
