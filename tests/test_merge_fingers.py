import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

FINGERS = """\
* core, extracted by Magic
.subckt core A B VDD VSS
X0 a g tail VDD sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0
X1 tail g a VDD sg13_lv_pmos ad=2p pd=6u as=1p ps=4u w=10u l=1u pre_layout=0
X2 a g tail VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=2u pre_layout=0
X3 a VSS cap_cmim l=2.5u w=2.5u
Cw0 a VSS 1.5e-16
.ends core
"""


def merged(text):
    lines, fingers, devices = merge_fingers.merge(text.splitlines(keepends=True))
    return lines, fingers, devices


def test_fingers_either_way_round_become_one_device():
    lines, fingers, devices = merged(FINGERS)
    assert (fingers, devices) == (3, 2)
    first = next(line for line in lines if line.startswith("X0 "))
    assert "w=2e-05" in first and "ng=2" in first and "l=1u" in first
    assert "ad=2e-12" in first and "as=4e-12" in first
    assert "pd=8e-06" in first and "ps=1.2e-05" in first


def test_other_length_and_other_lines_pass_through():
    lines, _, _ = merged(FINGERS)
    assert any(line.startswith("X2 ") and "ng=1" in line and "l=2u" in line for line in lines)
    assert "X3 a VSS cap_cmim l=2.5u w=2.5u" in lines
    assert "Cw0 a VSS 1.5e-16" in lines
    assert not any(line.startswith("X1 ") for line in lines)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        merged(FINGERS.replace("w=10u l=2u", "w=ten l=2u"))


def test_multiplied_device_fails():
    with pytest.raises(ValueError):
        merged(FINGERS.replace("w=10u l=2u", "w=10u l=2u ng=2"))


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(str(source), str(tmp_path / "out.spice"))
