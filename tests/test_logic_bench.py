"""nq_sleep bench and reset test: summary readers and the runs themselves."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUNNER = ROOT / "tools" / "logic_run.py"
RTL = ROOT / "rtl" / "nq_sleep.sv"

spec = importlib.util.spec_from_file_location("logic_run", RUNNER)
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)


def case(name):
    return (CASES / name).read_text()


def run(*args):
    return subprocess.run([sys.executable, str(RUNNER), *args], capture_output=True, text=True, cwd=ROOT)


# summary readers

def test_bench_summary_pass_and_fail():
    assert logic_run.bench_failures(case("logic_bench_pass.txt"), 24, 6) == 0
    assert logic_run.bench_failures(case("logic_bench_fail.txt"), 24, 6) == 3697


def test_bench_summary_missing():
    with pytest.raises(logic_run.FigureError, match="0 summary lines"):
        logic_run.bench_failures(case("logic_bench_stalled.txt"), 24, 6)
    with pytest.raises(logic_run.FigureError, match="0 summary lines"):
        logic_run.bench_failures("", 24, 6)


def test_bench_summary_garbled():
    text = case("logic_bench_pass.txt")
    with pytest.raises(logic_run.FigureError, match="0 summary lines"):
        logic_run.bench_failures(text.replace("failures=0", "failures=O"), 24, 6)
    with pytest.raises(logic_run.FigureError, match="2 summary lines"):
        logic_run.bench_failures(text + text, 24, 6)
    with pytest.raises(logic_run.FigureError, match="no checks"):
        logic_run.bench_failures(text.replace("checks=12921", "checks=0"), 24, 6)
    with pytest.raises(logic_run.FigureError, match="ready was never expected"):
        logic_run.bench_failures(text.replace("readies=41", "readies=0"), 24, 6)


def test_bench_summary_wrong_parameters():
    text = case("logic_bench_pass.txt")
    with pytest.raises(logic_run.FigureError, match="asked 20, 6"):
        logic_run.bench_failures(text, 20, 6)
    with pytest.raises(logic_run.FigureError, match="asked 24, 4"):
        logic_run.bench_failures(text, 24, 4)


def test_reset_summary():
    assert logic_run.reset_unknowns(case("logic_reset_pass.txt"), 24, 6) == 0
    assert logic_run.reset_unknowns(case("logic_reset_unknown.txt"), 24, 6) == 57
    with pytest.raises(logic_run.FigureError, match="0 summary lines"):
        logic_run.reset_unknowns(case("logic_bench_pass.txt"), 24, 6)
    with pytest.raises(logic_run.FigureError, match="no samples"):
        logic_run.reset_unknowns(case("logic_reset_pass.txt").replace("samples=252", "samples=0"), 24, 6)


# the runs

def test_bench_passes_on_the_rtl():
    proc = run("bench")
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.splitlines()[-1] == "failures = 0"
    assert "WAKE_CYCLES 24, FAST_CYCLES 7: 0" in proc.stdout


def test_reset_passes_on_the_rtl():
    proc = run("reset")
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.splitlines()[-1] == "unknown_outputs = 0"


@pytest.mark.parametrize("old, new", [
    ("cnt == WAKE);", "cnt == WAKE - 1'b1);"),                          # ready one clock early
    ("(cnt < FAST)", "(cnt <= FAST)"),                                  # fs one clock long
    ("posedge gclk", "negedge gclk"),                                   # counts on the falling edge
    ("always_ff @(posedge gclk or posedge sleep)", "always_ff @(posedge gclk)"),   # clear waits for a clock
])
def test_bench_catches(tmp_path, old, new):
    src = RTL.read_text()
    assert old in src
    mutant = tmp_path / "nq_sleep.sv"
    mutant.write_text(src.replace(old, new))
    proc = run("bench", "--rtl", str(mutant), "--pairs", "24:6")
    assert proc.returncode == 0, proc.stderr
    failures = int(proc.stdout.splitlines()[-1].removeprefix("failures = "))
    assert failures > 0


def test_reset_catches_a_reset_that_does_not_clear(tmp_path):
    src = RTL.read_text()
    mutant = tmp_path / "nq_sleep.sv"
    mutant.write_text(src.replace("assign sleep = !(rst_n && burst);", "assign sleep = !burst;"))
    proc = run("reset", "--rtl", str(mutant), "--pairs", "24:6")
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.splitlines()[-1] != "unknown_outputs = 0"


def test_bench_fails_without_a_figure(tmp_path):
    broken = tmp_path / "nq_sleep.sv"
    broken.write_text(RTL.read_text().replace("endmodule", ""))
    proc = run("bench", "--rtl", str(broken), "--pairs", "24:6")
    assert proc.returncode != 0
    assert "failures =" not in proc.stdout and "iverilog exit" in proc.stderr
    proc = run("reset", "--rtl", str(tmp_path / "missing.sv"), "--pairs", "24:6")
    assert proc.returncode != 0 and "unknown_outputs =" not in proc.stdout
    proc = run("bench", "--pairs", "16:4")
    assert proc.returncode != 0 and "failures =" not in proc.stdout
