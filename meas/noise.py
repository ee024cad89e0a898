import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from meas.wave import MeasureError, figure, log_value, read, run_dir

BOLTZMANN = 1.380649e-23
OSR = 64
BAND = (10.0, 78125.0)
REFERENCE = 10e3


def log_interp(at, freq, values):
    """Values interpolated linearly in log-log between the points of freq."""
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(values)))


def integrate(freq, density, low, high):
    """Integral of density squared from low to high, on the file's grid (log-linear between points)."""
    if low >= high:
        return 0.0
    grid = np.unique(np.concatenate([[low, high], freq[(freq > low) & (freq < high)]]))
    if grid[0] < freq[0] * 0.999 or grid[-1] > freq[-1] * 1.001:
        raise MeasureError(f"the noise sweep {freq[0]:.3g}-{freq[-1]:.3g} Hz does not span {low:.3g}-{high:.3g} Hz")
    return float(np.trapezoid(log_interp(grid, freq, density**2), grid))


def bandwidth(freq, transfer):
    """The -3 dB frequency of the closed loop, above the in-band reference frequency."""
    magnitude = np.abs(transfer)
    if not freq[0] < REFERENCE < freq[-1]:
        raise MeasureError(f"the closed-loop sweep does not reach {REFERENCE:g} Hz")
    reference = float(log_interp(REFERENCE, freq, magnitude))
    above = np.nonzero((freq > REFERENCE) & (magnitude < reference / math.sqrt(2)))[0]
    if not len(above):
        raise MeasureError("the closed loop does not roll off within the sweep")
    index = above[0]
    level = math.log(reference / math.sqrt(2))
    share = (math.log(magnitude[index - 1]) - level) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    return float(math.exp(math.log(freq[index - 1]) + share * (math.log(freq[index]) - math.log(freq[index - 1]))))


def folded_power(freq, density, closed_loop):
    """Density squared times |H/H(ref)|^2, integrated from the band edge to the end of the sweep."""
    cl_freq, transfer = closed_loop
    magnitude = np.abs(transfer)
    if cl_freq[0] > BAND[1] or cl_freq[-1] < freq[-1] * 0.999:
        raise MeasureError("the closed-loop sweep does not span the noise sweep above the band")
    reference = float(log_interp(REFERENCE, cl_freq, magnitude))
    grid = np.unique(np.concatenate([[BAND[1]], freq[freq > BAND[1]]]))
    weight = log_interp(grid, cl_freq, magnitude) / reference
    power = log_interp(grid, freq, density**2) * weight**2
    if power[-1] > 0.01 * power.max():
        raise MeasureError("the output noise has not fallen by 20 dB at the end of the sweep")
    return float(np.trapezoid(power, grid))


def budget(freq, density, closed_loop, cs, temp_c):
    """Noise powers (V^2): kT/C, OTA in band, OTA folded; and the closed-loop bandwidth."""
    if cs <= 0 or not math.isfinite(cs):
        raise MeasureError(f"sampling capacitance {cs} F")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise MeasureError("the noise file's frequencies must rise and its density be non-negative")
    kelvin = temp_c + 273.15
    ktc = 4 * BOLTZMANN * kelvin / (cs * OSR)
    f_cl = bandwidth(*closed_loop)
    in_band = integrate(freq, density, *BAND)
    folded = folded_power(freq, density, closed_loop) / OSR
    return ktc, in_band, folded, f_cl


def run_budget(folder, temp_c):
    """budget() of a noise run's folder: its noise_in.dat, noise_cl.dat and the cs1_pf of its run.log."""
    folder = Path(folder)
    noise = read(folder / "noise_in.dat")
    transfer = read(folder / "noise_cl.dat")
    if len(noise) != 2 or any(np.iscomplexobj(value) for value in noise.values()):
        raise MeasureError("noise_in.dat wants a frequency column and one real density")
    freq, density = noise.values()
    names = list(transfer)
    if len(names) != 2 or not np.iscomplexobj(transfer[names[1]]):
        raise MeasureError("noise_cl.dat wants a frequency column and one complex transfer")
    cs = log_value((folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else "", "cs1_pf") * 1e-12
    return budget(freq, density, (transfer[names[0]].real, transfer[names[1]]), cs, float(temp_c))


def main(argv=None):
    parser = argparse.ArgumentParser(description="input-referred in-band noise estimate")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float, help="temperature in C (default $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)
    try:
        folder = Path(args.dir) if args.dir else run_dir()
        temp = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
        if temp is None:
            raise MeasureError("no temperature: pass --temp or run under signoff")
        ktc, in_band, folded, f_cl = run_budget(folder, temp)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figure("in_uvrms", math.sqrt(ktc + in_band + folded) * 1e6)
    figure("ktc_uvrms", math.sqrt(ktc) * 1e6)
    figure("ota_inband_uvrms", math.sqrt(in_band) * 1e6)
    figure("ota_folded_uvrms", math.sqrt(folded) * 1e6)
    figure("f_cl_mhz", f_cl / 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
