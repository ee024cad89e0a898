import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import sndr  # noqa: E402
from meas.wave import read  # noqa: E402

RUNS = ROOT / "build" / "signoff"


def dc_run(folder, out):
    data = read(folder / "dc.dat")
    time = data["time"] * 1e6
    fig, axes = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True)
    axes[0].plot(time, data["vin"] * 1e3, color="k")
    axes[0].set_ylabel("input, mV")
    axes[1].plot(time, data["y1"], lw=0.5, label="y1")
    axes[1].plot(time, data["y2"], lw=0.5, label="y2")
    axes[1].set_ylabel("states, V")
    axes[1].legend(loc="upper right", fontsize=8)
    # the transient's steps are uneven: take the bit on a 1 ns grid, then a 10 us running mean
    grid = np.arange(time[0], time[-1], 1e-3)
    bit = (np.interp(grid, time, data["bit"]) > 0.9).astype(float) * 2 - 1
    span = 10000
    density = np.convolve(bit, np.ones(span) / span, mode="valid") * 300
    axes[2].plot(grid[span - 1:], density, color="C2")
    axes[2].set_ylabel("FS x mean(bit)\nover 10 us, mV")
    axes[2].set_xlabel("time, us")
    fig.suptitle(f"whole modulator on transistors (int1_core extracted): {folder.relative_to(ROOT)}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def loop_gain(folder, out):
    fig, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for name in ["int1_p1", "int1_p2", "int2_p1", "int2_p2"]:
        path = folder / f"lg_{name}.dat"
        data = read(path)
        freq, gain = list(data.values())
        axes[0].semilogx(freq.real, 20 * np.log10(np.abs(gain)), label=name)
        axes[1].semilogx(freq.real, np.degrees(np.unwrap(np.angle(gain))), label=name)
    axes[0].axhline(0, color="k", lw=0.5)
    axes[0].set_ylabel("loop gain, dB")
    axes[1].set_ylabel("phase, deg")
    axes[1].set_xlabel("frequency, Hz")
    axes[0].legend(fontsize=8)
    fig.suptitle(f"integrator loop gains (int1_core extracted): {folder.relative_to(ROOT)}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def noise(folder, out):
    data = read(folder / "noise_in.dat")
    freq, density = list(data.values())
    fig, axis = plt.subplots(figsize=(7, 3.5))
    axis.loglog(freq, density * 1e9)
    axis.axvline(78125, color="k", lw=0.5)
    # above the loop's bandwidth the input-referred density is output noise over a falling gain
    axis.set_xlim(10, 1e7)
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("OTA input noise, nV/rtHz")
    fig.suptitle(f"first integrator, integrating phase (int1_core extracted): {folder.relative_to(ROOT)}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def spectrum(folder, out):
    bits, _, _ = sndr.read_record(folder / "tone6.out")
    record = bits[sndr.SKIP : sndr.SKIP + sndr.POINTS]
    power = sndr.power_spectrum(record)
    full_scale = (len(record) * 0.5 / 2) ** 2
    freq = np.arange(len(power)) * sndr.FS_HZ / len(record)
    fig, axis = plt.subplots(figsize=(7, 3.8))
    axis.semilogx(freq[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), color="k", linewidth=0.5)
    axis.axvline(sndr.BAND_HZ, color="grey", linestyle="--")
    axis.set_xlim(freq[1], freq[-1])
    axis.set_ylim(-160, 10)
    axis.set_xlabel("frequency, Hz")
    axis.set_ylabel("dBFS (Hann, 2^16 points)")
    axis.set_title(f"model at -6 dBFS, parameters from {folder.relative_to(ROOT)}", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def sndr_against_level(folder, out):
    """SNDR against input level at each corner, from make model-sweep's run folders."""
    fig, axis = plt.subplots(figsize=(7, 3.8))
    for run in sorted(path for path in folder.iterdir() if (path / "command.log").is_file()):
        points = []
        for line in (run / "command.log").read_text().splitlines():
            found = re.match(r"^sndr_(m?)(\d+)dbfs_db = (\S+)$", line.strip())
            if found:
                sign = -1.0 if found.group(1) else 1.0
                points.append((sign * float(found.group(2)), float(found.group(3))))
        points.sort()
        if points:
            axis.plot(*zip(*points), marker="o", markersize=3, label=run.name)
    axis.set_xlabel("input level, dBFS (8.09 kHz)")
    axis.set_ylabel("SNDR, dB")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"model, parameters from each corner's block runs ({folder.relative_to(ROOT)})", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def main():
    jobs = [
        (dc_run, RUNS / "caelum/spec/dc/tt", ROOT / "doc/dc_tt.png"),
        (loop_gain, RUNS / "caelum/spec/loop/tt", ROOT / "doc/loop_tt.png"),
        (noise, RUNS / "caelum/spec/noise/tt", ROOT / "doc/noise_tt.png"),
        (spectrum, RUNS / "caelum/spec/model/tt", ROOT / "doc/spectrum_tt.png"),
    ]
    missing = [str(folder) for _, folder, _ in jobs if not folder.is_dir()]
    if missing:
        print("error: no run folder " + ", ".join(missing), file=sys.stderr)
        return 1
    for job, folder, out in jobs:
        job(folder, out)
        print(f"wrote {out.relative_to(ROOT)}")
    sweep = ROOT / "build/model_sweep/spec/model_sweep"
    if sweep.is_dir():
        sndr_against_level(sweep, ROOT / "doc/sndr_level.png")
        print("wrote doc/sndr_level.png")
    else:
        print(f"no {sweep.relative_to(ROOT)}: doc/sndr_level.png not renewed (make model-sweep)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
