import argparse
import sys

import numpy as np

from meas import sinc3
from meas.wave import MeasureError, figure

SLOT = 384
OFFSET = 128
WINDOW = 256
QUIET = 320
EDGE = 78125.0
WORD_RATE = sinc3.CLOCK / sinc3.RATIO
TABLE = WORD_RATE / 16 * np.arange(17)


def impulse_stream(ratio=sinc3.RATIO):
    """(bits, positions, directions): lead-in slot, one slot a phase, a seam slot, the phases again, a tail slot.

    The pattern's parity swaps in the seam slot, so that each phase has a 0 to flip up in one half
    and a 1 to flip down in the other.
    """
    halves = ratio + 1
    index = np.arange((2 * halves + 1) * SLOT)
    parity = (index >= halves * SLOT + OFFSET).astype(np.int64)
    bits = (index + parity) % 2
    positions = np.array([(half * halves + phase + 1) * SLOT + OFFSET + phase for half in range(2) for phase in range(ratio)])
    directions = np.where(bits[positions] == 0, 1, -1)
    bits[positions] ^= 1
    return bits, positions, directions


# codes drop three bits of the sum, so a flip up reads floor(h / 4) and a flip down
# floor(-h / 4): 2 (up - down) is the tap, exact where h / 4 is whole, off by 1 elsewhere
def taps(clocks, codes, positions, directions, window=WINDOW, quiet=QUIET):
    """Impulse response by delay, from each phase's flip up and flip down."""
    clocks, codes = np.asarray(clocks), np.asarray(codes)
    up = np.full(window, np.nan)
    down = np.full(window, np.nan)
    for position, direction in zip(positions, directions):
        edge = position + 1
        delays = clocks - edge
        near = (delays >= 0) & (delays < window)
        target = up if direction > 0 else down
        if np.any(~np.isnan(target[delays[near]])):
            raise MeasureError(f"two words at the same delay for one direction (impulse at clock {edge})")
        target[delays[near]] = codes[near]
        after = (delays >= window) & (delays < quiet)
        if not np.any(after) and clocks[-1] >= edge + quiet:
            raise MeasureError(f"no word {window}-{quiet} clocks after the impulse at clock {edge}")
        if np.any(codes[after] != 0):
            raise MeasureError(f"the word {window}-{quiet} clocks after the impulse at clock {edge} is not zero: the response is longer than {window} clocks")
    if np.any(np.isnan(up)) or np.any(np.isnan(down)):
        missing = int(np.sum(np.isnan(up)) + np.sum(np.isnan(down)))
        raise MeasureError(f"{missing} delays below {window} clocks have no word: the words do not cover every phase")
    return 2 * (up - down)


def latency(response):
    """Group delay in clocks: the centroid of the impulse response."""
    total = float(np.sum(response))
    if total <= 0:
        raise MeasureError("the impulse response has no positive DC gain")
    return float(np.sum(np.arange(len(response)) * response) / total)


def decibels(value):
    # the null at the word rate comes out as rounding noise, far below anything measurable
    return "null" if value < -200 else f"{value:.3f}"


def measure(path):
    clocks, codes = sinc3.read_words(path)
    bits, positions, directions = impulse_stream()
    response = taps(clocks, codes, positions, directions)
    return response, float(sinc3.gain_db(EDGE, response)[0]), latency(response)


def main(argv=None):
    parser = argparse.ArgumentParser(description="decimator droop and latency from an impulse run")
    parser.add_argument("words", help="words file of the impulse run")
    parser.add_argument("--table", action="store_true", help="print the response to 156.25 kHz as a table")
    args = parser.parse_args(argv)
    try:
        response, droop, delay = measure(args.words)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figure("droop_db", droop, 5)
    figure("latency_clocks", delay, 5)
    if args.table:
        measured = sinc3.gain_db(TABLE, response)
        golden = sinc3.gain_db(TABLE)
        print("| f (kHz) | golden (dB) | RTL (dB) |")
        print("|---|---|---|")
        for frequency, one, two in zip(TABLE, golden, measured):
            print(f"| {frequency / 1e3:.3f} | {decibels(one)} | {decibels(two)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
