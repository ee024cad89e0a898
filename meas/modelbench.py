import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import blocks, dcest, noise, settle, spicerun
from meas import sndr as spectrum
from meas.wave import MeasureError, column, figure, log_value, read, run_dir

ROOT = Path(__file__).resolve().parent.parent


def ota_transfer(folder):
    """model_ota's dc transfer, then model_ota_gain's ac gains, each level's operating point started
    from the transfer's solution at that level; returns both logs."""
    transfer = spicerun.run("benches/model_ota.sp", folder)
    start = blocks.level_nodesets(folder / "model_ota_nodes.raw", blocks.gain_levels())
    return transfer + spicerun.run("benches/model_ota_gain.sp", folder, start, name="gain")


# longest first, so that three runs at a time end together
BLOCKS = {
    "coef": "benches/model_coef.sp",
    "ota": ota_transfer,
    "comp": "benches/comp.sp",
    "settle": "benches/settle.sp",
    "int2": "benches/model_int2.sp",
    "noise": "benches/noise.sp",
}
COEF_START = 1e-6
FULL_SCALE = 0.3
CLOCK = 10e6
BAND = 78125.0
TONE_BIN = 53
DESIGN_A1 = 0.4
DC_START = 5e-6
SETTLE_CYCLES = 50
WARMUP = 16
HELD = 128
NOISE_SEEDS = 4


def int2_dynamics(columns, start, least=0.04):
    """Largest slope and median time constant of int2's integrating phases with steps over `least` V."""
    time = columns["time"]
    slopes, taus = [], []
    for rise, fall in settle.pulses(time, columns["p2"]):
        if rise < start:
            continue
        slope, tau, step = blocks.step_dynamics(time, columns["y2"], rise, fall)
        if abs(step) > least:
            slopes.append(slope)
            taus.append(tau)
    if len(taus) < 8:
        raise MeasureError(f"model_int2: only {len(taus)} steps of int2 over {least * 1e3:.0f} mV")
    return max(slopes), float(np.median(taus))


def characterise(folder, temp, jobs=None):
    """Runs the blocks, and any other `jobs` beside them, in folder; returns (parameters, tables,
    sources, extra figures)."""
    logs = spicerun.run_all({**(jobs or {}), **BLOCKS}, folder)
    path = folder / "ota" / "model_ota.dat"
    data = read(path)
    target, vod1, vod2 = (column(data, key, path) for key in ("target", "vod1", "vod2"))
    table1, table2 = blocks.transfer(target, [vod1, vod2], logs["ota"])

    coef_file = folder / "coef" / "model_coef.dat"
    coef = read(coef_file)
    coef = {name: column(coef, name, coef_file) for name in ("time", "p1", "bit", "y1", "u", "r2")}
    int2_file = folder / "int2" / "model_int2.dat"
    int2 = read(int2_file)
    int2 = {name: column(int2, name, int2_file) for name in ("time", "p1", "p2", "bit", "y2", "x2")}
    found = {**blocks.int1_coefficients(coef, COEF_START), **blocks.int2_coefficients(int2, COEF_START)}
    slew2, tau2 = int2_dynamics(int2, COEF_START)

    settle_file = folder / "settle" / "settle.dat"
    data = read(settle_file)
    time, y1, p2 = (column(data, name, settle_file) for name in ("time", "y1", "p2"))
    _, _, _, window = settle.settle_time(time, y1, p2)
    rise, fall = max(settle.pulses(time, p2), key=lambda pulse: pulse[1] - pulse[0])
    slew1, tau1, _ = blocks.step_dynamics(time, y1, rise, fall)

    ktc, in_band, folded, _ = noise.run_budget(folder / "noise", temp)

    parameters = {
        "fs_hz": CLOCK,
        "fullscale_v": found["b1"] / found["a1"],
        "band_hz": BAND,
        "a1": found["a1"],
        "a2": found["a2"],
        "g": found["g"],
        "tau1_s": tau1,
        "slew1_vps": slew1,
        "tau2_s": tau2,
        "slew2_vps": slew2,
        "t_int_s": window,
        "comp_offset_v": log_value(logs["comp"], "offset_mv") * 1e-3,
        "comp_hysteresis_v": abs(log_value(logs["comp"], "hyst_mv")) * 1e-3,
        "noise_inband_vrms": math.sqrt(ktc + in_band + folded),
    }
    sources = {
        "fullscale_v": "model_coef: the first integrator's dac coefficient over a1",
        "a1": "model_coef: regression of int1's change of state on the input",
        "a2": "model_int2: regression of int2's change of state on its input",
        "g": "model_coef: regression of int1's change of state on y2, sign included (+ is -g y2)",
        "tau1_s": "settle: tail of the 0.4 V step, from its last exits from 10% and 0.1%",
        "slew1_vps": "settle: largest slope of the 0.4 V step",
        "tau2_s": "model_int2: median tail of int2's steps over 40 mV, from their last exits from 10% and 0.1%",
        "slew2_vps": "model_int2: largest slope of int2's steps (up to 0.1 V)",
        "t_int_s": "settle: the integrating phase's length",
        "comp_offset_v": "comp: midpoint of the slow ramp's up and down flips",
        "comp_hysteresis_v": "comp: the ramp's up less its down flip",
        "noise_inband_vrms": "noise: .noise plus kT/C, an estimate",
        "transfer1": "model_ota: int1's ota, dc points over +-1.3 V target",
        "transfer2": "model_ota: int2's ota, dc points over +-1.3 V target",
    }
    extra = {"b2_over_a2": found["b2"] / found["a2"], "residual1": found["residual1"], "residual2": found["residual2"]}
    return parameters, (table1, table2), sources, extra


