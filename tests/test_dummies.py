import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("dummies", Path(__file__).resolve().parent.parent / "layout" / "dummies.py")
dummies = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dummies)

SCHEMATIC = """** sch_path: cell.sch
.subckt cell vdd vss tn a
XM1 a g tn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' sa=0 m=1
XMD1 tn tn tn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XMD2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=28.8 nf=3 m=1
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
XCD1 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
XCD2 vss vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
.ends
"""

EXTRACTED = """* cell, extracted
.subckt cell vdd vss tn a
X0 tn tn tn vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2 as=3 ps=4 w=10 l=0.35
X1 tn tn tn vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=2 as=3 ps=4
+ w=10 l=0.35
X2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=28.8 l=1 nf=3
X3 a g tn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
X4 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X6 a vss sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
.ends
"""


def test_counts_fingers_and_units():
    count = dummies.dummies(SCHEMATIC)
    assert count[("mos", "sky130_fd_pr__nfet_01v8_lvt", "tn", "vss", 0.35, 10.0)] == 2
    assert count[("mos", "sky130_fd_pr__pfet_01v8", "vdd", "vdd", 1.0, 9.6)] == 3
    assert count[("cap", "sky130_fd_pr__cap_mim_m3_1", "vss", "", 15.6, 15.6)] == 2
    assert sum(count.values()) == 7


def test_schematic_and_drawn_agree():
    assert dummies.compare(SCHEMATIC, EXTRACTED) == []


def test_a_missing_finger_is_named_both_ways():
    short = EXTRACTED.replace("X1 tn tn tn vss", "X1 tn g tn vss")
    differ = dummies.compare(SCHEMATIC, short)
    assert differ == ["sky130_fd_pr__nfet_01v8_lvt on tn (bulk vss, l 0.35, w 10.0): 2 in the schematic, 1 drawn"]
    differ = dummies.compare(short, SCHEMATIC)
    assert differ == ["sky130_fd_pr__nfet_01v8_lvt on tn (bulk vss, l 0.35, w 10.0): 1 in the schematic, 2 drawn"]


def test_a_missing_dummy_capacitor_fails():
    differ = dummies.compare(SCHEMATIC.replace("XCD2 vss vss", "XCD2 a vss"), EXTRACTED)
    assert differ == ["sky130_fd_pr__cap_mim_m3_1 on vss (bulk -, l 15.6, w 15.6): 1 in the schematic, 2 drawn"]


def test_another_net_or_width_differs():
    assert dummies.compare(SCHEMATIC, EXTRACTED.replace("X2 vdd vdd vdd vdd", "X2 a a a vdd")) != []
    assert dummies.compare(SCHEMATIC, EXTRACTED.replace("w=28.8 l=1 nf=3", "w=30 l=1 nf=3")) != []


def test_garbled_netlists_fail():
    with pytest.raises(dummies.NetlistError):
        dummies.dummies(EXTRACTED.replace(".subckt", "*"))
    with pytest.raises(dummies.NetlistError):
        dummies.dummies(EXTRACTED.replace("w=10 l=0.35\n", "l=0.35\n", 1))
    with pytest.raises(dummies.NetlistError):
        dummies.dummies(EXTRACTED.replace("w=28.8", "w=2x8"))


def test_main(tmp_path, capsys):
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text(SCHEMATIC)
    b.write_text(EXTRACTED)
    assert dummies.main([str(a), str(b)]) == 0
    assert "7 dummies" in capsys.readouterr().out
    b.write_text(EXTRACTED.replace("X5 vss vss", "X5 a vss"))
    assert dummies.main([str(a), str(b)]) == 1
    assert dummies.main([str(a), str(tmp_path / "none.spice")]) == 1
    assert dummies.main([str(a)]) == 2
