import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_fingers", Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* cell, extracted
.subckt cell vdd vss a b g
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=6 as=7 ps=8
+ w=10 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=0.5
X3 a vdd b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=0.5
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=1
X5 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=0.5
X6 a b sky130_fd_pr__cap_mim_m3_1 l=11 w=11
C0 a vss 1.5f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] in "xX"]


def parameters(words):
    return {key: float(value) for key, value in (word.split("=") for word in words[6:])}


def test_parallel_fingers_merge_with_flipped_sides():
    merged = devices(merge_fingers.merge(NETLIST))
    first = [words for words in merged if words[0] == "X0"]
    assert len(first) == 1
    assert first[0][1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    values = parameters(first[0])
    assert values["w"] == 30 and values["nf"] == 3 and values["l"] == 0.5
    assert values["ad"] == 1 + 7 + 1 and values["as"] == 3 + 5 + 3
    assert values["pd"] == 2 + 8 + 2 and values["ps"] == 4 + 6 + 4


def test_other_gate_length_bulk_and_model_stay_apart():
    merged = {words[0]: words for words in devices(merge_fingers.merge(NETLIST))}
    assert sorted(merged) == ["X0", "X3", "X4", "X5", "X6"]
    assert parameters(merged["X3"])["nf"] == 1 and parameters(merged["X4"])["l"] == 1
    assert merged["X5"][4:6] == ["vdd", "sky130_fd_pr__pfet_01v8"]


def test_other_lines_pass_unchanged():
    text = merge_fingers.merge(NETLIST)
    assert "C0 a vss 1.5f" in text
    assert "X6 a b sky130_fd_pr__cap_mim_m3_1 l=11 w=11" in text
    assert text.index(".subckt") < text.index("X0") < text.index(".ends")


def test_garbled_or_missing_input_fails(tmp_path):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(NETLIST.replace("w=10 l=1\n", "w=10 l=one\n"))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(NETLIST.replace("ad=1 pd=2 as=3 ps=4 w=10 l=1\n", "ad=1 pd=2 as=3 ps=4 l=1\n"))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(NETLIST.replace("w=10 l=0.5\n", "w=10 l=0.5 nf=2\n", 1))
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    assert merge_fingers.main([str(source), str(tmp_path / "out" / "cell.spice")]) == 0
    assert len(devices((tmp_path / "out" / "cell.spice").read_text())) == 5