def write_parameters(folder, parameters, tables, seed, name="model"):
    paths = []
    for index, table in enumerate(tables, 1):
        path = folder / f"transfer{index}.tbl"
        path.write_text("".join(f"{output:.9e} {gain:.9e}\n" for output, gain in table))
        paths.append(path)
    lines = [f"{name} {value:.9e}" for name, value in parameters.items()]
    lines += [f"transfer{index} {path}" for index, path in enumerate(paths, 1)]
    lines.append(f"seed {seed}")
    path = folder / f"{name}.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def noise_seeds(seed, count=NOISE_SEEDS):
    """The model's fixed noise seeds for the sign-off's seed: 1-4 for seed 1, 5-8 for seed 2."""
    if seed < 1:
        raise MeasureError(f"seed {seed}: the sign-off's seeds start at 1")
    return [count * (seed - 1) + index for index in range(1, count + 1)]


def compile_model(folder):
    binary = folder / "caelum_tb"
    if not binary.is_file():
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model/caelum_model.sv"),
                        str(ROOT / "model/caelum_tb.sv")], check=True)
    return binary


def simulate(folder, params, name, source=None):
    """Runs the model on folder/source.in (source defaults to name), one input a cycle, into
    folder/name.out; returns (d as +-1, y1, y2) a cycle."""
    binary = compile_model(folder)
    source, out = folder / f"{source or name}.in", folder / f"{name}.out"
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+input={source}", f"+out={out}"],
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in (result.stdout + result.stderr).upper():
        raise MeasureError(f"model run {name} failed: see {folder / (name + '.log')}")
    bits, y1, y2 = spectrum.read_record(out)
    cycles = sum(1 for line in source.read_text().splitlines() if line.strip())
    if y1 is None or len(bits) != cycles:
        raise MeasureError(f"model run {name}: {len(bits)} cycles of output for {cycles} of input")
    return bits, y1, y2


