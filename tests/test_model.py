import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import dcest, sndr

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NOMINAL = ROOT / "model" / "nominal.params"
KEYS = ["fs_hz", "fullscale_v", "band_hz", "a1", "a2", "g", "transfer1", "transfer2", "tau1_s", "slew1_vps",
        "tau2_s", "slew2_vps", "t_int_s", "comp_offset_v", "comp_hysteresis_v", "noise_inband_vrms", "seed"]
FS, A1, A2, G = 0.3, 0.4, 0.25, 2.5e-3


@pytest.fixture(scope="session")
def bench(tmp_path_factory):
    """The model and its testbench, built as the interface builds them."""
    build = tmp_path_factory.mktemp("model") / "caelum_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), str(ROOT / "model/caelum_model.sv"),
                    str(ROOT / "model/caelum_tb.sv")], check=True)
    return build


def params(path, drop=(), **changes):
    """The nominal parameter file, with values changed or keys dropped."""
    values = {}
    for line in NOMINAL.read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            values[words[0]] = words[1]
    for name in ("transfer1", "transfer2"):
        values[name] = str(NOMINAL.parent / values[name])
    values.update({name: str(value) for name, value in changes.items()})
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items() if name not in drop))
    return path


def table(path, rows):
    path.write_text("".join(f"{out} {gain}\n" for out, gain in rows))
    return path


def simulate(bench, params_path, inputs, folder):
    """(return code, log, d as +-1, y1, y2) of one model run."""
    if not isinstance(inputs, Path):
        inputs = write_input(folder / "input.txt", inputs)
    out = folder / "out.txt"
    out.unlink(missing_ok=True)
    done = subprocess.run(["vvp", str(bench), f"+params={params_path}", f"+input={inputs}", f"+out={out}"],
                          capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        return done.returncode or 1, done.stdout + done.stderr, None, None, None
    bits, y1, y2 = sndr.read_record(out)
    return 0, done.stdout + done.stderr, bits, y1, y2


def write_input(path, values):
    path.write_text("".join(f"{value:.9e}\n" for value in values))
    return path


def tone_sndr(bench, tmp_path, level=-6, tone_bin=107, **changes):
    inputs = tmp_path / "tone.txt"
    sndr.tone_input(inputs, level, tone_bin)
    code, log, bits, y1, y2 = simulate(bench, params(tmp_path / "run.params", **changes), inputs, tmp_path)
    assert code == 0, log
    return sndr.sndr(bits[sndr.SKIP : sndr.SKIP + sndr.POINTS], tone_bin=tone_bin), sndr.peak_state(y1, y2)


def test_nominal_sndr_at_minus_6_dbfs(bench, tmp_path):
    found, peak = tone_sndr(bench, tmp_path)
    print(f"nominal, -6 dBFS, bin 107: sndr_db = {found:.2f}, peak_state_v = {peak:.4f}")
    assert 72.0 < found < 74.5
    assert 0.2 < peak < 0.4


def test_resonator_of_the_wrong_sign_falls(bench, tmp_path):
    nominal, _ = tone_sndr(bench, tmp_path)
    wrong, _ = tone_sndr(bench, tmp_path, g=-G)
    print(f"-6 dBFS, bin 107: g = +{G}: {nominal:.2f} dB, g = -{G}: {wrong:.2f} dB")
    assert wrong < nominal - 4
    assert 64 < wrong < 68


def test_stable_at_minus_3_dbfs(bench, tmp_path):
    _, peak = tone_sndr(bench, tmp_path, level=-3)
    print(f"nominal, -3 dBFS, bin 107: peak_state_v = {peak:.4f}")
    assert 0.3 < peak < 0.5


def test_noise_is_sized_in_band(bench, tmp_path):
    # 100 uV in band against a -6 dBFS tone and about 24 uV of quantisation noise: about 60.3 dB
    noisy, _ = tone_sndr(bench, tmp_path, noise_inband_vrms=100e-6)
    assert noisy == pytest.approx(60.3, abs=1.0)


def test_noise_samples_are_white_with_the_per_sample_sigma(bench, tmp_path):
    cycles = 65536
    inputs = write_input(tmp_path / "zero.txt", np.zeros(cycles))
    code, log, bits, y1, y2 = simulate(bench, params(tmp_path / "n.params", noise_inband_vrms=50e-6, seed=11),
                                       inputs, tmp_path)
    assert code == 0, log
    noise = (y1[1:] - y1[:-1] + G * y2[:-1]) / A1 + FS * bits[:-1]
    sigma = 50e-6 * math.sqrt(64)
    assert np.std(noise) == pytest.approx(sigma, rel=0.02)
    assert abs(np.mean(noise)) < 0.02 * sigma
    assert abs(np.corrcoef(noise[1:], noise[:-1])[0, 1]) < 0.02
    spectrum = np.abs(np.fft.rfft(noise)) ** 2 / len(noise) ** 2 * 2
    edge = int(78125 * len(noise) / 10e6)
    assert math.sqrt(spectrum[1 : edge + 1].sum()) == pytest.approx(50e-6, rel=0.06)


def test_seed_repeats_and_differs(bench, tmp_path):
    inputs = write_input(tmp_path / "dc.txt", np.full(2000, 0.05))
    runs = []
    for seed in (3, 3, 4):
        code, log, _, y1, _ = simulate(bench, params(tmp_path / "s.params", noise_inband_vrms=20e-6, seed=seed),
                                       inputs, tmp_path)
        assert code == 0, log
        runs.append(y1)
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])


