import math

import numpy as np
import pytest

from meas import settle
from meas.wave import MeasureError
from helpers import write

RISE, FALL = 150e-9, 1150e-9


def waveform(step=0.4, tau=3e-9, tail=0.0, tail_tau=60e-9, width=47e-9):
    time = np.linspace(0, 1200e-9, 240001)
    phase = np.where(((time > 50e-9) & (time < 50e-9 + width)) | ((time > RISE) & (time < FALL)), 1.8, 0.0)
    start = -step / 2
    after = np.clip(time - RISE, 0, None)
    output = np.where(time < RISE, start, start + step - step * np.exp(-after / tau) - tail * np.exp(-after / tail_tau))
    output = output + tail * (time >= FALL) * 0
    return time, output, phase


def test_exponential_known_answer_both_signs():
    for step in (0.4, -0.4):
        settled, measured, _, window = settle.settle_time(*waveform(step=step))
        assert settled == pytest.approx(3e-9 * math.log(0.4 / 0.0002), abs=0.05e-9)
        assert measured == pytest.approx(step, rel=1e-3)
        assert window == pytest.approx(47e-9, abs=0.05e-9)


def test_slow_tail_fails_against_stretched_final():
    settled, *_ = settle.settle_time(*waveform(tail=0.8e-3))
    assert settled == pytest.approx(47e-9, abs=0.05e-9)


def test_twice_the_time_constant_doubles():
    fast, *_ = settle.settle_time(*waveform(tau=2e-9))
    slow, *_ = settle.settle_time(*waveform(tau=4e-9))
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_step_that_does_not_move_fails():
    with pytest.raises(MeasureError, match="not 400 mV"):
        settle.settle_time(*waveform(step=0.001))


def test_half_step_fails():
    with pytest.raises(MeasureError, match="not 400 mV"):
        settle.settle_time(*waveform(step=0.2))


def test_unstretched_phase_fails():
    time, output, _ = waveform()
    phase = np.where(((time > 50e-9) & (time < 97e-9)) | ((time > RISE) & (time < RISE + 47e-9)), 1.8, 0.0)
    with pytest.raises(MeasureError):
        settle.settle_time(time, output, phase)


def test_main_reads_file_and_fails_on_missing(tmp_path, capsys):
    time, output, phase = waveform()
    write(tmp_path / "settle.dat", ["time", "y1", "p2"], [time[::20], output[::20], phase[::20]])
    assert settle.main(["--dir", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["t_settle_ns"]) == pytest.approx(22.8, abs=0.1)
    assert settle.main(["--dir", str(tmp_path / "absent")]) == 1
    (tmp_path / "settle.dat").write_text(" time y1 p2\n 0 0\n")
    assert settle.main(["--dir", str(tmp_path)]) == 1
