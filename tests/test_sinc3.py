import numpy as np
import pytest

from meas import sinc3
from meas.wave import MeasureError
from helpers import loop_bits


def registers(bits, width=20):
    """Clock by clock, the RTL's integrators, combs and saturation in wrapping 20-bit arithmetic."""
    modulus, half = 1 << width, 1 << (width - 1)

    def wrap(value):
        return (value + half) % modulus - half

    integ1 = integ2 = integ3 = 0
    delays = [0, 0, 0]
    codes = []
    for clock, bit in enumerate(bits, 1):
        if clock % 64 == 0:
            comb1 = wrap(integ3 - delays[0])
            comb2 = wrap(comb1 - delays[1])
            comb3 = wrap(comb2 - delays[2])
            delays = [integ3, comb1, comb2]
            codes.append(min(max(comb3 >> 3, -32768), 32767))
        integ1, integ2, integ3 = wrap(integ1 + (1 if bit else -1)), wrap(integ2 + integ1), wrap(integ3 + integ2)
    return np.array(codes)


def pattern(ones, period, words=12):
    return np.tile(np.array([1] * ones + [0] * (period - ones)), words * 64 // period)


def test_kernel_gain_and_length():
    taps = sinc3.kernel()
    assert len(taps) == 190
    assert taps.sum() == 2**18
    assert taps.max() == 3072


def test_three_quarters_density_reads_16384():
    codes = sinc3.decimate(pattern(3, 4))
    assert np.all(codes[3:] == 16384)


def test_one_quarter_density_reads_minus_16384():
    codes = sinc3.decimate(pattern(1, 4))
    assert np.all(codes[3:] == -16384)


def test_half_density_reads_zero():
    assert np.all(sinc3.decimate(pattern(1, 2))[3:] == 0)


def test_seven_eighths_is_not_a_factor_of_two_off():
    codes = sinc3.decimate(pattern(7, 8))
    assert np.all(codes[3:] == 24576)


def test_full_scale_saturates_both_ways():
    assert np.all(sinc3.decimate(np.ones(640, dtype=int))[2:] == 32767)
    assert np.all(sinc3.decimate(np.zeros(640, dtype=int))[2:] == -32768)
    assert sinc3.sums(np.ones(640, dtype=int))[-1] == 2**18


def test_inverted_bits_swap_the_sign():
    bits = pattern(3, 4)
    assert np.all(sinc3.decimate(1 - bits)[3:] == -sinc3.decimate(bits)[3:])


def test_equal_to_the_register_recursion_on_loop_bits():
    rng = np.random.default_rng(7)
    inputs = np.concatenate([np.full(1500, 0.15), 0.2 * np.sin(2 * np.pi * np.arange(4000) / 700), rng.uniform(-0.25, 0.25, 2000)])
    bits = loop_bits(inputs)
    codes = sinc3.decimate(bits)
    assert len(codes) == len(bits) // 64
    assert np.array_equal(codes, registers(bits))


def test_equal_to_the_register_recursion_where_integrators_wrap():
    bits = np.ones(64 * 40, dtype=int)
    bits[::5] = 0
    assert np.array_equal(sinc3.decimate(bits), registers(bits))


def test_first_word_takes_bits_up_to_clock_61():
    base = pattern(1, 2, words=4)
    first = sinc3.decimate(base)[0]
    late = base.copy()
    late[61:64] ^= 1
    assert sinc3.decimate(late)[0] == first
    edge = base.copy()
    edge[60] ^= 1
    assert sinc3.decimate(edge)[0] != first


def test_partial_bits_make_no_word():
    assert len(sinc3.decimate(np.ones(127, dtype=int))) == 1


def test_droop_against_the_formula():
    for frequency in (78125.0, 10e3, 39062.5, 120e3):
        ratio = np.sin(np.pi * frequency * 64 / 10e6) / (64 * np.sin(np.pi * frequency / 10e6))
        assert sinc3.gain_db(frequency)[0] == pytest.approx(60 * np.log10(abs(ratio)), abs=1e-9)
    assert sinc3.gain_db(78125.0)[0] == pytest.approx(-11.7646, abs=1e-4)
    assert sinc3.gain_db(0.0)[0] == pytest.approx(0.0, abs=1e-12)
    assert sinc3.gain_db(156250.0)[0] < -150


def test_droop_of_other_orders_and_ratios_differs():
    second = np.convolve(np.ones(64), np.ones(64))
    assert sinc3.gain_db(78125.0, second)[0] == pytest.approx(2 / 3 * -11.7646, abs=1e-3)
    half = sinc3.kernel(ratio=32)
    assert abs(sinc3.gain_db(78125.0, half)[0] - sinc3.gain_db(78125.0)[0]) > 8


def test_bits_outside_zero_and_one_fail():
    with pytest.raises(MeasureError):
        sinc3.decimate(np.array([0, 1, 2]))


def test_read_bits(tmp_path):
    path = tmp_path / "a.bits"
    sinc3.write_bits(path, [1, 0, 1, 1])
    assert sinc3.read_bits(path).tolist() == [1, 0, 1, 1]
    with pytest.raises(MeasureError, match="no such file"):
        sinc3.read_bits(tmp_path / "none.bits")
    (tmp_path / "b.bits").write_text("1\n0\nx\n")
    with pytest.raises(MeasureError, match="not a bit"):
        sinc3.read_bits(tmp_path / "b.bits")
    (tmp_path / "c.bits").write_text("\n")
    with pytest.raises(MeasureError, match="no bits"):
        sinc3.read_bits(tmp_path / "c.bits")


def test_read_words(tmp_path):
    path = tmp_path / "a.words"
    path.write_text("64 100\n128 -32768\n")
    clocks, codes = sinc3.read_words(path)
    assert clocks.tolist() == [64, 128] and codes.tolist() == [100, -32768]
    with pytest.raises(MeasureError, match="no such file"):
        sinc3.read_words(tmp_path / "none.words")
    for text, match in (("64 x\n", "not a clock"), ("64 1 2\n", "not a clock"), ("64 40000\n", "outside 16 bits"),
                        ("128 1\n64 2\n", "do not rise"), ("", "no words")):
        path.write_text(text)
        with pytest.raises(MeasureError, match=match):
            sinc3.read_words(path)