@pytest.mark.parametrize("level", [0.15, -0.15])
def test_dc_recovery_matches_the_transistor_definition(bench, tmp_path, level):
    code, log, bits, y1, y2 = simulate(bench, params(tmp_path / "dc.params"), np.full(16 + 128 + 1, level), tmp_path)
    assert code == 0, log
    found = dcest.recover(bits[16:144], y1[16:145], A1, FS)
    assert abs(found - level) < 0.001 * FS
    # the rest is the resonator term, (g / a1) mean(y2), as the transistor estimate states
    assert found + G / A1 * np.mean(y2[16:144]) == pytest.approx(level, abs=2e-6)


@pytest.mark.parametrize("level", [1.2 * FS, -1.2 * FS])
def test_over_range_saturates_at_the_measured_limits(bench, tmp_path, capsys, level):
    wide = params(tmp_path / "wide.params")
    code, log, _, y1, y2 = simulate(bench, wide, np.full(3000, level), tmp_path)
    assert code == 0, log
    assert sndr.main([str(tmp_path / "out.txt")]) == 0
    printed = capsys.readouterr().out.split()
    assert printed[:2] == ["peak_state_v", "="]
    assert 0.5 < float(printed[2]) <= 1.2 + 1e-9

    limits = table(tmp_path / "narrow.transfer", [(-0.8, 1e6), (0.0, 1e6), (1.0, 1e6)])
    narrow = params(tmp_path / "narrow.params", transfer1=limits, transfer2=limits)
    code, log, _, y1, y2 = simulate(bench, narrow, np.full(3000, level), tmp_path)
    assert code == 0, log
    for state in (y1, y2):
        assert -0.8 <= np.min(state) and np.max(state) <= 1.0
        assert (np.max(state) if level > 0 else np.min(state)) == (1.0 if level > 0 else -0.8)


def settle(step, tau, slew, t_int):
    size = abs(step)
    if size <= slew * tau:
        return step * (1 - math.exp(-t_int / tau))
    t_slew = (size - slew * tau) / slew
    size = slew * t_int if t_slew >= t_int else size - slew * tau * math.exp(-(t_int - t_slew) / tau)
    return math.copysign(size, step)


def reference(values, tables, inputs):
    """The loop's equations, written out again, with no noise."""
    a1, a2, g, fs = values["a1"], values["a2"], values["g"], values["fullscale_v"]
    offset, hysteresis, t_int = values["comp_offset_v"], values["comp_hysteresis_v"], values["t_int_s"]
    y1 = y2 = 0.0
    d = -1
    rows = []
    for x in inputs:
        d = 1 if y2 > offset - d * hysteresis / 2 else -1
        rows.append((d, y1, y2))
        leak1 = (a1 + abs(g)) / np.interp(y1, *tables[0])
        leak2 = a2 / np.interp(y2, *tables[1])
        step1 = a1 * (x - d * fs) - g * y2 - leak1 * y1
        step2 = a2 * (y1 - d * fs) - leak2 * y2
        y1, y2 = (np.clip(y1 + settle(step1, values["tau1_s"], values["slew1_vps"], t_int), *tables[0][0][[0, -1]]),
                  np.clip(y2 + settle(step2, values["tau2_s"], values["slew2_vps"], t_int), *tables[1][0][[0, -1]]))
    return np.array(rows)


def read_case():
    values = {}
    for line in (CASES / "model_nonideal.params").read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            values[words[0]] = words[1]
    tables = [np.loadtxt(CASES / values.pop(name)).T for name in ("transfer1", "transfer2")]
    return {name: float(value) for name, value in values.items()}, tables


def test_every_nonideality_as_the_equations(bench, tmp_path):
    values, tables = read_case()
    cycles = 400
    inputs = write_input(tmp_path / "tone.txt", 0.3 * np.sin(2 * np.pi * 7 * np.arange(cycles) / cycles))
    code, log, bits, y1, y2 = simulate(bench, CASES / "model_nonideal.params", inputs, tmp_path)
    assert code == 0, log
    expected = reference(values, tables, np.loadtxt(inputs))
    assert np.array_equal(bits, expected[:, 0])
    assert np.allclose(y1, expected[:, 1], rtol=0, atol=1e-10)
    assert np.allclose(y2, expected[:, 2], rtol=0, atol=1e-10)

    # the case reaches each term: saturation, slewing, hysteresis and offset
    assert np.any(np.isclose(np.abs(y1), 0.45))
    assert np.max(np.abs(np.diff(y2))) > values["slew2_vps"] * values["tau2_s"]
    plain = np.where(y2 > values["comp_offset_v"], 1, -1)
    assert np.any(plain != bits)
    assert np.any(np.where(y2 > 0, 1, -1) != plain)


