# ============================================================================
# test_merge_fingers.py   Tests of the extracted finger merge
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import merge_fingers  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "fingers.spice")


def devices(lines):
    return [line.split() for line in lines if "sg13_" in line]


def params(words):
    return dict(word.split("=") for word in words if "=" in word)


# ---------------------------------------------------------------- known answer
def test_three_fingers_become_one():
    lines = open(CASE).read().splitlines()
    merged = merge_fingers.merge(lines)
    switch = [words for words in devices(merged) if words[2] == "g1a"]
    assert len(switch) == 1
    values = params(switch[0])
    assert float(values["w"]) == pytest.approx(30e-6)
    assert values["ng"] == "3"
    assert values["l"] == "0.4u"
    assert switch[0][1] == "top" and switch[0][3] == "vin"


def test_reversed_finger_swaps_its_junctions():
    merged = merge_fingers.merge(open(CASE).read().splitlines())
    values = params([words for words in devices(merged) if words[2] == "g1a"][0])
    # Drain-side terms 1 + 1 + 3 and source-side 2 + 2 + 4 (picofarad-metres)
    assert float(values["ad"]) == pytest.approx(5e-12)
    assert float(values["as"]) == pytest.approx(8e-12)
    assert float(values["pd"]) == pytest.approx(50e-6)
    assert float(values["ps"]) == pytest.approx(80e-6)


def test_other_gate_or_length_stays_apart():
    merged = merge_fingers.merge(open(CASE).read().splitlines())
    gates = sorted(words[2] for words in devices(merged))
    assert gates == ["g1a", "g1b", "g1b"]


def test_other_lines_are_kept_in_order():
    lines = open(CASE).read().splitlines()
    merged = merge_fingers.merge(lines)
    assert merged[0] == lines[0]
    assert merged[-1] == ".ends power_core"
    assert [line for line in merged if line.startswith("C")] == [line for line in lines if line.startswith("C")]


# ---------------------------------------------------------------- bad input
def test_missing_width_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X1 d g s b sg13_hv_nmos ad=1p pd=1u as=1p ps=1u l=0.45u"])


def test_garbled_number_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X1 d g s b sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=ten l=0.45u"])


def test_file_without_transistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt power_core A B\nC1 A B 1f\n.ends power_core\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.main(["merge_fingers.py", str(source), str(tmp_path / "out.spice")])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        merge_fingers.main(["merge_fingers.py", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
