import argparse
import sys
from pathlib import Path

import numpy as np

from meas.wave import MeasureError, figure, read, run_dir

GROUPS = {"int1": "pm1_deg", "int2": "pm2_deg", "boost": "pm_boost_deg", "cm": "pm_cm_deg"}


def crossover(freq, gain):
    """Unity-gain frequencies and phase margins of a return ratio (positive real at low frequency)."""
    if len(freq) < 3 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {freq[0]:.3g} Hz: no gain to cross over with")
    if np.cos(np.angle(gain[0])) <= 0:
        raise MeasureError("the loop's feedback is positive at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    level = np.log(magnitude)
    found = []
    for index in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[index] / (level[index] - level[index + 1])
        place = np.exp(np.log(freq[index]) + share * (np.log(freq[index + 1]) - np.log(freq[index])))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((place, 180 + angle))
    if not found:
        raise MeasureError("the loop gain never falls through unity in the sweep")
    return found


def margins(folder):
    table = {}
    for path in sorted(Path(folder).glob("lg_*.dat")):
        columns = read(path)
        names = list(columns)
        if len(names) != 2 or not np.iscomplexobj(columns[names[1]]):
            raise MeasureError(f"{path}: wants a frequency column and one complex loop gain")
        try:
            crossings = crossover(columns[names[0]].real, columns[names[1]])
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
        table[path.stem[3:]] = min(crossings, key=lambda pair: pair[1])
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margins from the loop bench")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        table = margins(args.dir or run_dir())
        for loop, (place, margin) in table.items():
            figure(f"pm_{loop}_deg", margin)
            figure(f"fc_{loop}_mhz", place / 1e6)
        for group, name in GROUPS.items():
            members = [margin for loop, (_, margin) in table.items() if loop.split("_")[0] == group]
            if not members:
                raise MeasureError(f"no lg_{group}_*.dat loop-gain file in the run")
            figure(name, min(members))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
