import numpy as np
import pytest

from meas import kick
from helpers import write

STEP, PERIOD, KICK = 0.5e-9, 100e-9, 1.56e-6


def waves(end=3.6e-6):
    time = np.arange(0, end + STEP / 2, STEP)
    phase = (time % PERIOD) / PERIOD
    p1 = np.where((phase > 0.01) & (phase < 0.49), 1.8, 0.0)
    return time, p1


def response(time, peak, held, back, base=0.002):
    """Rest; `peak` for 30 ns after the kick, `held` to 150 ns (the first read), `back` to 400 ns; rest."""
    cm = np.full_like(time, base)
    cm[(time >= KICK) & (time < KICK + 30e-9)] += peak
    cm[(time >= KICK + 30e-9) & (time < KICK + 150e-9)] += held
    cm[(time >= KICK + 150e-9) & (time < KICK + 400e-9)] += back
    return cm


def run(tmp_path, capsys, time, p1, cm, *extra):
    write(tmp_path / "kick.dat", ["time", "cm", "p1"], [time, cm, p1])
    code = kick.main([str(KICK), "--dir", str(tmp_path), *extra])
    out = capsys.readouterr().out
    return code, {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def test_known_undershoot_either_sign(tmp_path, capsys):
    time, p1 = waves()
    for sign in (1, -1):
        code, out = run(tmp_path, capsys, time, p1, response(time, sign * 0.03, sign * 0.01, -sign * 0.009))
        assert code == 0
        assert out["excursion_mv"] == pytest.approx(sign * 30.0, rel=1e-6)
        assert out["undershoot_pct"] == pytest.approx(30.0, rel=1e-6)


def test_same_side_return_is_no_undershoot(tmp_path, capsys):
    time, p1 = waves()
    code, out = run(tmp_path, capsys, time, p1, response(time, 0.03, 0.01, 0.004))
    assert code == 0
    assert out["undershoot_pct"] == 0.0


def test_excursion_only_before_the_first_read(tmp_path, capsys):
    time, p1 = waves()
    cm = response(time, 0.02, 0.01, -0.005)
    cm[(time >= KICK + 500e-9) & (time < KICK + 700e-9)] += 0.04
    code, out = run(tmp_path, capsys, time, p1, cm)
    assert code == 0
    assert out["excursion_mv"] == pytest.approx(20.0, rel=1e-6)
    assert out["undershoot_pct"] == pytest.approx(25.0, rel=1e-6)


def test_only_sampled_instants_count(tmp_path, capsys):
    time, p1 = waves()
    cm = response(time, 0.03, 0.01, -0.009)
    cm[(time > KICK + 600e-9) & (time < KICK + 610e-9)] -= 0.05
    code, out = run(tmp_path, capsys, time, p1, cm)
    assert code == 0
    assert out["undershoot_pct"] == pytest.approx(30.0, rel=1e-6)


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    time, p1 = waves()
    assert kick.main([str(KICK), "--dir", str(tmp_path)]) == 1
    write(tmp_path / "kick.dat", ["time", "cm"], [time, response(time, 0.03, 0.01, -0.009)])
    assert kick.main([str(KICK), "--dir", str(tmp_path)]) == 1
    (tmp_path / "kick.dat").write_text(" time cm p1\n 0 0.1 nan\n 1e-9 x 1.8\n")
    assert kick.main([str(KICK), "--dir", str(tmp_path)]) == 1
    code, _ = run(tmp_path, capsys, time, p1, response(time, 0.03, 0.01, -0.009))
    assert code == 0
    assert kick.main(["soon", "--dir", str(tmp_path)]) == 1


def test_no_kick_or_too_short_fails(tmp_path, capsys):
    time, p1 = waves()
    assert run(tmp_path, capsys, time, p1, response(time, 0.0, 0.0, 0.0))[0] == 1
    short, p1_short = waves(end=KICK + 500e-9)
    assert run(tmp_path, capsys, short, p1_short, response(short, 0.03, 0.01, -0.009))[0] == 1
    assert run(tmp_path, capsys, time, p1, response(time, 0.03, 0.01, -0.009), "--rest", "1e-7")[0] == 1
