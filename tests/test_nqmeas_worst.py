"""nqmeas worst: extremes of named columns."""
import subprocess
import sys
from pathlib import Path

import pytest

from nqmeas.errors import MeasurementError
from nqmeas.worst import parse_figure, read_named_table, worst

ROOT = Path(__file__).resolve().parents[1]
TABLE = "tail quad1 quad2 vloadp vloadn\n0.20 0.30 0.25 0.21 0.23\n0.05 0.28 0.31 0.33 0.11\n0.12 0.26 0.29 0.19 0.27\n"


def write(tmp_path, text, name="margins.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_known_extremes(tmp_path):
    table = read_named_table(write(tmp_path, TABLE))
    result = worst(table, [("tail_margin_v", "min", ["tail"]), ("quad_margin_v", "min", ["quad1", "quad2"]),
                           ("vload_max_v", "max", ["vloadp", "vloadn"]), ("vload_min_v", "min", ["vloadp", "vloadn"])])
    assert result == {"tail_margin_v": 0.05, "quad_margin_v": 0.25, "vload_max_v": 0.33, "vload_min_v": 0.11}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_first_or_last(tmp_path, order):
    rows = ["0.30 0.10", "0.20 0.40", "0.25 0.35"][::order]
    table = read_named_table(write(tmp_path, "a b\n" + "\n".join(rows) + "\n"))
    assert worst(table, [("lo", "min", ["a", "b"]), ("hi", "max", ["a", "b"])]) == {"lo": 0.10, "hi": 0.40}


def test_sign_kept(tmp_path):
    table = read_named_table(write(tmp_path, "m6\n0.08\n-0.07\n0.04\n"))
    assert worst(table, [("m6_margin_v", "min", ["m6"])]) == {"m6_margin_v": -0.07}


@pytest.mark.parametrize("text", ["", "0.1 0.2\n0.3 0.4\n", "a b\n0.1\n", "a b\n0.1 x\n", "a b\n"])
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_named_table(write(tmp_path, text))


def test_missing_file_and_column(tmp_path):
    with pytest.raises(MeasurementError):
        read_named_table(tmp_path / "absent.dat")
    table = read_named_table(write(tmp_path, TABLE))
    with pytest.raises(MeasurementError):
        worst(table, [("x", "min", ["nosuch"])])
    with pytest.raises(MeasurementError):
        parse_figure("tail", "min")


def test_cli(tmp_path):
    write(tmp_path, TABLE)
    done = subprocess.run([sys.executable, "-m", "nqmeas", "worst", "margins.dat", "--min", "tail_margin_v=tail",
                           "--max", "vload_max_v=vloadp,vloadn"], capture_output=True, text=True, cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n")[:2] == ["tail_margin_v = 0.05", "vload_max_v = 0.33"]
    done = subprocess.run([sys.executable, "-m", "nqmeas", "worst", "absent.dat", "--min", "a=b"],
                          capture_output=True, text=True, cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(ROOT)})
    assert done.returncode == 1 and done.stdout == ""
