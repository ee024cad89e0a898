import argparse
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import droop, sinc3
from meas.wave import MeasureError, figure

FULL_SCALE = 0.3
CODE_FULL_SCALE = 2**15
LEVELS_MV = (150, -150, 75, -75, 0, 250, -250)
WARMUP_WORDS = 8
HELD_WORDS = 64
TONE_MV = 150
TONE_CYCLES = 37
TONE_WORDS = 256
# the modulator's own DC error and word noise are judged by the dc and agree rows; 1% of full
# scale, the specification's DC limit, keeps a factor of 2, a lost sign or a shift by one far out
SCALE_TOLERANCE = 0.01 * CODE_FULL_SCALE
TONE_PHASE_TOLERANCE_DEG = 5.0
# taps estimated within 1 of 190 (droop module): at most 190 / 2^18 of the response at the band edge
DROOP_TOLERANCE_DB = 0.03
LATENCY_TOLERANCE = 0.1
FULL_WORDS = 8
FILLED_WORDS = 3
JOBS = 2


class BenchError(Exception):
    pass


def level_name(millivolts):
    return f"{'minus' if millivolts < 0 else ''}{abs(millivolts)}mv"


def run(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{what}: {error}") from None
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-10:])
        raise BenchError(f"{what} failed (exit {result.returncode}):\n{tail}")
    return result.stdout