def report(parameters, tables, sources, extra):
    for name, value in parameters.items():
        print(f"parameter {name} {value:.6g} from {sources.get(name, 'the specification (clock, band)')}")
    for name in ("transfer1", "transfer2"):
        print(f"parameter {name} from {sources[name]}")
    figure("a1", parameters["a1"], 6)
    figure("a2", parameters["a2"], 6)
    figure("g", parameters["g"], 5)
    figure("fullscale_mv", parameters["fullscale_v"] * 1e3, 6)
    figure("b2_over_a2_mv", extra["b2_over_a2"] * 1e3, 6)
    figure("tau1_ns", parameters["tau1_s"] * 1e9)
    figure("slew1_v_per_us", parameters["slew1_vps"] * 1e-6)
    figure("tau2_ns", parameters["tau2_s"] * 1e9)
    figure("slew2_v_per_us", parameters["slew2_vps"] * 1e-6)
    figure("t_int_ns", parameters["t_int_s"] * 1e9)
    figure("comp_offset_mv", parameters["comp_offset_v"] * 1e3)
    figure("comp_hysteresis_mv", parameters["comp_hysteresis_v"] * 1e3)
    figure("noise_uvrms", parameters["noise_inband_vrms"] * 1e6)
    for index, table in enumerate(tables, 1):
        figure(f"sat{index}_low_v", table[0, 0])
        figure(f"sat{index}_high_v", table[-1, 0])
        figure(f"gain{index}_db", 20 * np.log10(table[np.argmin(np.abs(table[:, 0])), 1]))


def seeded_sndr(folder, seeded, pool=None):
    """SNDR of the -6 dBFS tone on each of `seeded` (parameter files alike but for the noise seed),
    in their order; the records run side by side, in `pool` if given."""
    spectrum.tone_input(folder / "tone6.in", -6.0, TONE_BIN)
    compile_model(folder)

    def one(item):
        index, params = item
        bits, _, _ = simulate(folder, params, f"tone6_seed{index}", "tone6")
        return spectrum.sndr(bits[spectrum.SKIP:], CLOCK, BAND, TONE_BIN)

    if pool is None:
        with ThreadPoolExecutor(max_workers=3) as own:
            return list(own.map(one, enumerate(seeded, 1)))
    return list(pool.map(one, enumerate(seeded, 1)))


def model_bench(folder, params, seeded):
    """seeded: one parameter file for each noise seed, the same but for its seed."""
    spectrum.tone_input(folder / "tone3.in", -3.0, TONE_BIN)
    compile_model(folder)
    with ThreadPoolExecutor(max_workers=3) as pool:
        peak = pool.submit(simulate, folder, params, "tone3")
        found = seeded_sndr(folder, seeded, pool)
        _, y1, y2 = peak.result()
    for index, value in enumerate(found, 1):
        figure(f"sndr_seed{index}_db", value)
    figure("sndr_db", min(found))
    figure("peak_state_v", spectrum.peak_state(y1, y2))
    figure("peak_y1_v", np.max(np.abs(y1)))
    figure("peak_y2_v", np.max(np.abs(y2)))


def agree_bench(folder, params):
    """Both recovered by the dc row's definition, with the design's a1 in the correction term."""
    path = folder / "blocks" / "dc" / "dc.dat"
    data = read(path)
    time = column(data, "time", path)
    signals = [column(data, name, path) for name in ("p1", "bit", "y1", "y2", "vin")]
    level = FULL_SCALE / 2
    inputs = np.concatenate([np.zeros(SETTLE_CYCLES), np.full(WARMUP + HELD, level), np.full(WARMUP + HELD + 1, -level)])
    (folder / "dc.in").write_text("".join(f"{value:.9e}\n" for value in inputs))
    bits, y1, _ = simulate(folder, params, "dc")
    worst = 0.0
    for segment in range(2):
        begin = DC_START + segment * (WARMUP + HELD) * 1e-7
        found, _, edges = dcest.estimate(time, *signals[:4], begin + WARMUP * 1e-7, HELD, DESIGN_A1, 0.0, FULL_SCALE)
        first = SETTLE_CYCLES + segment * (WARMUP + HELD) + WARMUP
        modelled = dcest.recover(bits[first:first + HELD], y1[first:first + HELD + 1], DESIGN_A1, FULL_SCALE)
        figure(f"transistor{segment}_mv", found * 1e3, 6)
        figure(f"model{segment}_mv", modelled * 1e3, 6)
        worst = max(worst, abs(modelled - found) / FULL_SCALE * 100)
    figure("diff_pct", worst)


