import numpy as np
import pytest

from meas import blocks
from meas.wave import MeasureError

PERIOD = 100e-9


def transfer_run(saturation1=0.9, saturation2=1.1, gain=3e4, clip1=None):
    """model_ota's sweeps and log for tanh-shaped transfers whose gain falls as the output nears saturation."""
    def shape(target, saturation):
        return saturation * np.tanh(target / saturation)

    target = np.concatenate([np.arange(0, 131) * 0.01, -np.arange(0, 131) * 0.01])
    out1 = shape(target, saturation1)
    if clip1 is not None:
        out1 = np.minimum(out1, clip1)
    out2 = shape(target, saturation2)
    lines = ["Circuit: model_ota"]
    for level in 2.6 * (np.arange(27) / 26 - 0.5):
        gain1 = gain * (1 - (shape(level, saturation1) / saturation1) ** 2) + 1
        gain2 = gain / 2 * (1 - (shape(level, saturation2) / saturation2) ** 2) + 1
        lines.append(f"gain {level:.6g} {gain1:.6g} {gain2:.6g}")
    return target, [out1, out2], "\n".join(lines)


def test_transfer_ends_at_saturation():
    target, outputs, log = transfer_run()
    first, second = blocks.transfer(target, outputs, log)
    assert first[-1, 0] == pytest.approx(0.9 * np.tanh(1.3 / 0.9), abs=1e-6)
    assert second[0, 0] == pytest.approx(-1.1 * np.tanh(1.3 / 1.1), abs=1e-6)
    assert np.all(np.diff(first[:, 0]) > 0)
    assert first[np.argmin(np.abs(first[:, 0])), 1] == pytest.approx(3e4, rel=0.01)
    assert second[np.argmin(np.abs(second[:, 0])), 1] == pytest.approx(1.5e4, rel=0.01)
    assert first[-1, 1] < 0.2 * first[np.argmin(np.abs(first[:, 0])), 1]


def test_transfer_drops_points_past_saturation():
    target, outputs, log = transfer_run(clip1=0.7)
    first, _ = blocks.transfer(target, outputs, log)
    assert first[-1, 0] == pytest.approx(0.7)
    assert np.count_nonzero(first[:, 0] > 0.7 - 1e-3) == 1


@pytest.mark.parametrize("damage", ["drop", "garble", "zero_gain", "short_sweep"])
def test_transfer_refuses_a_damaged_run(damage):
    target, outputs, log = transfer_run()
    lines = log.splitlines()
    if damage == "drop":
        lines.pop(10)
    elif damage == "garble":
        lines[10] = "gain 0.1 nan? 3e4"
    elif damage == "zero_gain":
        words = lines[10].split()
        words[2] = "0"
        lines[10] = " ".join(words)
    else:
        outputs = [np.clip(output, -0.3, 0.3) for output in outputs]
    with pytest.raises(MeasureError):
        blocks.transfer(target, outputs, "\n".join(lines))


def coefficient_run(a1=0.4, b1=0.12, g=2.5e-3, a2=0.25, b2=0.075, cycles=80, start=5e-6):
    """Waveforms of model_coef's kind, 1 ns apart: p1 high for the first 45 ns of each cycle, the
    states stepping to their next values 50 ns in, the bit alternating and the inputs in four segments."""
    time = start + 1e-9 * np.arange(cycles * 100)
    cycle = (time - start) // PERIOD
    cycle = cycle.astype(int)
    into = time - start - cycle * PERIOD
    quarter = cycles // 4
    u = np.repeat([0.05, -0.05, 0.0, 0.0], quarter)
    r2 = np.repeat([0.0, 0.0, 0.3, -0.3], quarter)
    x2 = np.repeat([0.1, -0.1, 0.0, 0.0], quarter)
    d = np.where(np.arange(cycles) % 2 == 0, 1.0, -1.0)
    y1 = np.zeros(cycles + 1)
    y2 = np.zeros(cycles + 1)
    for n in range(cycles):
        y1[n + 1] = y1[n] + a1 * u[n] - b1 * d[n] - g * r2[n] + 1e-5
        y2[n + 1] = y2[n] + a2 * x2[n] - b2 * d[n] - 2e-5
    after = np.where(into >= 50e-9, cycle + 1, cycle)
    p1 = np.where(into < 45e-9, 1.8, 0.0)
    return {
        "time": time,
        "p1": p1,
        "p2": np.where((into >= 50e-9) & (into < 95e-9), 1.8, 0.0),
        "bit": np.where(d[cycle] > 0, 1.8, 0.0),
        "y1": y1[after],
        "y2": y2[after],
        "u": u[cycle],
        "r2": r2[cycle],
        "x2": x2[cycle],
    }


