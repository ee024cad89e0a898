import re
from pathlib import Path

import numpy as np

from meas.dcest import read_bits
from meas.wave import MeasureError, crossings

GAIN_POINTS = 27


def gain_levels():
    """model_ota_gain's levels, -1.3 to +1.3 V target in 0.1 V steps; the deck takes them from
    level_nodesets' lines."""
    return [round(0.1 * k - 1.3, 10) for k in range(GAIN_POINTS)]


def transfer(target, outputs, log):
    """Both otas' dc transfer: (output, gain) rows, output rising, for each of `outputs`.

    target and outputs are model_ota's dc sweeps; the gains are its ac points ('gain level g1 g2'
    lines of the log). The first and last rows are the least and largest output of the sweep, the
    states' saturation; between them, each ac point where the output still rises with the target.
    """
    points = []
    for line in log.splitlines():
        if line.startswith("gain "):
            words = line.split()[1:]
            try:
                points.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"model_ota: unreadable line '{line.strip()}'") from None
            if len(words) != 1 + len(outputs):
                raise MeasureError(f"model_ota: '{line.strip()}' wants {1 + len(outputs)} numbers")
    if len(points) != GAIN_POINTS:
        raise MeasureError(f"model_ota: {len(points)} gain points, {GAIN_POINTS} expected")
    points = np.array(points)
    if not np.all(np.isfinite(points)) or np.any(points[:, 1:] <= 0):
        raise MeasureError("model_ota: a gain point is not finite or has no gain")
    points = points[np.argsort(points[:, 0])]
    order = np.argsort(target)
    tables = []
    for index, output in enumerate(outputs, 1):
        swept = np.asarray(output)[order]
        if not np.all(np.isfinite(swept)):
            raise MeasureError("model_ota: the dc sweep is not finite")
        low, high = float(np.min(swept)), float(np.max(swept))
        levels = np.interp(points[:, 0], np.asarray(target)[order], swept)
        rows = [(low, points[0, index])]
        for level, gain in zip(levels, points[:, index]):
            if level > rows[-1][0] + 1e-3 and level < high - 1e-3:
                rows.append((level, gain))
        rows.append((high, points[-1, index]))
        table = np.array(rows)
        if len(table) < 10 or low > -0.5 or high < 0.5:
            raise MeasureError(f"model_ota: the transfer spans {low:.3f} to {high:.3f} V only")
        tables.append(table)
    return tables


def read_raw(path):
    """An ngspice ascii raw file of one real plot: {vector name: values}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = lines.index("Values:") + 1
        numbers = [float(line.split()[-1]) for line in lines[values:] if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ngspice ascii raw file") from None
    if len(numbers) != count * points or points == 0:
        raise MeasureError(f"{path}: {len(numbers)} values, {count} x {points} expected")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def level_nodesets(path, levels, target="v(vt)", drive=("s",)):
    """Deck lines that start an operating point at a swept solution: a parameter nsI and a
    .nodeset v(node)={nsI} for each node I of the sweep in `path` (an ngspice ascii raw file), a
    vector atI of that node at each level (the sweep's last visit of the level on `target`), their
    count ns_count, and the levels themselves as the vector ns_levels. The target and the sweep's own `drive` nodes are left out, and so are
    device-internal nodes (names with #), which follow their terminals."""
    vectors = read_raw(path)
    if target not in vectors:
        raise MeasureError(f"{path}: no vector {target}")
    swept = vectors[target]
    rows = []
    for level in levels:
        found = np.flatnonzero(np.abs(swept - level) < 1e-6)
        if not len(found):
            raise MeasureError(f"{path}: the sweep never reaches {target} = {level:g}")
        rows.append(found[-1])
    nodes = []
    for name in vectors:
        match = re.fullmatch(r"v\(([a-z0-9_.]+)\)", name)
        if name == target:
            continue
        if match and match.group(1) not in drive:
            nodes.append(match.group(1))
        elif not (match or name.startswith("i(") or "#" in name or name == "v(v-sweep)"):
            raise MeasureError(f"{path}: unexpected vector name {name}")
    if not nodes:
        raise MeasureError(f"{path}: no node voltages")
    lines = [f"* written by meas.blocks.level_nodesets from {Path(path).name}: {len(nodes)} nodes at {len(levels)} levels"]
    lines += [f".param ns{index}=0" for index in range(len(nodes))]
    lines += [f".nodeset v({node})={{ns{index}}}" for index, node in enumerate(nodes)]
    # compose reads "1 -2 3" as two values, 1 - 2 and 3, so each value is written in parentheses
    lines.append(".control")
    for index, node in enumerate(nodes):
        values = " ".join(f"({vectors[f'v({node})'][row]:.9g})" for row in rows)
        lines.append(f"compose at{index} values {values}")
    lines.append("compose ns_levels values " + " ".join(f"({level:.9g})" for level in levels))
    lines += [f"let ns_count = {len(nodes)}", ".endc"]
    return lines


def cycle_edges(time, phase):
    """Ends of the sampling phase, one a cycle, and the median period."""
    if np.max(phase) - np.min(phase) < 0.5:
        raise MeasureError("the sampling phase does not switch")
    edges = crossings(time, phase)[1]
    if len(edges) < 8:
        raise MeasureError(f"only {len(edges)} sampling phases")
    return edges, float(np.median(np.diff(edges)))


# each cycle's change of state against what it integrated, y1[n+1] - y1[n] = a1 u[n] - b1 d[n]
# - g y2[n] + c1; the bit alternates, so the dac and input terms come apart
def regression(deltas, terms, names):
    """Least-squares coefficients of deltas on the columns of terms, with an offset; and the rms residual."""
    matrix = np.column_stack([*terms, np.ones(len(deltas))])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError(f"the run does not tell {', '.join(names)} apart")
    solution, *_ = np.linalg.lstsq(matrix, deltas, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - deltas) ** 2)))
    return dict(zip([*names, "offset"], solution)), residual


