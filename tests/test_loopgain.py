import math

import numpy as np
import pytest

from meas import loopgain
from meas.wave import MeasureError
from helpers import write

FREQ = np.logspace(0, 10, 801)


def poles(dc, *corners):
    s = 2j * np.pi * FREQ
    gain = dc * np.ones_like(s)
    for corner in corners:
        gain = gain / (1 + s / (2 * np.pi * corner))
    return gain


def exact_margin(dc, *corners):
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        s = 2j * math.pi * middle
        value = dc * np.prod([1 / (1 + s / (2 * math.pi * c)) for c in corners])
        low, high = (middle, high) if abs(value) > 1 else (low, middle)
    return 180 + math.degrees(np.angle(value)), middle


def test_two_pole_margin_known():
    gain = poles(1e4, 1e3, 20e6)
    (place, margin), = loopgain.crossover(FREQ, gain)
    expected, at = exact_margin(1e4, 1e3, 20e6)
    assert margin == pytest.approx(expected, abs=0.2)
    assert place == pytest.approx(at, rel=0.01)
    assert 60 < margin < 70


def test_three_poles_lose_margin():
    (_, margin), = loopgain.crossover(FREQ, poles(1e4, 1e3, 10e6, 15e6))
    expected, _ = exact_margin(1e4, 1e3, 10e6, 15e6)
    assert margin == pytest.approx(expected, abs=0.3)
    assert margin < 45


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="positive"):
        loopgain.crossover(FREQ, -poles(1e4, 1e3, 20e6))


def test_no_gain_fails():
    with pytest.raises(MeasureError, match="no gain"):
        loopgain.crossover(FREQ, poles(0.5, 1e3))


def test_groups_take_worst_in_both_orders(tmp_path, capsys):
    good, bad = poles(1e4, 1e3, 40e6), poles(1e4, 1e3, 12e6)
    for first, second in ((good, bad), (bad, good)):
        for name, gain in (("int1_p1", first), ("int1_p2", second), ("int2_p1", good), ("int2_p2", good),
                           ("boost_n_int1_p2", good), ("cm_int1_p2", bad)):
            write(tmp_path / f"lg_{name}.dat", ["frequency", "t"], [FREQ, gain])
        assert loopgain.main(["--dir", str(tmp_path)]) == 0
        out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        worst, _ = exact_margin(1e4, 1e3, 12e6)
        assert float(out["pm1_deg"]) == pytest.approx(worst, abs=0.3)
        assert float(out["pm_cm_deg"]) == pytest.approx(worst, abs=0.3)
        assert float(out["pm2_deg"]) > float(out["pm1_deg"]) + 10


def test_missing_group_fails(tmp_path):
    write(tmp_path / "lg_int1_p1.dat", ["frequency", "t"], [FREQ, poles(1e4, 1e3, 40e6)])
    assert loopgain.main(["--dir", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "lg_int1_p1.dat").write_text(" frequency t t\n 1e3 x 0\n")
    assert loopgain.main(["--dir", str(tmp_path)]) == 1


def test_real_column_fails(tmp_path):
    write(tmp_path / "lg_int1_p1.dat", ["frequency", "t"], [FREQ, np.abs(poles(1e4, 1e3))])
    assert loopgain.main(["--dir", str(tmp_path)]) == 1