def test_coefficients_known_answer():
    columns = coefficient_run()
    found = blocks.coefficients(columns, 5e-6)
    assert found["a1"] == pytest.approx(0.4, rel=1e-6)
    assert found["b1"] == pytest.approx(0.12, rel=1e-6)
    assert found["g"] == pytest.approx(2.5e-3, rel=1e-4)
    assert found["a2"] == pytest.approx(0.25, rel=1e-6)
    assert found["b2"] == pytest.approx(0.075, rel=1e-6)


def test_coefficients_keep_the_resonator_sign_and_scale():
    columns = coefficient_run(g=-2.5e-3, a1=0.2)
    found = blocks.coefficients(columns, 5e-6)
    assert found["g"] == pytest.approx(-2.5e-3, rel=1e-4)
    assert found["a1"] == pytest.approx(0.2, rel=1e-6)


def test_coefficients_need_the_terms_apart():
    columns = coefficient_run()
    columns["r2"] = np.zeros_like(columns["r2"])
    with pytest.raises(MeasureError):
        blocks.coefficients(columns, 5e-6)


def test_each_integrator_from_its_own_run():
    int1 = coefficient_run(a1=0.38, g=-2.6e-3)
    for name in ("y2", "x2", "p2"):
        del int1[name]
    found = blocks.int1_coefficients(int1, 5e-6)
    assert set(found) >= {"a1", "b1", "g", "residual1"}
    assert "a2" not in found
    assert found["a1"] == pytest.approx(0.38, rel=1e-6)
    assert found["g"] == pytest.approx(-2.6e-3, rel=1e-4)
    int2 = coefficient_run(a2=0.24, b2=0.08, cycles=32)
    half = int2["time"] < 5e-6 + 16 * PERIOD
    int2 = {name: values[half] for name, values in int2.items() if name not in ("y1", "u", "r2")}
    found = blocks.int2_coefficients(int2, 5e-6)
    assert found["a2"] == pytest.approx(0.24, rel=1e-6)
    assert found["b2"] == pytest.approx(0.08, rel=1e-6)
    assert "a1" not in found


def test_int2_needs_its_input_to_move():
    int2 = coefficient_run(cycles=64)
    int2["x2"] = np.zeros_like(int2["x2"])
    with pytest.raises(MeasureError):
        blocks.int2_coefficients(int2, 5e-6)


def test_a_run_too_short_for_the_fit_fails():
    with pytest.raises(MeasureError):
        blocks.int1_coefficients(coefficient_run(cycles=28), 5e-6)
    with pytest.raises(MeasureError):
        blocks.int2_coefficients(coefficient_run(cycles=12), 5e-6)


def step(tau=3e-9, slew=20e6, size=0.4, delay=1e-9, length=48e-9):
    """A slew-then-exponential step from 0 to `size`: the slope is `slew` until the error is slew * tau."""
    time = np.linspace(0, length, 4801)
    knee = size - slew * tau
    slewing = knee / slew if knee > 0 else 0.0
    after = time - delay - slewing
    output = np.where(time < delay, 0.0, np.where(after < 0, slew * (time - delay),
                      size - (size - max(knee, 0.0)) * np.exp(-np.maximum(after, 0) / tau)))
    return time, output


@pytest.mark.parametrize("tau", [2e-9, 4e-9])
def test_step_dynamics_known_answer(tau):
    time, output = step(tau=tau, length=80e-9)
    slope, fitted, size = blocks.step_dynamics(time, output, 0.0, 80e-9)
    assert fitted == pytest.approx(tau, rel=0.01)
    assert slope == pytest.approx(20e6, rel=0.01)
    assert size == pytest.approx(0.4, rel=1e-3)


def test_step_dynamics_falling_step():
    time, output = step(slew=40e6)
    slope, tau, size = blocks.step_dynamics(time, -output, 0.0, 48e-9)
    assert size < 0
    assert slope == pytest.approx(40e6, rel=0.01)
    assert tau == pytest.approx(3e-9, rel=0.01)


