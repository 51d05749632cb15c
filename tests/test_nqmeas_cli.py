import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nqmeas.cli import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


class Result:
    def __init__(self, returncode, stdout, stderr):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


@pytest.fixture
def run(monkeypatch, capsys):
    """The CLI in this process, with SIGNOFF_DIR set to folder or unset."""

    def invoke(arguments, folder=None):
        monkeypatch.chdir(ROOT / "tests")
        if folder is None:
            monkeypatch.delenv("SIGNOFF_DIR", raising=False)
        else:
            monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        code = main(arguments)
        captured = capsys.readouterr()
        return Result(code, captured.out, captured.err)

    return invoke


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def test_bilinear_and_burst_in_signoff_dir(run):
    values = figures(run(["bilinear", "meas_grid.dat"], CASES))
    assert values == pytest.approx(
        {"fs_mv": 176, "nonlin_pct": 0, "sign_pp": 1, "sign_pn": -1, "sign_np": -1, "sign_nn": 1, "gain_xy": 4},
        abs=1e-9,
    )
    values = figures(run(["burst", "meas_grid_single.dat", "meas_burst.dat"], CASES))
    assert values["product_err_pct"] == pytest.approx(2.0, abs=1e-3)
    assert values["bursts"] == 10


def test_absolute_paths_without_signoff_dir(run):
    values = figures(run(["loop", str(CASES / "meas_loop_names.dat")]))
    assert values["dc_gain_db"] == pytest.approx(60, abs=0.01)
    assert values["ugf_mhz"] == pytest.approx(0.995, rel=0.01)
    assert values["pm_deg"] == pytest.approx(180 - np.degrees(np.arctan(995) + np.arctan(0.0995)), abs=1)


def test_band_pass_loop_from_the_peak(run, tmp_path):
    frequency = np.logspace(1, 10, 181)
    s = 1j * frequency
    loop_gain = 100 * (s / 1e3) / ((1 + s / 1e3) * (1 + s / 1e5) * (1 + s / 1e7))
    np.savetxt(tmp_path / "band.dat", np.column_stack([frequency, loop_gain.real, loop_gain.imag]))
    values = figures(run(["loop", "band.dat", "--from-peak"], tmp_path))
    assert values["peak_gain_db"] == pytest.approx(40, abs=0.1)
    assert values["ugf_mhz"] == pytest.approx(7.86, rel=0.02)
    # the zero at the origin leads by 90 deg, and its pole and the two others lag
    lag = np.degrees(np.arctan(7860) + np.arctan(78.6) + np.arctan(0.786))
    assert values["pm_deg"] == pytest.approx(180 + 90 - lag, abs=1)
    assert run(["loop", "band.dat"], tmp_path).returncode != 0


def test_thd_settle_and_feedthrough_from_written_files(run, tmp_path):
    time = np.linspace(0, 4e-6, 4001)
    phase = 2 * np.pi * 1e6 * time
    vout = 0.2 * np.sin(phase) + 0.002 * np.sin(3 * phase)
    np.savetxt(tmp_path / "thd.dat", np.column_stack([time, vout]))
    assert figures(run(["thd", "thd.dat", "--skip", "1"], tmp_path))["thd_dbc"] == pytest.approx(-40, abs=0.1)

    value = np.where(time > 1e-6, 0.15 * (1 - np.exp(-(time - 1e-6) / 50e-9)), 0)
    np.savetxt(tmp_path / "wake.dat", np.column_stack([time, value]))
    result = figures(run(["settle", "wake.dat", "--edge", "1e-6", "--name", "settle_ns"], tmp_path))
    assert result["settle_ns"] == pytest.approx(50 * np.log(100), rel=0.01)

    x = np.linspace(-0.2, 0.2, 9)
    sweeps = np.concatenate([np.column_stack([x, 0.001 + 0.02 * x]), np.column_stack([x, -0.002 + 0.03 * x])])
    np.savetxt(tmp_path / "sweep.dat", sweeps)
    np.savetxt(tmp_path / "fs.dat", [[0.201, 0.001], [0.198, -0.002]])
    result = figures(run(["feedthrough", "sweep.dat", "fs.dat", "--samples", "2"], tmp_path))
    assert result["ft_max_pct"] == pytest.approx(3.0)
    assert result["offset_mv"] == pytest.approx(-2)
    assert result["samples"] == 2


@pytest.mark.parametrize(
    "arguments",
    [
        ["bilinear", "absent.dat"],
        ["bilinear", "meas_empty.dat"],
        ["bilinear", "meas_garbled.dat"],
        ["bilinear", "meas_burst.dat"],
        ["burst", "meas_grid.dat", "meas_burst.dat", "--bursts", "11"],
        ["loop", "meas_grid.dat"],
        ["loop", "--middlebrook", "meas_loop_names.dat"],
        ["bw", "meas_garbled.dat"],
        ["thd", "meas_empty.dat"],
        ["settle", "meas_loop_names.dat", "--edge", "1e-6"],
        ["feedthrough", "meas_grid.dat", "meas_burst.dat"],
    ],
)
def test_bad_inputs_exit_non_zero(run, arguments):
    result = run(arguments, CASES)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr


def test_module_entry_point_with_signoff_dir():
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(CASES))
    result = subprocess.run(
        [sys.executable, "-m", "nqmeas", "bilinear", "meas_grid.dat"],
        cwd="/",
        env=environment,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
    assert "fs_mv = 176\n" in result.stdout

    environment["SIGNOFF_DIR"] = str(CASES / "absent")
    result = subprocess.run(
        [sys.executable, "-m", "nqmeas", "bilinear", "meas_grid.dat"],
        cwd="/",
        env=environment,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 1
    assert result.stdout == ""
    assert "can't read" in result.stderr