def cycle_reads(columns, start, names, least=32):
    """The bit (+-1) of each cycle after `start`, and the named columns read 1 ns before each end of
    the sampling phase (one more read than bits); at least `least` reads."""
    time = columns["time"]
    edges, period = cycle_edges(time, columns["p1"])
    edges = edges[edges > start]
    if len(edges) < least:
        raise MeasureError(f"only {len(edges)} cycles after {start * 1e6:.2f} us")
    bit = read_bits(time, columns["bit"], edges[:-1], period)
    reads = edges - 1e-9
    return bit, {name: np.interp(reads, time, columns[name]) for name in names}, period


def int1_coefficients(columns, start):
    """a1, b1, g and the residual from model_coef's cycles after `start` (columns time, p1, bit, y1, u, r2)."""
    bit, at, period = cycle_reads(columns, start, ("y1", "u", "r2"))
    first, residual = regression(np.diff(at["y1"]), [at["u"][:-1], -bit, -at["r2"][:-1]], ["a1", "b1", "g"])
    return {"a1": first["a1"], "b1": first["b1"], "g": first["g"], "residual1": residual, "period": period}


def int2_coefficients(columns, start):
    """a2, b2 and the residual from model_int2's cycles after `start` (columns time, p1, bit, y2, x2)."""
    bit, at, period = cycle_reads(columns, start, ("y2", "x2"), least=16)
    second, residual = regression(np.diff(at["y2"]), [at["x2"][:-1], -bit], ["a2", "b2"])
    return {"a2": second["a2"], "b2": second["b2"], "residual2": residual, "period": period}


def coefficients(columns, start):
    """a1, b1, g, a2, b2 (and residuals) from one run that holds both integrators' columns."""
    return {**int1_coefficients(columns, start), **int2_coefficients(columns, start)}


def last_outside(time, error, band):
    """Last time that error is above band, placed by linear interpolation; None if never."""
    outside = np.nonzero(error > band)[0]
    if not len(outside):
        return None
    index = int(outside[-1])
    if index + 1 >= len(error):
        raise MeasureError("the error is still outside the band at the end of the phase")
    share = (error[index] - band) / (error[index] - error[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def step_dynamics(time, output, rise, fall, low=1e-3, high=0.1):
    """(slope, tau, step) of one integrating phase.

    slope: the largest rate toward the final value after the farthest point from it, so that the
    wrong-way kick as the phase opens is not taken for slewing. tau: from the last times that the
    error leaves `high` and `low` of the step, tau = (t_low - t_high) / ln(high / low), which holds
    for an exponential tail and does not trip on ringing.
    """
    inside = (time >= rise) & (time <= fall)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few points in the integrating phase")
    t, y = time[inside], output[inside]
    final = float(np.mean(y[t >= fall - 2e-9]))
    step = final - float(y[0])
    if abs(step) < 1e-6:
        raise MeasureError("the integrating phase has no step")
    error = np.abs(final - y) / abs(step)
    farthest = int(np.argmax(error))
    rates = np.diff(y[farthest:]) / np.diff(t[farthest:]) * np.sign(step)
    if not len(rates):
        raise MeasureError("the output never moves toward its final value")
    t_high = last_outside(t, error, high)
    t_low = last_outside(t, error, low)
    if t_high is None or t_low is None or t_low <= t_high:
        raise MeasureError("the step does not cross both settling bands")
    return float(np.max(rates)), (t_low - t_high) / np.log(high / low), step
