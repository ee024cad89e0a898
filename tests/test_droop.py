import numpy as np
import pytest

from meas import droop, sinc3
from meas.wave import MeasureError

FORMULA_DB = 60 * np.log10(np.sin(np.pi * 78125 * 64 / 10e6) / (64 * np.sin(np.pi * 78125 / 10e6)))


def impulse_words(kernel=None, delay=0):
    """Words of the impulse run through a decimator of the given kernel, registered `delay` clocks late."""
    bits, positions, directions = droop.impulse_stream()
    taps = sinc3.kernel() if kernel is None else kernel
    full = np.convolve(2 * bits - 1, taps)
    clocks = sinc3.word_clocks(len(bits) // 64)
    sums = full[clocks - sinc3.PIPELINE - 1]
    return clocks + delay, np.clip(sums >> 3, -32768, 32767), positions, directions


def write(path, clocks, codes):
    path.write_text("".join(f"{clock} {code}\n" for clock, code in zip(clocks, codes)))
    return path


def test_stream_flips_every_phase_both_ways():
    bits, positions, directions = droop.impulse_stream()
    assert set(bits.tolist()) == {0, 1}
    assert len(positions) == 128
    for sign in (1, -1):
        assert sorted((positions[directions == sign] + 1) % 64) == list(range(64))


def test_golden_taps_droop_and_latency():
    clocks, codes, positions, directions = impulse_words()
    taps = droop.taps(clocks, codes, positions, directions)
    assert np.max(np.abs(taps[3:193] - sinc3.kernel())) <= 1
    assert np.all(taps[:3] == 0) and np.all(taps[193:] == 0)
    assert abs(taps.sum() - 2**18) <= 190
    assert sinc3.gain_db(droop.EDGE, taps)[0] == pytest.approx(FORMULA_DB, abs=1e-3)
    assert droop.latency(taps) == pytest.approx(97.5, abs=1e-3)


def test_half_the_ratio_moves_the_droop():
    clocks, codes, positions, directions = impulse_words(kernel=sinc3.kernel(ratio=32) * 8)
    taps = droop.taps(clocks, codes, positions, directions)
    assert abs(sinc3.gain_db(droop.EDGE, taps)[0] - FORMULA_DB) > 8


def test_doubled_codes_double_the_gain():
    clocks, codes, positions, directions = impulse_words()
    taps = droop.taps(clocks, 2 * codes, positions, directions)
    assert taps.sum() == pytest.approx(2**19, abs=400)


def test_a_late_register_shows_in_the_latency():
    clocks, codes, positions, directions = impulse_words(delay=1)
    assert droop.latency(droop.taps(clocks, codes, positions, directions)) == pytest.approx(98.5, abs=1e-3)


def test_swapped_sign_fails():
    clocks, codes, positions, directions = impulse_words()
    taps = droop.taps(clocks, -codes, positions, directions)
    with pytest.raises(MeasureError, match="no positive DC gain"):
        droop.latency(taps)


def test_missing_word_fails():
    clocks, codes, positions, directions = impulse_words()
    keep = np.arange(len(codes)) != 300
    with pytest.raises(MeasureError, match="no word"):
        droop.taps(clocks[keep], codes[keep], positions, directions)


def test_long_response_fails():
    clocks, codes, positions, directions = impulse_words(kernel=np.convolve(sinc3.kernel(), np.ones(80, dtype=np.int64)) // 80)
    with pytest.raises(MeasureError, match="longer than 256"):
        droop.taps(clocks, codes, positions, directions)


def test_main_prints_figures_and_table(tmp_path, capsys):
    clocks, codes, _, _ = impulse_words()
    path = write(tmp_path / "impulse.words", clocks, codes)
    assert droop.main([str(path), "--table"]) == 0
    out = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in out if " = " in line)
    assert float(figures["droop_db"]) == pytest.approx(FORMULA_DB, abs=1e-3)
    assert float(figures["latency_clocks"]) == pytest.approx(97.5, abs=1e-3)
    rows = [line for line in out if line.startswith("| ") and line[2].isdigit()]
    assert len(rows) == 17
    assert rows[8].startswith("| 78.125 | -11.765 |")
    assert rows[-1].endswith("| null | null |")


def test_main_fails_on_missing_and_garbled_files(tmp_path, capsys):
    assert droop.main([str(tmp_path / "none.words")]) == 1
    clocks, codes, _, _ = impulse_words()
    path = write(tmp_path / "impulse.words", clocks, codes)
    path.write_text(path.read_text().replace("\n", "\n64 x\n", 1))
    assert droop.main([str(path)]) == 1
    assert "error" in capsys.readouterr().err
