"""tools/burst_table.py: the ten bursts as a table."""
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "burst_table.py"


def run(folder):
    return subprocess.run([sys.executable, str(TOOL), str(folder)], capture_output=True, text=True)


def test_rows_in_order_with_signed_errors(tmp_path):
    shutil.copy(CASES / "meas_grid_single.dat", tmp_path / "grid.dat")
    shutil.copy(CASES / "meas_burst.dat", tmp_path / "samples.dat")
    proc = run(tmp_path)
    assert proc.returncode == 0, proc.stderr
    rows = [line.split("|")[1:-1] for line in proc.stdout.splitlines()[2:]]
    assert len(rows) == 10
    first, second = ([cell.strip() for cell in row] for row in rows[:2])
    assert first == ["1", "+200", "+200", "+179.52", "+176.00", "+2.00"]
    assert second[:3] == ["2", "-200", "+200"]
    assert float(second[5]) < 0


def test_missing_samples_fail(tmp_path):
    shutil.copy(CASES / "meas_grid_single.dat", tmp_path / "grid.dat")
    proc = run(tmp_path)
    assert proc.returncode == 1
    assert proc.stdout == ""


def test_garbled_grid_fails(tmp_path):
    shutil.copy(CASES / "meas_garbled.dat", tmp_path / "grid.dat")
    shutil.copy(CASES / "meas_burst.dat", tmp_path / "samples.dat")
    assert run(tmp_path).returncode == 1
