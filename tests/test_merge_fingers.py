import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)


def merged_lines():
    lines = (ROOT / "tests" / "cases" / "fingers.spice").read_text().split("\n")
    return merge_fingers.merge(lines)


def test_fingers_with_swapped_terminals_become_one_device():
    devices = [line for line in merged_lines() if line.startswith("X")]
    assert len(devices) == 2
    values = merge_fingers.parameters(devices[0].split(" ", 6)[6])
    assert values["ng"] == "3"
    assert merge_fingers.value(values["w"]) == pytest.approx(6e-6)
    assert merge_fingers.value(values["as"]) == pytest.approx(4e-12)
    assert merge_fingers.value(values["ad"]) == pytest.approx(3e-12)


def test_other_lengths_and_capacitors_are_kept():
    lines = merged_lines()
    assert "C0 d s 1.5f" in lines
    assert any("l=0.5u" in line and "ng=1" in line for line in lines)


def test_garbled_value_fails():
    with pytest.raises(SystemExit, match="cannot read"):
        merge_fingers.merge(["X0 d g s b sg13_lv_pmos w=2q l=0.13u"])
