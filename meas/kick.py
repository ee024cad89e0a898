import argparse
import sys
from pathlib import Path

import numpy as np

from meas.startup import instants
from meas.wave import MeasureError, column, figure, read, run_dir


def undershoot(time, phase, cm, kick, rest=0.5e-6, least=1e-3, after=8):
    """The continuous common mode's first excursion (V) after `kick`, and the sampled undershoot (fraction of it)."""
    reads = instants(time, [phase])
    reads = reads[reads <= time[-1]]
    before = reads[(reads < kick) & (reads >= kick - rest)]
    if len(before) < 3:
        raise MeasureError(f"only {len(before)} sampling instants in the {rest * 1e6:g} us before the kick")
    later = reads[reads > kick]
    if len(later) < after + 1:
        raise MeasureError(f"only {len(later)} sampling instants after the kick")
    base = np.mean(np.interp(before, time, cm))
    window = (time >= kick) & (time <= later[0])
    if np.count_nonzero(window) < 3:
        raise MeasureError("too few points between the kick and the first read after it")
    swing = cm[window] - base
    first = swing[int(np.argmax(np.abs(swing)))]
    if abs(first) < least:
        raise MeasureError(f"the kick moved the common mode by {first * 1e3:.3g} mV only")
    back = -np.sign(first) * (np.interp(later, time, cm) - base)
    return first, max(0.0, float(np.max(back))) / abs(first)


def main(argv=None):
    parser = argparse.ArgumentParser(description="common-mode undershoot after a kick")
    parser.add_argument("kick", help="the kick's start, s")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--file", default="kick.dat", help="the run's file: time, cm, p1")
    parser.add_argument("--rest", type=float, default=0.5e-6, help="window before the kick for the rest value, s")
    args = parser.parse_args(argv)
    try:
        try:
            kick = float(args.kick)
        except ValueError:
            raise MeasureError(f"kick {args.kick} is not a time") from None
        folder = Path(args.dir) if args.dir else run_dir()
        path = folder / args.file
        data = read(path)
        time = column(data, "time", path)
        first, under = undershoot(time, column(data, "p1", path), column(data, "cm", path), kick, args.rest)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figure("excursion_mv", first * 1e3)
    figure("undershoot_pct", under * 100)
    return 0


if __name__ == "__main__":
    sys.exit(main())
