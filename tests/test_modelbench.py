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


def test_noise_seeds_are_fixed_and_apart_for_each_sign_off_seed():
    assert modelbench.noise_seeds(1) == [1, 2, 3, 4]
    assert modelbench.noise_seeds(2) == [5, 6, 7, 8]
    assert modelbench.noise_seeds(3, count=2) == [5, 6]
    with pytest.raises(MeasureError):
        modelbench.noise_seeds(0)


@pytest.mark.parametrize("found", [[72.4, 71.1, 72.9, 71.8], [71.8, 72.9, 71.1, 72.4]])
def test_the_sndr_row_takes_the_least_seed(monkeypatch, capsys, tmp_path, found):
    monkeypatch.setattr(modelbench, "seeded_sndr", lambda folder, seeded, pool=None: list(found))
    params = modelbench.write_parameters(tmp_path, parameters(), tables(), 1)
    modelbench.model_bench(tmp_path, params, [params] * 4)
    lines = capsys.readouterr().out.splitlines()
    assert "sndr_db = 71.1" in lines
    for index, value in enumerate(found, 1):
        assert f"sndr_seed{index}_db = {value:.4g}" in lines


def test_seeded_records_differ_by_their_noise_only(tmp_path):
    seeded = [modelbench.write_parameters(tmp_path, parameters(noise_inband_vrms=40e-6), tables(), seed, f"s{seed}")
              for seed in (1, 2, 1)]
    found = modelbench.seeded_sndr(tmp_path, seeded)
    assert len(found) == 3
    assert found[0] == found[2]
    assert found[0] != found[1]
    assert all(60 < value < 75 for value in found)
    quiet = modelbench.write_parameters(tmp_path, parameters(noise_inband_vrms=0.0), tables(), 1, "quiet")
    assert modelbench.seeded_sndr(tmp_path, [quiet])[0] > max(found) + 1


def test_a_failed_seed_fails_the_bench(tmp_path):
    good = modelbench.write_parameters(tmp_path, parameters(), tables(), 1, "good")
    bad = modelbench.write_parameters(tmp_path, parameters(tau1_s=-1.0), tables(), 2, "bad")
    with pytest.raises(MeasureError):
        modelbench.seeded_sndr(tmp_path, [good, bad])
