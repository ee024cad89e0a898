from pathlib import Path

import numpy as np

from meas.wave import MeasureError

RATIO = 64
ORDER = 3
SHIFT = 3
CLOCK = 10e6
# clocks from the newest bit of a word to the clock that registers it
PIPELINE = 3
CODE_MAX = 2**15 - 1
CODE_MIN = -(2**15)


def kernel(ratio=RATIO, order=ORDER):
    taps = np.ones(1, dtype=np.int64)
    for _ in range(order):
        taps = np.convolve(taps, np.ones(ratio, dtype=np.int64))
    return taps


def signs(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be a list of 0 and 1")
    return 2 * bits.astype(np.int64) - 1


# one fir of the kernel instead of the rtl's integrators and combs; bits before reset
# count as zero, as the cleared integrators take them
def sums(bits):
    """Full-precision sums of the words the RTL registers over len(bits) clocks."""
    full = np.convolve(signs(bits), kernel())
    words = len(bits) // RATIO
    return full[RATIO * np.arange(1, words + 1) - PIPELINE - 1]


def decimate(bits):
    """Codes of the RTL, word m registered on clock 64 m after reset release, bits[i] sampled on clock i + 1."""
    return np.clip(sums(bits) >> SHIFT, CODE_MIN, CODE_MAX)


def word_clocks(count):
    return RATIO * np.arange(1, count + 1)


def response(frequencies, taps=None, clock=CLOCK):
    """Complex response of a tap set, normalised to its DC gain, at the bit clock."""
    taps = kernel() if taps is None else np.asarray(taps, dtype=float)
    total = float(np.sum(taps))
    if total == 0:
        raise MeasureError("taps sum to zero: no DC gain to normalise by")
    index = np.arange(len(taps))
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    return np.exp(-2j * np.pi * np.outer(frequencies, index) / clock) @ taps / total


def gain_db(frequencies, taps=None, clock=CLOCK):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(response(frequencies, taps, clock)))


def read_bits(path):
    """Bits, one 0 or 1 a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    words = path.read_text(errors="replace").split()
    if not words:
        raise MeasureError(f"{path}: no bits")
    bad = [word for word in words if word not in ("0", "1")]
    if bad:
        raise MeasureError(f"{path}: {bad[0]!r} is not a bit")
    return np.array([int(word) for word in words], dtype=np.int64)


def write_bits(path, bits):
    Path(path).write_text("".join(f"{int(bit)}\n" for bit in signs(bits) > 0))


def read_words(path):
    """(clocks, codes) of a words file, one "clock code" a line, as the decimator's testbench writes it."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    clocks, codes = [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            clock, code = int(fields[0]), int(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {line.strip()!r} is not a clock and a code") from None
        if not CODE_MIN <= code <= CODE_MAX:
            raise MeasureError(f"{path}:{number}: code {code} is outside 16 bits")
        clocks.append(clock)
        codes.append(code)
    if not codes:
        raise MeasureError(f"{path}: no words")
    clocks = np.array(clocks, dtype=np.int64)
    if np.any(np.diff(clocks) <= 0):
        raise MeasureError(f"{path}: clocks do not rise")
    return clocks, np.array(codes, dtype=np.int64)