def test_step_dynamics_refuses_a_flat_phase():
    time = np.linspace(0, 48e-9, 100)
    with pytest.raises(MeasureError):
        blocks.step_dynamics(time, np.zeros_like(time), 0.0, 48e-9)


def test_step_dynamics_ignores_the_kick_and_ringing():
    time, output = step(slew=20e6, size=0.45)
    kicked = np.where(time < 1e-9, -0.05 * np.clip((time - 0.8e-9) / 0.1e-9, 0, 1), output - 0.05)
    ring = 0.01 * np.exp(-time / 6e-9) * np.sin(2 * np.pi * time / 5e-9) * (time > 10e-9)
    slope, tau, _ = blocks.step_dynamics(time, kicked, 0.0, 48e-9)
    assert slope == pytest.approx(20e6, rel=0.02)
    assert tau == pytest.approx(3e-9, rel=0.05)
    _, ringing, _ = blocks.step_dynamics(time, output + ring, 0.0, 48e-9)
    assert ringing == pytest.approx(3e-9, rel=0.05)


def test_step_dynamics_refuses_an_unsettled_phase():
    time, output = step(tau=20e-9)
    with pytest.raises(MeasureError):
        blocks.step_dynamics(time, output, 0.0, 48e-9)


def write_raw(path, names, rows):
    """An ngspice ascii raw file of one real dc plot, the first name its scale."""
    lines = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


RAW_NAMES = ["v(v-sweep)", "v(vt)", "v(a)", "v(s)", "v(x1.tn)", "i(vdd)", "v(m.x1.m1#body)"]


def raw_rows():
    """The target up 0 to 0.2 V and back down to -0.1 V; node a reads 10 per point, x1.tn -1 per point."""
    targets = [0.0, 0.1, 0.2, 0.1, 0.0, -0.1]
    return [[point, target, 10.0 * point, point, -1.0 * point, 1e-3, 0.5] for point, target in enumerate(targets)]


def test_level_nodesets_takes_each_level_at_its_last_visit(tmp_path):
    path = tmp_path / "nodes.raw"
    write_raw(path, RAW_NAMES, raw_rows())
    lines = blocks.level_nodesets(path, [-0.1, 0.0, 0.1])
    assert ".nodeset v(a)={ns0}" in lines
    assert ".nodeset v(x1.tn)={ns1}" in lines
    assert "compose at0 values (50) (40) (30)" in lines
    assert "compose at1 values (-5) (-4) (-3)" in lines
    assert "let ns_count = 2" in lines
    assert "compose ns_levels values (-0.1) (0) (0.1)" in lines
    text = "\n".join(lines)
    assert "v(s)" not in text and "v(vt)" not in text and "#body" not in text


def test_level_nodesets_refuses_a_level_never_reached(tmp_path):
    path = tmp_path / "nodes.raw"
    write_raw(path, RAW_NAMES, raw_rows())
    with pytest.raises(MeasureError, match="never reaches"):
        blocks.level_nodesets(path, [0.0, 0.3])


def test_level_nodesets_refuses_missing_garbled_or_odd_input(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        blocks.level_nodesets(tmp_path / "absent.raw", [0.0])
    path = tmp_path / "short.raw"
    write_raw(path, RAW_NAMES, raw_rows())
    path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(MeasureError, match="expected"):
        blocks.level_nodesets(path, [0.0])
    path = tmp_path / "text.raw"
    path.write_text("Title: test\nNo. Variables: two\n")
    with pytest.raises(MeasureError, match="not an ngspice ascii raw file"):
        blocks.level_nodesets(path, [0.0])
    path = tmp_path / "odd.raw"
    write_raw(path, RAW_NAMES[:2] + ["v(a[1])"], [row[:3] for row in raw_rows()])
    with pytest.raises(MeasureError, match="unexpected vector name"):
        blocks.level_nodesets(path, [0.0])
    path = tmp_path / "notarget.raw"
    write_raw(path, ["v(v-sweep)", "v(a)"], [row[:1] + row[2:3] for row in raw_rows()])
    with pytest.raises(MeasureError, match="no vector v\\(vt\\)"):
        blocks.level_nodesets(path, [0.0])


def test_gain_levels_match_the_decks_loop():
    levels = blocks.gain_levels()
    assert len(levels) == blocks.GAIN_POINTS
    assert levels[0] == -1.3 and levels[13] == 0.0 and levels[-1] == 1.3
    assert np.allclose(np.diff(levels), 0.1)