def test_first_steps_by_hand(bench, tmp_path):
    # d[0] = -1 from y2 = 0, so the first step of int1 is a1 (u + fs) = 0.12 V at u = 0
    cases = [
        (dict(tau1_s=45e-9), 0.12 * (1 - math.exp(-1))),
        (dict(slew1_vps=1e6), 1e6 * 45e-9),
        (dict(tau1_s=5e-9, slew1_vps=1e7), 0.12 - 0.05 * math.exp(-(45 - 7) / 5)),
    ]
    for changes, first in cases:
        code, log, _, y1, y2 = simulate(bench, params(tmp_path / "h.params", **changes), np.zeros(3), tmp_path)
        assert code == 0, log
        assert y1[1] == pytest.approx(first, rel=1e-6)
        assert y2[1] == pytest.approx(A2 * FS, rel=1e-6)

    # finite gain: a flat gain of 100 leaks (a1 + g) / 100 of y1 in the second step
    code, log, bits, y1, y2 = simulate(bench, params(tmp_path / "h.params", transfer1=table(
        tmp_path / "low.transfer", [(-1.2, 100), (1.2, 100)])), np.zeros(3), tmp_path)
    assert code == 0, log
    d1 = bits[1]
    assert y1[2] == pytest.approx(y1[1] * (1 - (A1 + G) / 100) + A1 * (0 - d1 * FS) - G * y2[1], rel=1e-9)


@pytest.mark.parametrize("key", KEYS)
def test_missing_key_fails(bench, tmp_path, key):
    code, log, *_ = simulate(bench, params(tmp_path / "p.params", drop=(key,)), np.zeros(4), tmp_path)
    assert code != 0
    assert f"no {key}" in log


@pytest.mark.parametrize("line", ["a1", "a1 0.4 0.5", "a1 0.4x", "a1 four", "seed 1.5", "a1 -0.4", "tau1_s 0",
                                  "noise_inband_vrms -1e-6", "fs_hz 100e3"])
def test_bad_parameter_line_fails(bench, tmp_path, line):
    path = params(tmp_path / "p.params", drop=(line.split()[0],))
    path.write_text(path.read_text() + line + "\n")
    code, log, *_ = simulate(bench, path, np.zeros(4), tmp_path)
    assert code != 0, log


def test_unknown_key_fails(bench, tmp_path):
    path = params(tmp_path / "p.params")
    path.write_text(path.read_text() + "gain 3\n")
    code, log, *_ = simulate(bench, path, np.zeros(4), tmp_path)
    assert code != 0 and "unknown parameter gain" in log


def test_repeated_key_fails(bench, tmp_path):
    path = params(tmp_path / "p.params")
    path.write_text(path.read_text() + "g 2.5e-3\n")
    code, log, *_ = simulate(bench, path, np.zeros(4), tmp_path)
    assert code != 0 and "twice" in log


@pytest.mark.parametrize("rows", ["-1.2 1e6\n", "-1.2 1e6\n1.2\n", "-1.2 1e6\n1.2 big\n", "1.2 1e6\n-1.2 1e6\n",
                                  "-1.2 1e6\n1.2 0\n", "0.1 1e6\n1.2 1e6\n", ""])
def test_bad_transfer_table_fails(bench, tmp_path, rows):
    (tmp_path / "bad.transfer").write_text(rows)
    code, log, *_ = simulate(bench, params(tmp_path / "p.params", transfer2=tmp_path / "bad.transfer"),
                             np.zeros(4), tmp_path)
    assert code != 0, log


def test_missing_files_fail(bench, tmp_path):
    code, log, *_ = simulate(bench, params(tmp_path / "p.params", transfer1=tmp_path / "none"), np.zeros(4), tmp_path)
    assert code != 0
    code, log, *_ = simulate(bench, tmp_path / "none.params", np.zeros(4), tmp_path)
    assert code != 0
    code, log, *_ = simulate(bench, params(tmp_path / "p.params"), tmp_path / "none.txt", tmp_path)
    assert code != 0


@pytest.mark.parametrize("text", ["", "0.1\n0.2 0.3\n", "0.1\nvolts\n", "0.1\n\n0.2\n"])
def test_bad_input_fails(bench, tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    code, log, *_ = simulate(bench, params(tmp_path / "p.params"), tmp_path / "bad.txt", tmp_path)
    assert code != 0, log


def test_relative_table_is_taken_beside_the_parameter_file(bench, tmp_path):
    table(tmp_path / "near.transfer", [(-1.2, 1e6), (1.2, 1e6)])
    code, log, *_ = simulate(bench, params(tmp_path / "p.params", transfer1="near.transfer",
                                           transfer2="near.transfer"), np.zeros(4), tmp_path)
    assert code == 0, log
