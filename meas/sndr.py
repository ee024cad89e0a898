import argparse
import math
import sys
from pathlib import Path

import numpy as np

from meas.wave import MeasureError, figure

FS_HZ = 10e6
BAND_HZ = 78.125e3
POINTS = 2**16
SKIP = 2048
DC_BINS = 3
SIGNAL_BINS = 3


def read_record(path):
    """(bits as +-1, y1, y2) from a model output file, or (bits, None, None) from a bit file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines()]
    if not rows or not any(rows):
        raise MeasureError(f"{path}: no data")
    width = len(rows[0])
    if width not in (1, 3):
        raise MeasureError(f"{path}:1: expected 'd y1 y2' or one bit")
    bits, states = [], []
    for number, words in enumerate(rows, 1):
        if len(words) != width:
            raise MeasureError(f"{path}:{number}: expected {width} columns, found {len(words)}")
        if words[0] not in ("0", "1"):
            raise MeasureError(f"{path}:{number}: bit '{words[0]}' is not 0 or 1")
        bits.append(1.0 if words[0] == "1" else -1.0)
        if width == 3:
            try:
                pair = [float(word) for word in words[1:]]
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable state") from None
            if not all(math.isfinite(value) for value in pair):
                raise MeasureError(f"{path}:{number}: state is nan or inf")
            states.append(pair)
    bits = np.array(bits)
    if width == 1:
        return bits, None, None
    states = np.array(states)
    return bits, states[:, 0], states[:, 1]


def power_spectrum(samples):
    """|FFT|^2 of the samples under a periodic Hann window, bins 0 to N/2."""
    samples = np.asarray(samples, dtype=float)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(len(samples)) / len(samples))
    return np.abs(np.fft.rfft(samples * window)) ** 2


def sndr(bits, fs=FS_HZ, band=BAND_HZ, tone_bin=None):
    """SNDR in dB of a record of +-1 bits (or any samples) with a tone on odd bin `tone_bin`."""
    samples = np.asarray(bits, dtype=float)
    points = len(samples)
    if tone_bin is None or isinstance(tone_bin, bool) or int(tone_bin) != tone_bin or int(tone_bin) % 2 != 1:
        raise MeasureError(f"tone bin {tone_bin} is not an odd whole bin")
    tone_bin = int(tone_bin)
    edge = int(math.floor(band * points / fs + 1e-9))
    if tone_bin - SIGNAL_BINS < DC_BINS or tone_bin + SIGNAL_BINS > edge:
        raise MeasureError(f"tone bin {tone_bin} and its +-{SIGNAL_BINS} bins lie outside bins {DC_BINS}-{edge}")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("record holds nan or inf")

    power = power_spectrum(samples)
    inband = power[DC_BINS : edge + 1]
    peak = DC_BINS + int(np.argmax(inband))
    if abs(peak - tone_bin) > SIGNAL_BINS:
        raise MeasureError(f"the largest in-band bin is {peak}, not the tone's bin {tone_bin}")
    signal = power[tone_bin - SIGNAL_BINS : tone_bin + SIGNAL_BINS + 1].sum()
    noise = inband.sum() - signal
    if noise <= 0 or signal <= 0:
        raise MeasureError("no noise or no signal in band")
    return 10 * math.log10(signal / noise)


def peak_state(y1, y2):
    return float(max(np.max(np.abs(y1)), np.max(np.abs(y2))))


def tone_input(path, level_dbfs, tone_bin, points=POINTS, skip=SKIP, fullscale=0.3):
    """Writes the model's input file: a sine on `tone_bin` of `points`, `skip` cycles ahead of them."""
    if int(tone_bin) != tone_bin or int(tone_bin) % 2 != 1:
        raise MeasureError(f"tone bin {tone_bin} is not an odd whole bin")
    cycles = np.arange(skip + points)
    values = fullscale * 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * tone_bin * cycles / points)
    Path(path).write_text("".join(f"{value:.9e}\n" for value in values))
    return values


def dc_input(path, volts, cycles):
    """Writes the model's input file: `cycles` lines of one DC level."""
    values = np.full(cycles, float(volts))
    Path(path).write_text("".join(f"{value:.9e}\n" for value in values))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR and largest state of a bit stream")
    parser.add_argument("record", help="model output (d y1 y2 a line) or bit file")
    parser.add_argument("--bin", type=int, help="tone bin of the record; without it, peak_state_v only")
    parser.add_argument("--skip", type=int, default=SKIP, help="settling cycles left out")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--fs", type=float, default=FS_HZ)
    parser.add_argument("--band", type=float, default=BAND_HZ)
    args = parser.parse_args(argv)
    try:
        bits, y1, y2 = read_record(args.record)
        if args.bin is not None:
            if len(bits) < args.skip + args.points:
                raise MeasureError(f"{args.record}: {len(bits)} cycles, {args.skip + args.points} needed")
            figure("sndr_db", sndr(bits[args.skip : args.skip + args.points], args.fs, args.band, args.bin))
        if y1 is not None:
            figure("peak_state_v", peak_state(y1, y2))
        elif args.bin is None:
            raise MeasureError(f"{args.record}: a bit file has no states, and no --bin was given")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
