"""Merged extraction of the drawn core."""

import subprocess
import sys

import pytest

from tools.merge_fingers import NetlistError, merge

HEADER = ".subckt blk vdd vss a b g\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("Xm")]


def parameters(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_two_fingers_become_one_device_with_their_sum():
    text, fingers, count = merge(
        HEADER
        + "X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0\n"
        + "X1 b g a vss sg13_hv_nmos ad=3p pd=8u as=5p ps=12u w=10u l=1u pre_layout=0\n"
        + ".ends blk\n")
    assert (fingers, count) == (2, 1)
    [words] = devices(text)
    assert words[1:6] == ["a", "g", "b", "vss", "sg13_hv_nmos"]
    values = parameters(words)
    assert values["w"] == "20u" and values["ng"] == "2" and values["l"] == "1u"
    assert values["pre_layout"] == "0"

    # a collects X0's drain and X1's source, b the other two
    assert values["ad"] == "6p" and values["as"] == "5p"
    assert values["pd"] == "16u" and values["ps"] == "14u"


def test_fingers_of_other_length_or_gate_stay_apart():
    text, _, count = merge(
        HEADER
        + "X0 a g b vss sg13_hv_nmos w=10u l=1u\n"
        + "X1 a g b vss sg13_hv_nmos w=10u l=2u\n"
        + "X2 a vdd b vss sg13_hv_nmos w=10u l=1u\n"
        + "X3 a g b vdd sg13_hv_pmos w=10u l=1u\n"
        + ".ends blk\n")
    assert count == 4


def test_shorted_dummy_is_dropped_and_capacitors_kept():
    text, fingers, count = merge(
        HEADER
        + "X0 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=0.4n ps=2m w=3.2u l=4u\n"
        + "X1 a g b vss sg13_hv_nmos w=1u l=1u\n"
        + "Cw0 a b 1.5e-15\n"
        + ".ends blk\n")
    assert (fingers, count) == (2, 1)
    assert "Cw0 a b 1.5e-15" in text


def test_dummy_used_as_capacitor_is_kept():
    _, _, count = merge(HEADER + "X0 a g a a sg13_hv_nmos w=1u l=1u\n.ends blk\n")
    assert count == 1


def test_continuation_lines_are_joined():
    text, _, _ = merge(".subckt blk a b\n+ g vss\nX0 a g b vss sg13_hv_nmos\n+ w=1u l=1u\n.ends blk\n")
    assert ".subckt blk a b g vss" in text
    assert parameters(devices(text)[0])["w"] == "1u"


@pytest.mark.parametrize("text", [
    "X0 a g b vss sg13_hv_nmos w=1u l=1u\n",
    HEADER + ".ends blk\n",
    HEADER + "X0 a g b vss sg13_hv_nmos w=1u\n.ends blk\n",
    HEADER + "X0 a g b vss sg13_hv_nmos w=1u l=1u m=2\n.ends blk\n",
    HEADER + "X0 a g b vss sg13_hv_nmos w=1u l=1u\nV1 a 0 1\n.ends blk\n",
    HEADER + "X0 a g b vss sg13_hv_nmos w=ten l=1u\n.ends blk\n",
    HEADER + ".subckt other a\n.ends blk\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        merge(text)


def test_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, "tools/merge_fingers.py", str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()
