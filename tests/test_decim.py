import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import decim
from helpers import loop_bits

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests/faults/decim_comb_without_delay.patch"


class LoopBench(decim.Bench):
    """The bench with a plain second-order loop in place of the model."""

    def model_files(self):
        return ()

    def compile_model(self):
        pass

    def modulate(self, name, inputs):
        return loop_bits(inputs)


def copy_rtl(folder):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    return folder / "rtl/caelum_sinc3.sv"


def failed(bench):
    return [f"{name}: {detail}" for ok, name, detail in bench.results if not ok]


def test_clean_rtl_passes_every_check(tmp_path):
    bench = LoopBench(tmp_path / "build", tmp_path, ROOT / "rtl/caelum_sinc3.sv")
    bench.prepare()
    found, amplitude, droop_db, delay = bench.run()
    assert failed(bench) == []
    assert bench.unknown == 0
    assert len(bench.results) > 30
    assert found[150] == pytest.approx(16384, abs=40)
    assert found[-150] == pytest.approx(-16384, abs=40)
    assert droop_db == pytest.approx(-11.7646, abs=1e-3)
    assert delay == pytest.approx(97.5, abs=1e-3)


def test_planted_fault_applies_and_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tmp_path, check=True)
    assert FAULT.read_text().startswith("deliberate test bug")
    bench = LoopBench(tmp_path / "build", tmp_path, rtl)
    bench.prepare()
    bench.run()
    names = {name for ok, name, _ in bench.results if not ok}
    assert {"droop", "scale", "golden impulse", "golden dc_150mv"} <= names


def test_reset_test_counts_an_unreset_code(tmp_path):
    rtl = copy_rtl(tmp_path)
    rtl.write_text(rtl.read_text().replace("      code <= '0;\n", ""))
    bench = LoopBench(tmp_path / "build", tmp_path, rtl)
    bench.prepare()
    bench.decimate("full_positive", np.ones(512, dtype=int))
    assert bench.unknown >= 16 * 4


def test_unknown_code_is_a_failure_not_a_crash(tmp_path):
    rtl = copy_rtl(tmp_path)
    rtl.write_text(rtl.read_text().replace("integ1 <= '0;", "integ1 <= integ1;"))
    bench = LoopBench(tmp_path / "build", tmp_path, rtl)
    bench.prepare()
    assert bench.decimate("full_positive", np.ones(512, dtype=int)) is None
    assert bench.unknown > 0
    assert any("not a clock and a code" in line for line in failed(bench))


def test_golden_mismatch_is_reported(tmp_path):
    rtl = copy_rtl(tmp_path)
    rtl.write_text(rtl.read_text().replace("scaled = sum[Width-1:3];", "scaled = sum[Width-1:3] + 17'sd1;"))
    bench = LoopBench(tmp_path / "build", tmp_path, rtl)
    bench.prepare()
    bench.decimate("dc", loop_bits(np.full(1024, 0.1)))
    assert any(line.startswith("golden dc: 16 of 16 words differ") for line in failed(bench))


def test_missing_model_fails(tmp_path, capsys):
    assert decim.main(["--out", str(tmp_path / "build"), "--model", str(tmp_path / "model")]) == 1
    assert "missing file" in capsys.readouterr().err


def test_missing_tool_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert decim.main(["--out", str(tmp_path / "build")]) == 1
    assert "iverilog is not on PATH" in capsys.readouterr().err


def test_broken_rtl_fails(tmp_path, capsys):
    rtl = copy_rtl(tmp_path)
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    bench = LoopBench(tmp_path / "build", tmp_path, rtl)
    with pytest.raises(decim.BenchError, match="iverilog"):
        bench.prepare()


def test_model_output_is_read_strictly(tmp_path):
    path = tmp_path / "run.out"
    path.write_text("1 0.1 -0.2\n0 0.0 1e-3\n")
    assert decim.read_model_bits(path, 2).tolist() == [1, 0]
    with pytest.raises(decim.BenchError, match="2 cycles for 3"):
        decim.read_model_bits(path, 3)
    for text in ("1 0.1\n", "2 0.1 0.2\n", "x 0.1 0.2\n", "1 nan? 0.2\n"):
        path.write_text(text)
        with pytest.raises(decim.BenchError, match="is not 'd y1 y2'"):
            decim.read_model_bits(path, 1)
    with pytest.raises(decim.BenchError, match="wrote no"):
        decim.read_model_bits(tmp_path / "none.out", 1)


def test_figures_are_the_only_assignments(tmp_path, capsys):
    bench = LoopBench(tmp_path / "build", tmp_path, ROOT / "rtl/caelum_sinc3.sv")
    bench.prepare()
    decim.report(bench, *bench.run())
    lines = capsys.readouterr().out.splitlines()
    figures = [line for line in lines if " = " in line or "=" in line]
    names = [line.split(" = ")[0] for line in figures]
    assert names[:2] == ["failures", "reset_unknown"]
    assert "droop_db" in names and "code_minus150mv" in names
    assert all(line.startswith(("pass: ", "FAIL: ")) for line in lines if line not in figures)
    for line in figures:
        float(line.split(" = ")[1])


def test_whole_bench_on_the_model(tmp_path, capsys):
    assert decim.main(["--out", str(tmp_path / "build"), "--model", str(ROOT / "model"), "--rtl", str(ROOT / "rtl/caelum_sinc3.sv")]) == 0
    out = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in out if " = " in line)
    assert figures["failures"] == "0" and figures["reset_unknown"] == "0"
    assert float(figures["code_150mv"]) == pytest.approx(16384, abs=328)
    assert float(figures["code_minus150mv"]) == pytest.approx(-16384, abs=328)
