import argparse
import sys
from pathlib import Path

import numpy as np

from meas.wave import MeasureError, column, crossings, figure, read, run_dir


def instants(time, phases, before=1e-9):
    """Sampling instants: `before` ahead of every falling edge of each phase, in time order."""
    edges = []
    for phase in phases:
        if np.max(phase) - np.min(phase) < 0.5:
            continue
        edges.append(crossings(time, phase)[1])
    if not edges:
        raise MeasureError("no phase switches")
    return np.sort(np.concatenate(edges)) - before


def settling(time, phases, errors, reference, band, tail=10):
    """Time from `reference` to the first instant after the last one where any error is outside the band."""
    reads = instants(time, phases)
    reads = reads[(reads > reference) & (reads <= time[-1])]
    if len(reads) < tail + 1:
        raise MeasureError(f"only {len(reads)} sampling instants after {reference * 1e6:.3f} us")
    worst = np.max([np.abs(np.interp(reads, time, error)) for error in errors], axis=0)
    outside = np.nonzero(worst > band)[0]
    first_good = outside[-1] + 1 if len(outside) else 0
    if len(reads) - first_good < tail:
        raise MeasureError(f"a common mode is outside {band * 1e3:g} mV within the last {tail} sampling instants")
    return reads[first_good] - reference, worst[-tail:].max()


def ripple(time, errors, span):
    """Largest peak-to-peak swing of any error over the last `span` seconds."""
    window = time >= time[-1] - span
    if np.count_nonzero(window) < 10:
        raise MeasureError("too few points in the ripple window")
    return max(float(np.ptp(error[window])) for error in errors)


def main(argv=None):
    parser = argparse.ArgumentParser(description="output common-mode start-up times")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--case", nargs=3, action="append", required=True, metavar=("FILE", "REFERENCE", "PREFIX"),
                        help="a run's file, the instant its time counts from (s), and its figures' prefix ('-' for none)")
    parser.add_argument("--band", type=float, default=0.02, help="common-mode band, V")
    parser.add_argument("--span", type=float, default=0.5e-6, help="ripple window at the run's end, s")
    args = parser.parse_args(argv)
    try:
        folder = Path(args.dir) if args.dir else run_dir()
        results = []
        for name, reference, prefix in args.case:
            path = folder / name
            data = read(path)
            time = column(data, "time", path)
            phases = [column(data, signal, path) for signal in ("p1", "p2")]
            errors = [column(data, signal, path) for signal in ("cm1", "cm2")]
            try:
                start = float(reference)
            except ValueError:
                raise MeasureError(f"reference {reference} is not a time") from None
            found, end = settling(time, phases, errors, start, args.band)
            results.append(("" if prefix == "-" else prefix, found, end, ripple(time, errors, args.span)))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for prefix, found, end, swing in results:
        figure(f"{prefix}t_us", found * 1e6, 6)
        figure(f"{prefix}cm_end_mv", end * 1e3)
        figure(f"{prefix}ripple_mv", swing * 1e3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
