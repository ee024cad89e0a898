import math

import numpy as np
import pytest

from meas import noise
from helpers import write

FREQ = np.logspace(0, 9, 181)


def single_pole(f_cl):
    """Integral of 1/(1 + (f/f_cl)^2) from the band edge to the sweep's end."""
    return f_cl * (math.atan(1e9 / f_cl) - math.atan(78125 / f_cl))


def closed_loop(f_cl):
    return FREQ, 2.5 / (1 + 1j * FREQ / f_cl)


def test_white_density_known_answer():
    density = np.full_like(FREQ, 10e-9)
    ktc, in_band, folded, f_cl = noise.budget(FREQ, density, closed_loop(10e6), 2e-12, 27)
    assert math.sqrt(ktc) == pytest.approx(11.39e-6, rel=2e-3)
    assert in_band == pytest.approx(1e-16 * (78125 - 10), rel=1e-3)
    assert folded == pytest.approx(1e-16 * single_pole(10e6) / 64, rel=5e-3)
    assert f_cl == pytest.approx(10e6, rel=0.01)


def test_flicker_density_known_answer():
    density = np.sqrt(1e-12 / FREQ)
    _, in_band, _, _ = noise.budget(FREQ, density, closed_loop(10e6), 2e-12, 27)
    assert in_band == pytest.approx(1e-12 * math.log(78125 / 10), rel=2e-3)


def test_hot_and_small_cap_raise_ktc():
    density = np.full_like(FREQ, 1e-9)
    cold = noise.budget(FREQ, density, closed_loop(10e6), 2e-12, 27)[0]
    hot = noise.budget(FREQ, density, closed_loop(10e6), 2e-12, 125)[0]
    small = noise.budget(FREQ, density, closed_loop(10e6), 1e-12, 27)[0]
    assert hot / cold == pytest.approx(398.15 / 300.15, rel=1e-6)
    assert small / cold == pytest.approx(2, rel=1e-6)


def test_wider_loop_folds_more():
    density = np.full_like(FREQ, 10e-9)
    narrow = noise.budget(FREQ, density, closed_loop(5e6), 2e-12, 27)[2]
    wide = noise.budget(FREQ, density, closed_loop(10e6), 2e-12, 27)[2]
    assert wide / narrow == pytest.approx(single_pole(10e6) / single_pole(5e6), rel=5e-3)


def test_main_known_answer_and_failures(tmp_path, capsys):
    density = np.full_like(FREQ, 10e-9)
    write(tmp_path / "noise_in.dat", ["frequency", "inoise_spectrum"], [FREQ, density])
    write(tmp_path / "noise_cl.dat", ["frequency", "h"], [FREQ, closed_loop(10e6)[1]])
    (tmp_path / "run.log").write_text("cs1_pf = 2.0\n")
    assert noise.main(["--dir", str(tmp_path), "--temp", "27"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 / 128e-12 + 1e-16 * (78125 - 10) + 1e-16 * single_pole(10e6) / 64)
    assert float(out["in_uvrms"]) == pytest.approx(expected * 1e6, rel=2e-3)
    (tmp_path / "run.log").write_text("nothing here\n")
    assert noise.main(["--dir", str(tmp_path), "--temp", "27"]) == 1
    (tmp_path / "run.log").write_text("cs1_pf = 2.0\n")
    (tmp_path / "noise_cl.dat").unlink()
    assert noise.main(["--dir", str(tmp_path), "--temp", "27"]) == 1


def test_sweep_too_short_fails(tmp_path):
    short = FREQ[FREQ < 1e6]
    with pytest.raises(noise.MeasureError):
        noise.budget(short, np.full_like(short, 1e-8), closed_loop(10e6), 2e-12, 27)


def test_density_behind_a_notch_is_weighted_down():
    # the output density falls with a pole at 10 MHz while the loop's response has one at 1 MHz, so
    # the input-referred density rises ten-fold above 1 MHz: the weighted integral is that of the
    # output density, not of the rising input density
    transfer = closed_loop(1e6)[1]
    density = 10e-9 * abs(transfer[0]) / np.abs(transfer) / np.abs(1 + 1j * FREQ / 1e7)
    folded = noise.budget(FREQ, density, (FREQ, transfer), 2e-12, 27)[2]
    assert folded == pytest.approx(1e-16 * single_pole(1e7) / 64, rel=5e-3)


def test_output_noise_not_rolled_off_fails():
    flat = np.full(FREQ.shape, 2.5 + 0j)
    flat[-10:] = 2.5 / 5
    with pytest.raises(noise.MeasureError):
        noise.folded_power(FREQ, np.full_like(FREQ, 1e-8), (FREQ, flat))
