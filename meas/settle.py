import argparse
import sys
from pathlib import Path

import numpy as np

from meas.wave import MeasureError, column, crossings, figure, read, run_dir

STEP = 0.4
BAND = 0.0005 * STEP
STEP_TOLERANCE = 0.025


def pulses(time, level):
    """(rise, fall) times of each whole high pulse, by the half-swing threshold."""
    rises, falls = crossings(time, level)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            found.append((rise, later[0]))
    return found


def settle_time(time, output, phase, tail=50e-9, hold=1e-9):
    """(settling time from the rise of the stretched phase, step, final value, normal phase length)."""
    if len(time) < 10 or np.any(np.diff(time) < 0):
        raise MeasureError("time must rise over at least 10 points")
    found = pulses(time, phase)
    if len(found) < 2:
        raise MeasureError("needs a normal integrating phase before the stretched one")
    widths = [fall - rise for rise, fall in found]
    longest = int(np.argmax(widths))
    if longest == 0:
        raise MeasureError("the stretched integrating phase has no normal one before it")
    rise, fall = found[longest]
    window = widths[longest - 1]
    if widths[longest] < 5 * window:
        raise MeasureError(f"the longest integrating phase ({widths[longest] * 1e9:.1f} ns) is not stretched")
    last = (time >= fall - tail) & (time < fall - 1e-9)
    if not np.any(last):
        raise MeasureError("no samples at the end of the stretched phase")
    final = float(np.mean(output[last]))
    start = float(np.interp(rise - hold, time, output))
    step = final - start
    if abs(abs(step) - STEP) > STEP_TOLERANCE * STEP:
        raise MeasureError(f"the step is {step * 1e3:.1f} mV, not {STEP * 1e3:.0f} mV")
    inside = (time > rise) & (time <= rise + window)
    times = np.concatenate([[rise], time[inside], [rise + window]])
    values = np.interp(times, time, output) - final
    outside = np.abs(values) > BAND
    if outside[-1]:
        return window, step, final, window
    if not np.any(outside):
        return 0.0, step, final, window
    index = np.nonzero(outside)[0][-1]
    share = (abs(values[index]) - BAND) / (abs(values[index]) - abs(values[index + 1]))
    return times[index] + share * (times[index + 1] - times[index]) - rise, step, final, window


def main(argv=None):
    parser = argparse.ArgumentParser(description="first integrator settling time")
    parser.add_argument("--file", default="settle.dat", help="wrdata file in the run folder")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--output", default="y1", help="column of the differential output")
    parser.add_argument("--phase", default="p2", help="column of the integrating phase")
    args = parser.parse_args(argv)
    try:
        path = (Path(args.dir) if args.dir else run_dir()) / args.file
        columns = read(path)
        time = column(columns, "time", path)
        result = settle_time(time, column(columns, args.output, path), column(columns, args.phase, path))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    settled, step, final, window = result
    figure("t_settle_ns", settled * 1e9)
    figure("step_mv", step * 1e3)
    figure("window_ns", window * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(main())
