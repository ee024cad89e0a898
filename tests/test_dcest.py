import numpy as np
import pytest

from meas import dcest
from helpers import write

PERIOD, A1, A2, G, FS = 100e-9, 0.4, 0.25, 2.4e-3, 0.3


def run(inputs, cycles, start=1e-6, points=200, sign=1, tail=2, g=0.0):
    """Waveforms of the ideal loop, sampled as the dc bench saves them."""
    y1, y2, states = 0.0, 0.0, []
    for index, u in enumerate(inputs):
        for _ in range(cycles + tail * (index == len(inputs) - 1)):
            d = 1.0 if y2 > 0 else -1.0
            states.append((u, y1, y2, d))
            y1, y2 = y1 + A1 * (u - FS * d) - g * y2, y2 + A2 * (y1 - FS * d)
    time, columns = [], {name: [] for name in ("p1", "bit", "y1", "y2", "vin")}
    for k, (u, one, two, d) in enumerate(states):
        for n in range(points):
            t = start + (k + n / points) * PERIOD
            late = n >= points // 2
            nxt = states[k + 1] if k + 1 < len(states) else (u, one, two, d)
            time.append(t)
            columns["p1"].append(0.0 if late else 1.8)
            columns["bit"].append(1.8 if sign * d > 0 else 0.0)
            columns["y1"].append(nxt[1] if late else one)
            columns["y2"].append(nxt[2] if late else two)
            columns["vin"].append(u)
    return np.array(time), {name: np.array(value) for name, value in columns.items()}


def window(time, data, a1=A1, g=G):
    return dcest.estimate(time, data["p1"], data["bit"], data["y1"], data["y2"], 1e-6 + 16 * PERIOD, 128, a1, g, FS)


def test_exact_without_the_resonator():
    for u in (0.15, -0.15, 0.0371):
        time, data = run([u], 200)
        found, _, _ = window(time, data)
        assert found == pytest.approx(u, abs=1e-9)


def test_resonator_term_is_an_error():
    time, data = run([0.0371], 200, g=G)
    found, term, _ = window(time, data)
    reads = data["y2"][::200][16:144]
    assert term == pytest.approx(G / A1 * reads.mean(), rel=1e-6)
    assert abs(term) > 1e-5
    assert found + term == pytest.approx(0.0371, abs=1e-9)
    assert abs(found - 0.0371) > 1e-5


def test_first_integrator_term_is_needed():
    time, data = run([0.0371], 200)
    whole, _, _ = window(time, data)
    halved, _, _ = window(time, data, a1=A1 / 2)
    assert abs(halved - whole) > 1e-6


def test_swapped_bit_sign_is_wrong():
    time, data = run([0.15], 200, sign=-1)
    found, _, _ = window(time, data)
    assert abs(found - 0.15) > 0.1


def test_main_worst_of_both_orders(tmp_path, capsys):
    for inputs in ((0.15, -0.15), (-0.15, 0.15)):
        time, data = run(inputs, 144)
        data["vin"] = data["vin"] + np.where(data["vin"] > 0, 0.0015, 0.0)
        write(tmp_path / "dc.dat", ["time", *data], [time, *data.values()])
        assert dcest.main(["--dir", str(tmp_path), "--start", "1e-6"]) == 0
        out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(out["err_pct"]) == pytest.approx(0.5, rel=1e-3)
        assert "resonator_pct" in out


def test_too_short_a_run_fails(tmp_path):
    time, data = run([0.15, -0.15], 100)
    write(tmp_path / "dc.dat", ["time", *data], [time, *data.values()])
    assert dcest.main(["--dir", str(tmp_path), "--start", "1e-6"]) == 1


def test_missing_column_and_file_fail(tmp_path):
    time, data = run([0.15, -0.15], 144)
    del data["y2"]
    write(tmp_path / "dc.dat", ["time", *data], [time, *data.values()])
    assert dcest.main(["--dir", str(tmp_path), "--start", "1e-6"]) == 1
    assert dcest.main(["--dir", str(tmp_path / "none"), "--start", "1e-6"]) == 1
