import argparse
import sys
from pathlib import Path

import numpy as np

from meas.wave import MeasureError, column, crossings, figure, read, run_dir


def recover(decisions, states1, a1, fs):
    """FS mean(d) + (y1[N] - y1[0]) / (a1 N), from N decisions of +-1 and the N + 1 first-integrator states around them."""
    decisions = np.asarray(decisions, dtype=float)
    states1 = np.asarray(states1, dtype=float)
    if len(decisions) == 0 or len(states1) != len(decisions) + 1:
        raise MeasureError(f"{len(decisions)} decisions need {len(decisions) + 1} states, not {len(states1)}")
    if np.any(np.abs(decisions) != 1):
        raise MeasureError("decisions must be +1 or -1")
    return fs * decisions.mean() + (states1[-1] - states1[0]) / (a1 * len(decisions))


def read_bits(time, bit, edges, period):
    """+-1 for each cycle, read a quarter period after its sampling phase ends (at `edges`)."""
    logic = np.interp(edges + period / 4, time, bit)
    swing = np.max(bit) - np.min(bit)
    if swing < 0.5:
        raise MeasureError("the bit never switches")
    middle = 0.5 * (np.max(bit) + np.min(bit))
    if np.any(np.abs(logic - middle) < 0.25 * swing):
        raise MeasureError("the bit is between levels where it is read")
    return np.where(logic > middle, 1.0, -1.0)


# the resonator's (g / a1) mean(y2) is an error of the recovered input, which the
# decimated code carries too: it is printed apart as resonator_pct, never taken out
def estimate(time, phase, bit, y1, y2, start, cycles, a1, g, fs, before=1e-9):
    """Recovered input, resonator term and phase edges of the `cycles` cycles whose first sampling phase ends after `start`."""
    if np.max(phase) - np.min(phase) < 0.5:
        raise MeasureError("the sampling phase does not switch")
    edges = crossings(time, phase)[1]
    edges = edges[edges > start]
    if len(edges) < cycles + 1:
        raise MeasureError(f"only {len(edges)} sampling phases end after {start * 1e6:.3f} us, {cycles + 1} needed")
    edges = edges[: cycles + 1]
    period = float(np.median(np.diff(edges)))
    if np.any(np.abs(np.diff(edges) - period) > 0.05 * period):
        raise MeasureError("the sampling phases are not evenly spaced")
    reads = edges - before
    states1 = np.interp(reads, time, y1)
    states2 = np.interp(reads[:-1], time, y2)
    decisions = read_bits(time, bit, edges[:-1], period)
    recovered = recover(decisions, states1, a1, fs)
    return recovered, (g / a1) * states2.mean(), edges


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC input recovered from a dc run")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--file", default="dc.dat")
    parser.add_argument("--start", type=float, required=True, help="time the first input segment starts, s")
    parser.add_argument("--period", type=float, default=100e-9)
    parser.add_argument("--warmup", type=int, default=16)
    parser.add_argument("--held", type=int, default=128)
    parser.add_argument("--segments", type=int, default=2, help="input segments, back to back")
    parser.add_argument("--a1", type=float, default=0.4)
    parser.add_argument("--g", type=float, default=2.4e-3, help="resonator coefficient, for resonator_pct only")
    parser.add_argument("--fs", type=float, default=0.3, help="full scale, differential V")
    args = parser.parse_args(argv)
    try:
        path = (Path(args.dir) if args.dir else run_dir()) / args.file
        data = read(path)
        time = column(data, "time", path)
        signals = [column(data, name, path) for name in ("p1", "bit", "y1", "y2", "vin")]
        errors, resonator = [], []
        for segment in range(args.segments):
            begin = args.start + segment * (args.warmup + args.held) * args.period
            start = begin + args.warmup * args.period
            found, term, edges = estimate(time, *signals[:4], start, args.held, args.a1, args.g, args.fs)
            applied = float(np.mean(np.interp(edges[:-1] - 1e-9, time, signals[4])))
            errors.append(abs(found - applied) / args.fs * 100)
            resonator.append(term / args.fs * 100)
            figure(f"u{segment}_mv", found * 1e3, 6)
            figure(f"vin{segment}_mv", applied * 1e3, 6)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figure("err_pct", max(errors))
    figure("resonator_pct", max(resonator, key=abs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
