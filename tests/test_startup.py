import numpy as np
import pytest

from meas import startup
from helpers import write

STEP, PERIOD = 0.5e-9, 100e-9
# each phase falls half a step after its last high point; the reads are 1 ns earlier still
P1_READ, P2_READ = 47.75e-9, 97.75e-9


def waves(end=5e-6):
    time = np.arange(0, end + STEP / 2, STEP)
    phase = (time % PERIOD) / PERIOD
    p1 = np.where((phase > 0.01) & (phase < 0.49), 1.8, 0.0)
    p2 = np.where((phase > 0.51) & (phase < 0.99), 1.8, 0.0)
    return time, p1, p2


def folder(tmp_path, time, p1, p2, cm1, cm2):
    write(tmp_path / "startup.dat", ["time", "p1", "p2", "cm1", "cm2"], [time, p1, p2, cm1, cm2])
    return ["--dir", str(tmp_path), "--case", "startup.dat", "1e-6", "-"]


def figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def measured(tmp_path, capsys, *waveforms):
    assert startup.main(folder(tmp_path, *waveforms)) == 0
    return figures(capsys)


def test_known_time_on_either_integrator(tmp_path, capsys):
    time, p1, p2 = waves()
    late = np.where(time < 2.03e-6, 0.05, 0.005)
    quiet = np.full_like(time, 0.001)
    for cm1, cm2 in ((late, quiet), (quiet, -late)):
        out = measured(tmp_path, capsys, time, p1, p2, cm1, cm2)
        assert out["t_us"] == pytest.approx((2.0e-6 + P1_READ - 1e-6) * 1e6, abs=1e-5)
        assert out["cm_end_mv"] == pytest.approx(5.0, rel=1e-3)


def test_spike_counts_only_where_sampled(tmp_path, capsys):
    time, p1, p2 = waves()
    base = np.where(time < 1.2e-6, 0.05, 0.002)
    between = base + np.where((time > 3.02e-6) & (time < 3.03e-6), 0.04, 0.0)
    short = measured(tmp_path, capsys, time, p1, p2, between, base)["t_us"]
    assert short < 0.3
    fall = 3.0e-6 + P1_READ
    on_read = base + np.where((time > fall - 3e-9) & (time < fall + 3e-9), -0.04, 0.0)
    out = measured(tmp_path, capsys, time, p1, p2, on_read, base)
    assert out["t_us"] == pytest.approx((3.0e-6 + P2_READ - 1e-6) * 1e6, abs=1e-5)
    assert out["ripple_mv"] == pytest.approx(0.0, abs=1e-6)


def test_ripple_is_the_worst_of_both(tmp_path, capsys):
    time, p1, p2 = waves()
    small = 0.002 * np.sin(2 * np.pi * time / PERIOD)
    large = 0.003 * np.sin(2 * np.pi * time / PERIOD)
    for cm1, cm2 in ((small, large), (large, small)):
        assert measured(tmp_path, capsys, time, p1, p2, cm1, cm2)["ripple_mv"] == pytest.approx(6.0, rel=1e-2)


def test_never_settling_fails(tmp_path):
    time, p1, p2 = waves()
    stuck = np.full_like(time, 0.021)
    assert startup.main(folder(tmp_path, time, p1, p2, stuck, -stuck)) == 1


def test_no_clock_fails(tmp_path):
    time, p1, p2 = waves()
    still = np.zeros_like(time)
    assert startup.main(folder(tmp_path, time, still, still, still, still)) == 1


def test_missing_input_fails(tmp_path):
    time, p1, p2 = waves()
    write(tmp_path / "startup.dat", ["time", "p1", "p2", "cm1"], [time, p1, p2, p1 * 0])
    case = ["--case", "startup.dat", "1e-6", "-"]
    assert startup.main(["--dir", str(tmp_path), *case]) == 1
    assert startup.main(["--dir", str(tmp_path / "none"), *case]) == 1
    (tmp_path / "startup.dat").write_text(" time p1\n 0 x\n")
    assert startup.main(["--dir", str(tmp_path), *case]) == 1


def test_every_case_is_printed_and_a_bad_one_fails_all(tmp_path, capsys):
    time, p1, p2 = waves()
    early = np.where(time < 1.5e-6, 0.05, 0.002)
    late = np.where(time < 3.5e-6, 0.05, 0.002)
    write(tmp_path / "a.dat", ["time", "p1", "p2", "cm1", "cm2"], [time, p1, p2, early, early])
    write(tmp_path / "b.dat", ["time", "p1", "p2", "cm1", "cm2"], [time, p1, p2, late, early])
    both = ["--dir", str(tmp_path), "--case", "a.dat", "1e-6", "-", "--case", "b.dat", "3e-6", "late_"]
    assert startup.main(both) == 0
    out = figures(capsys)
    assert out["t_us"] == pytest.approx((1.5e-6 + P1_READ - 1e-6) * 1e6, abs=1e-5)
    assert out["late_t_us"] == pytest.approx((3.5e-6 + P1_READ - 3e-6) * 1e6, abs=1e-5)
    assert startup.main([*both, "--case", "none.dat", "1e-6", "x_"]) == 1
    assert startup.main(["--dir", str(tmp_path), "--case", "a.dat", "soon", "-"]) == 1