SWEEP_LEVELS = (-60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1, 0)
SWEEP_BINS = (13, 53, 107, 163, 217, 271, 331, 383, 433, 487)
OVERLOAD_CYCLES = 4096
STATE_RANGE = 0.5


def recovery(y1, y2, start):
    """Cycles from `start` until both states stay inside the ota's +-0.5 V range."""
    outside = np.nonzero(np.maximum(np.abs(y1[start:]), np.abs(y2[start:])) > STATE_RANGE)[0]
    return int(outside[-1]) + 1 if len(outside) else 0


def sweep_bench(folder, params):
    """Outside CI: SNDR against level and against the tone's frequency, and recovery from overload."""
    for level in SWEEP_LEVELS:
        name = f"level{abs(level)}"
        spectrum.tone_input(folder / f"{name}.in", float(level), TONE_BIN)
        bits, y1, y2 = simulate(folder, params, name)
        label = f"m{abs(level)}" if level else "0"
        try:
            figure(f"sndr_{label}dbfs_db", spectrum.sndr(bits[spectrum.SKIP:], CLOCK, BAND, TONE_BIN))
        except MeasureError as error:
            print(f"sndr at {level} dBFS: no figure ({error})")
        figure(f"peak_{label}dbfs_v", spectrum.peak_state(y1, y2))
    for tone_bin in SWEEP_BINS:
        name = f"bin{tone_bin}"
        spectrum.tone_input(folder / f"{name}.in", -6.0, tone_bin)
        bits, _, _ = simulate(folder, params, name)
        figure(f"sndr_bin{tone_bin}_db", spectrum.sndr(bits[spectrum.SKIP:], CLOCK, BAND, tone_bin))
    cycles = np.arange(spectrum.SKIP + OVERLOAD_CYCLES + spectrum.SKIP + spectrum.POINTS)
    normal = FULL_SCALE * 10 ** (-6 / 20) * np.sin(2 * np.pi * TONE_BIN * cycles / spectrum.POINTS)
    overloads = {
        "0dbfs": FULL_SCALE * np.sin(2 * np.pi * TONE_BIN * cycles / spectrum.POINTS),
        "dc120": np.full(len(cycles), 1.2 * FULL_SCALE),
    }
    end = spectrum.SKIP + OVERLOAD_CYCLES
    for label, overload in overloads.items():
        inputs = np.where((cycles >= spectrum.SKIP) & (cycles < end), overload, normal)
        name = f"overload_{label}"
        (folder / f"{name}.in").write_text("".join(f"{value:.9e}\n" for value in inputs))
        bits, y1, y2 = simulate(folder, params, name)
        figure(f"overload_{label}_peak_v", spectrum.peak_state(y1[spectrum.SKIP:end], y2[spectrum.SKIP:end]))
        figure(f"recovery_{label}_cycles", recovery(y1, y2, end))
        figure(f"sndr_after_{label}_db", spectrum.sndr(bits[end + spectrum.SKIP:], CLOCK, BAND, TONE_BIN))


def main(argv=None):
    parser = argparse.ArgumentParser(description="model, agree and sweep command benches")
    parser.add_argument("bench", choices=["model", "agree", "sweep"])
    args = parser.parse_args(argv)
    try:
        folder = run_dir()
        temp = os.environ.get("SIGNOFF_TEMP")
        if temp is None:
            raise MeasureError("SIGNOFF_TEMP is not set: run this as a command bench")
        seeds = noise_seeds(int(os.environ.get("SIGNOFF_SEED") or 1))
        jobs = {"dc": "benches/dc.sp"} if args.bench == "agree" else {}
        parameters, tables, sources, extra = characterise(folder / "blocks", float(temp), jobs)
        report(parameters, tables, sources, extra)
        params = write_parameters(folder, parameters, tables, seeds[0])
        if args.bench == "model":
            seeded = [write_parameters(folder, parameters, tables, seed, f"model_seed{index}")
                      for index, seed in enumerate(seeds, 1)]
            model_bench(folder, params, seeded)
        elif args.bench == "sweep":
            sweep_bench(folder, params)
        else:
            agree_bench(folder, params)
    except (MeasureError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