def read_model_bits(path, count):
    """Bits of a model run's output, one "d y1 y2" line a cycle."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the model run wrote no {path}")
    bits = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 3 or fields[0] not in ("0", "1"):
                raise ValueError
            [float(field) for field in fields[1:]]
        except ValueError:
            raise BenchError(f"{path}:{number}: {line.strip()!r} is not 'd y1 y2'") from None
        bits.append(int(fields[0]))
    if len(bits) != count:
        raise BenchError(f"{path}: {len(bits)} cycles for {count} inputs")
    return np.array(bits, dtype=np.int64)


class Bench:
    def __init__(self, out, model, rtl):
        self.out, self.model, self.rtl = Path(out), Path(model), Path(rtl)
        self.testbench = self.rtl.parent / "caelum_sinc3_tb.sv"
        self.results = []
        self.unknown = 0

    def check(self, ok, name, detail):
        self.results.append((bool(ok), name, detail))

    def model_files(self):
        return self.model / "caelum_model.sv", self.model / "caelum_tb.sv", self.model / "nominal.params"

    def prepare(self):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on PATH")
        missing = [str(path) for path in (self.rtl, self.testbench, *self.model_files()) if not path.is_file()]
        if missing:
            raise BenchError(f"missing file: {', '.join(missing)}")
        self.out.mkdir(parents=True, exist_ok=True)
        self.decimator = self.out / "sinc3_tb"
        run(["iverilog", "-g2012", "-o", str(self.decimator), str(self.rtl), str(self.testbench)], "iverilog (decimator)")
        self.compile_model()

    def compile_model(self):
        self.modulator = self.out / "model_tb"
        source, testbench, _ = self.model_files()
        run(["iverilog", "-g2012", "-o", str(self.modulator), str(source), str(testbench)], "iverilog (model)")

    def modulate(self, name, inputs):
        """Bits of the model at its nominal parameters, one a line of inputs (V)."""
        source = self.out / f"{name}.in"
        target = self.out / f"{name}.out"
        source.write_text("".join(f"{value:.9e}\n" for value in inputs))
        target.unlink(missing_ok=True)
        params = self.model_files()[2]
        run(["vvp", "-n", str(self.modulator), f"+params={params}", f"+input={source}", f"+out={target}"], f"model run {name}")
        return read_model_bits(target, len(inputs))

    def decimate(self, name, bits):
        """(clocks, codes) of the RTL, or None when its words cannot be read."""
        path = self.out / f"{name}.bits"
        words = self.out / f"{name}.words"
        sinc3.write_bits(path, bits)
        words.unlink(missing_ok=True)
        log = run(["vvp", "-n", str(self.decimator), f"+bits={path}", f"+words={words}"], f"decimator run {name}")
        summary = [line.split() for line in log.splitlines() if line.startswith("decim_tb: clocks")]
        if len(summary) != 1 or len(summary[0]) != 7:
            raise BenchError(f"decimator run {name}: no summary line")
        clocks, count, unknown = (int(summary[0][index]) for index in (2, 4, 6))
        if clocks != len(bits):
            raise BenchError(f"decimator run {name}: {clocks} clocks for {len(bits)} bits")
        self.unknown += unknown
        if count == 0:
            self.check(False, f"words {name}", "the decimator gave no valid word")
            return None
        try:
            found = sinc3.read_words(words)
        except MeasureError as error:
            self.check(False, f"words {name}", str(error))
            return None
        self.golden(name, bits, *found)
        return found

    def golden(self, name, bits, clocks, codes):
        expected = sinc3.decimate(bits)
        timing = sinc3.word_clocks(len(expected))
        if len(codes) != len(expected) or np.any(clocks != timing):
            self.check(False, f"golden {name}", f"{len(codes)} words, first at clock {clocks[0]}; the golden model has {len(expected)}, one every {sinc3.RATIO} clocks from clock {sinc3.RATIO}")
            return
        wrong = np.nonzero(codes != expected)[0]
        if len(wrong):
            first = wrong[0]
            self.check(False, f"golden {name}", f"{len(wrong)} of {len(codes)} words differ, first word {first + 1} reads {codes[first]} against {expected[first]}")
        else:
            self.check(True, f"golden {name}", f"{len(codes)} words equal")

    def levels(self):
        length = (WARMUP_WORDS + HELD_WORDS) * sinc3.RATIO
        names = [f"dc_{level_name(level)}" for level in LEVELS_MV]
        with ThreadPoolExecutor(JOBS) as pool:
            streams = list(pool.map(lambda pair: self.modulate(pair[0], np.full(length, pair[1] * 1e-3)), zip(names, LEVELS_MV)))
        found = {}
        for name, level, bits in zip(names, LEVELS_MV, streams):
            words = self.decimate(name, bits)
            if words is None:
                continue
            codes = words[1][WARMUP_WORDS:]
            if len(codes) < HELD_WORDS:
                self.check(False, f"dc {level_name(level)}", f"only {len(codes)} held words")
                continue
            found[level] = float(np.mean(codes))
        for level in LEVELS_MV:
            if level not in found:
                self.check(False, f"dc {level_name(level)}", "no code")
                continue
            mean = found[level]
            expected = float(np.clip(level * 1e-3 / FULL_SCALE * CODE_FULL_SCALE, sinc3.CODE_MIN, sinc3.CODE_MAX))
            if level:
                self.check(np.sign(mean) == np.sign(level), f"sign {level_name(level)}", f"mean code {mean:+.1f} for {level:+d} mV")
            self.check(abs(mean - expected) <= SCALE_TOLERANCE, f"dc {level_name(level)}", f"mean code {mean:+.1f} against {expected:+.1f} within {SCALE_TOLERANCE:.0f}")
        if 150 in found and -150 in found:
            half = (found[150] - found[-150]) / 2
            self.check(abs(half - CODE_FULL_SCALE / 2) <= SCALE_TOLERANCE, "scale", f"half the span from -150 to +150 mV is {half:.1f} codes against {CODE_FULL_SCALE // 2} within {SCALE_TOLERANCE:.0f}")
        else:
            self.check(False, "scale", "no code at +150 or -150 mV")
        return found

    def tone(self):
        """Amplitude and phase of a -6 dBFS tone in the words, against the golden response."""
        length = (WARMUP_WORDS + TONE_WORDS) * sinc3.RATIO
        frequency = TONE_CYCLES * sinc3.CLOCK / (TONE_WORDS * sinc3.RATIO)
        index = np.arange(length)
        bits = self.modulate("tone", TONE_MV * 1e-3 * np.sin(2 * np.pi * frequency * index / sinc3.CLOCK))
        words = self.decimate("tone", bits)
        if words is None:
            self.check(False, "tone", "no code")
            return None
        clocks, codes = words[0][WARMUP_WORDS:], words[1][WARMUP_WORDS:].astype(float)
        if len(codes) != TONE_WORDS:
            self.check(False, "tone", f"{len(codes)} held words, not {TONE_WORDS}")
            return None
        # the input of model line i is sampled as bit i on clock i + 1; window centre from the golden kernel
        centre = clocks - 1 - droop.latency(sinc3.kernel().astype(float)) - sinc3.PIPELINE
        angle = 2 * np.pi * frequency * centre / sinc3.CLOCK
        basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
        (sine, cosine, _), *_ = np.linalg.lstsq(basis, codes, rcond=None)
        amplitude = float(np.hypot(sine, cosine))
        phase = float(np.degrees(np.arctan2(cosine, sine)))
        expected = TONE_MV * 1e-3 / FULL_SCALE * CODE_FULL_SCALE * float(np.abs(sinc3.response(frequency)[0]))
        self.check(abs(amplitude - expected) <= SCALE_TOLERANCE, "tone amplitude", f"{amplitude:.1f} codes at {frequency / 1e3:.3f} kHz against {expected:.1f} within {SCALE_TOLERANCE:.0f}")
        self.check(abs(phase) <= TONE_PHASE_TOLERANCE_DEG, "tone sign", f"phase {phase:+.2f} deg against the input within {TONE_PHASE_TOLERANCE_DEG:.0f}")
        return amplitude

    def impulse(self):
        bits, positions, directions = droop.impulse_stream()
        words = self.decimate("impulse", bits)
        if words is None:
            self.check(False, "droop", "no words")
            return None, None
        try:
            response = droop.taps(*words, positions, directions)
            delay = droop.latency(response)
        except MeasureError as error:
            self.check(False, "droop", str(error))
            return None, None
        formula = 3 * 20 * np.log10(abs(np.sin(np.pi * droop.EDGE * sinc3.RATIO / sinc3.CLOCK) / (sinc3.RATIO * np.sin(np.pi * droop.EDGE / sinc3.CLOCK))))
        measured = float(sinc3.gain_db(droop.EDGE, response)[0])
        self.check(abs(measured - formula) <= DROOP_TOLERANCE_DB, "droop", f"{measured:.4f} dB at 78.125 kHz against {formula:.4f} within {DROOP_TOLERANCE_DB}")
        band = droop.TABLE[droop.TABLE <= droop.EDGE]
        error = np.max(np.abs(sinc3.gain_db(band, response) - sinc3.gain_db(band)))
        self.check(error <= DROOP_TOLERANCE_DB, "response", f"in band within {error:.4f} dB of the golden response")
        expected = droop.latency(sinc3.kernel().astype(float)) + sinc3.PIPELINE
        self.check(abs(delay - expected) <= LATENCY_TOLERANCE, "latency", f"{delay:.2f} clocks against {expected:.2f}")
        return measured, delay

    def run(self):
        found = self.levels()
        amplitude = self.tone()
        measured, delay = self.impulse()
        self.saturation()
        return found, amplitude, measured, delay

    def saturation(self):
        for name, value, code in (("full_positive", 1, sinc3.CODE_MAX), ("full_negative", 0, sinc3.CODE_MIN)):
            words = self.decimate(name, np.full(FULL_WORDS * sinc3.RATIO, value))
            if words is None:
                continue
            codes = words[1][FILLED_WORDS - 1:]
            self.check(len(codes) > 0 and np.all(codes == code), f"saturation {name}", f"words {FILLED_WORDS} on read {sorted(set(codes.tolist()))} against {code}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="decimator bench and reset test")
    parser.add_argument("--out", default="build/decim")
    parser.add_argument("--model", default="model", help="folder with caelum_model.sv, caelum_tb.sv and nominal.params")
    parser.add_argument("--rtl", default="rtl/caelum_sinc3.sv")
    args = parser.parse_args(argv)
    bench = Bench(args.out, args.model, args.rtl)
    try:
        bench.prepare()
        found, amplitude, measured, delay = bench.run()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(bench, found, amplitude, measured, delay)
    return 0


def report(bench, found, amplitude, measured, delay):
    for ok, name, detail in bench.results:
        print(f"{'pass' if ok else 'FAIL'}: {name}: {detail}")
    failures = sum(not ok for ok, _, _ in bench.results)
    print(f"failures = {failures}")
    print(f"reset_unknown = {bench.unknown}")
    if measured is not None:
        figure("droop_db", measured, 5)
        figure("latency_clocks", delay, 5)
    for level in LEVELS_MV:
        if level in found:
            figure(f"code_{level_name(level)}", found[level], 6)
    if amplitude is not None:
        figure("tone_amplitude_codes", amplitude, 6)


if __name__ == "__main__":
    sys.exit(main())
