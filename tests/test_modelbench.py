import numpy as np
import pytest

from meas import modelbench
from meas.wave import MeasureError


def parameters(**changes):
    values = {"fs_hz": 10e6, "fullscale_v": 0.3, "band_hz": 78125.0, "a1": 0.4, "a2": 0.25, "g": 2.5e-3,
              "tau1_s": 3e-9, "slew1_vps": 40e6, "tau2_s": 4e-9, "slew2_vps": 20e6, "t_int_s": 47e-9,
              "comp_offset_v": 0.0, "comp_hysteresis_v": 0.0, "noise_inband_vrms": 10e-6}
    values.update(changes)
    return values


def tables(saturation=1.2):
    row = np.array([[-saturation, 3e4], [0.0, 3e4], [saturation, 3e4]])
    return row, row.copy()


def test_written_parameters_run_the_model(tmp_path):
    params = modelbench.write_parameters(tmp_path, parameters(), tables(), 1)
    text = params.read_text()
    for key in ("transfer1", "transfer2", "seed", "noise_inband_vrms", "a1"):
        assert f"\n{key} " in "\n" + text
    (tmp_path / "dc.in").write_text("0.15\n" * 300)
    bits, y1, y2 = modelbench.simulate(tmp_path, params, "dc")
    assert len(bits) == 300
    assert np.mean(bits[100:]) == pytest.approx(0.5, abs=0.02)


def test_resonator_sign_reaches_the_model(tmp_path):
    (tmp_path / "right").mkdir()
    (tmp_path / "wrong").mkdir()
    wrong = modelbench.write_parameters(tmp_path / "wrong", parameters(noise_inband_vrms=0.0, g=-2.5e-3), tables(), 1)
    right = modelbench.write_parameters(tmp_path / "right", parameters(noise_inband_vrms=0.0), tables(), 1)
    found = {}
    for name, params in (("right", right), ("wrong", wrong)):
        folder = params.parent
        modelbench.spectrum.tone_input(folder / "tone.in", -6.0, modelbench.TONE_BIN)
        bits, _, _ = modelbench.simulate(folder, params, "tone")
        found[name] = modelbench.spectrum.sndr(bits[modelbench.spectrum.SKIP:], tone_bin=modelbench.TONE_BIN)
    assert found["right"] > 71
    assert found["wrong"] < found["right"] - 4


def test_a_model_that_fails_is_an_error(tmp_path):
    params = modelbench.write_parameters(tmp_path, parameters(tau1_s=-1.0), tables(), 1)
    (tmp_path / "dc.in").write_text("0.0\n" * 10)
    with pytest.raises(MeasureError):
        modelbench.simulate(tmp_path, params, "dc")


@pytest.mark.parametrize("order", [(0.7, 0.2), (0.2, 0.7)])
def test_recovery_counts_to_the_last_cycle_outside_the_range(order):
    first, second = order
    y1 = np.zeros(100)
    y2 = np.zeros(100)
    y1[30] = first
    y2[45] = second
    assert modelbench.recovery(y1, y2, 20) == (11 if first > 0.5 else 26)
    assert modelbench.recovery(np.zeros(100), np.zeros(100), 20) == 0


def test_the_bench_needs_the_sign_off_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modelbench.main(["model"]) == 1
