import math

import numpy as np
import pytest

from meas import sndr
from meas.wave import MeasureError

N = 2**16
CYCLES = np.arange(N)
AMPLITUDE = 0.5
# white noise whose rms up to 78.125 kHz puts the tone 80 dB above it
SIGMA = AMPLITUDE / math.sqrt(2) / math.sqrt(2 * 78125 / 10e6) / 1e4


def tone(bin_, amplitude=AMPLITUDE, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_ * CYCLES / N + phase)


def noise(seed):
    return np.random.default_rng(seed).normal(0, SIGMA, N)


def figures(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def write_out(path, bits, y1, y2):
    path.write_text("".join(f"{int(b > 0)} {one:.9e} {two:.9e}\n" for b, one, two in zip(bits, y1, y2)))
    return path


def modulated(cycles, bin_=107, level=0.5):
    """+-1 bits of a first-order loop on a tone, and its state."""
    state, bits, states = 0.0, [], []
    for k in range(cycles):
        states.append(state)
        bit = 1.0 if state >= 0 else -1.0
        bits.append(bit)
        state += level * math.sin(2 * np.pi * bin_ * k / N) - bit
    return np.array(bits), np.array(states)


def test_tone_over_a_white_floor():
    found = [sndr.sndr(tone(107) + noise(seed), tone_bin=107) for seed in range(8)]
    assert np.mean(found) == pytest.approx(80.0, abs=0.3)
    assert all(abs(value - 80.0) < 1.0 for value in found)


def test_wide_band_floor_is_tight():
    # 16384 bins of noise: the estimate's own scatter is about 0.03 dB
    expected = 10 * math.log10(AMPLITUDE**2 / 2 / (SIGMA**2 * 2 * 2.5e6 / 10e6))
    assert sndr.sndr(tone(107) + noise(1), band=2.5e6, tone_bin=107) == pytest.approx(expected, abs=0.1)


def test_twice_the_amplitude_reads_6_db_higher():
    floor = noise(2)
    low = sndr.sndr(tone(107) + floor, tone_bin=107)
    high = sndr.sndr(tone(107, 2 * AMPLITUDE) + floor, tone_bin=107)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.01)


def test_tone_off_its_bin_falls():
    on = sndr.sndr(tone(107) + noise(3), tone_bin=107)
    off = sndr.sndr(tone(107.5) + noise(3), tone_bin=107)
    assert on > 79
    assert off < on - 20


def test_dc_is_left_out():
    floor = noise(5)
    plain = sndr.sndr(tone(107) + floor, tone_bin=107)
    assert sndr.sndr(tone(107) + floor + 0.2, tone_bin=107) == pytest.approx(plain, abs=0.01)


def test_signal_is_the_tone_bin_plus_minus_3():
    floor = noise(6)
    near = sndr.sndr(tone(107) + tone(109, 0.01) + floor, tone_bin=107)
    far = sndr.sndr(tone(107) + tone(112, 0.01) + floor, tone_bin=107)
    assert near == pytest.approx(80.0, abs=1.0)
    assert far == pytest.approx(20 * math.log10(AMPLITUDE / 0.01), abs=0.1)


@pytest.mark.parametrize("bin_", [106, 107.5, None, True, 1, 5, 511, 601])
def test_bins_that_are_not_odd_or_in_band_are_refused(bin_):
    with pytest.raises(MeasureError):
        sndr.sndr(tone(107), tone_bin=bin_)


def test_tone_elsewhere_is_refused():
    with pytest.raises(MeasureError, match="largest in-band bin"):
        sndr.sndr(tone(201) + noise(4), tone_bin=107)


def test_peak_state_in_both_orders():
    assert sndr.peak_state(np.array([0.1, -0.4]), np.array([0.2, 0.3])) == 0.4
    assert sndr.peak_state(np.array([0.2, 0.3]), np.array([0.1, -0.4])) == 0.4
    assert sndr.peak_state(np.array([0.5, 0.1]), np.array([-0.2, 0.3])) == 0.5


def test_main_reads_the_model_output(tmp_path, capsys):
    bits, state = modulated(sndr.SKIP + N)
    y2 = 0.25 * state
    y2[100] = -0.61
    path = write_out(tmp_path / "out.txt", bits, state, y2)
    assert sndr.main([str(path), "--bin", "107"]) == 0
    found = figures(capsys)
    assert found["sndr_db"] == pytest.approx(sndr.sndr(bits[sndr.SKIP :], tone_bin=107), abs=0.01)
    assert 30 < found["sndr_db"] < 70
    assert found["peak_state_v"] == pytest.approx(max(0.61, np.max(np.abs(state))), rel=1e-3)


def test_main_reads_a_bit_file(tmp_path, capsys):
    bits, _ = modulated(sndr.SKIP + N)
    path = tmp_path / "bits.txt"
    path.write_text("".join(f"{int(b > 0)}\n" for b in bits))
    assert sndr.main([str(path), "--bin", "107"]) == 0
    found = figures(capsys)
    assert set(found) == {"sndr_db"}
    assert sndr.main([str(path)]) == 1


def test_tone_input_writes_the_level_and_bin(tmp_path):
    path = tmp_path / "input.txt"
    sndr.tone_input(path, -6, 107, skip=100)
    values = np.loadtxt(path)
    assert len(values) == 100 + N
    assert np.max(np.abs(values)) == pytest.approx(0.3 * 10 ** (-6 / 20), rel=1e-6)
    assert np.max(np.abs(values)) == pytest.approx(0.150, rel=0.003)
    assert int(np.argmax(np.abs(np.fft.rfft(values[100:])))) == 107
    with pytest.raises(MeasureError):
        sndr.tone_input(path, -6, 108)


@pytest.mark.parametrize("text", [None, "", "\n\n", "1 0.1 0.2\n2 0.1 0.2\n", "1 0.1 0.2\n0 volts 0.2\n",
                                  "1 0.1 0.2\n0 0.1\n", "1 0.1 0.2\n\n0 0.1 0.2\n", "1 0.1 0.2\n0 nan 0.2\n",
                                  "1 0.1\n0 0.2\n", "1\n0 0.1 0.2\n"])
def test_missing_empty_or_garbled_record_fails(tmp_path, text):
    path = tmp_path / "out.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError):
        sndr.read_record(path)
    assert sndr.main([str(path), "--bin", "107"]) == 1


def test_short_record_fails(tmp_path):
    bits, state = modulated(sndr.SKIP + N - 1)
    path = write_out(tmp_path / "out.txt", bits, state, state)
    assert sndr.main([str(path), "--bin", "107"]) == 1
