import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))

import char_mos  # noqa: E402
from char_mos import CharError  # noqa: E402


# vgs_at
def test_vgs_at_square_law():
    vgs = np.arange(0, 1.2, 0.005)
    ids = 100e-6 * np.clip(vgs - 0.3, 0, None) ** 2 + 1e-12
    assert char_mos.vgs_at(vgs, ids, 4e-6) == pytest.approx(0.5, abs=2e-3)
    assert char_mos.vgs_at(vgs, ids, 16e-6) == pytest.approx(0.7, abs=2e-3)


def test_vgs_at_out_of_range():
    vgs = np.linspace(0, 1, 50)
    ids = 1e-6 * vgs + 1e-9
    with pytest.raises(CharError):
        char_mos.vgs_at(vgs, ids, 1e-3)
    with pytest.raises(CharError):
        char_mos.vgs_at(vgs, ids, 1e-12)


# parse_figures
def test_parse_figures_reads_values():
    text = "noise\nm6_gm = 1.5e-05\nfol_gain = 0.99\n"
    assert char_mos.parse_figures(text, ["m6_gm", "fol_gain"]) == {"m6_gm": 1.5e-05, "fol_gain": 0.99}


def test_parse_figures_missing_fails():
    with pytest.raises(CharError):
        char_mos.parse_figures("m6_gm = 1.5e-05\n", ["m6_gm", "m6_gmb"])


def test_parse_figures_garbled_fails():
    with pytest.raises(CharError):
        char_mos.parse_figures("m6_gm = 1.5e-0x5\n", ["m6_gm"])
    with pytest.raises(CharError):
        char_mos.parse_figures("m6_gm = nan\n", ["m6_gm"])


# read_sweep
def test_read_sweep_wrong_columns_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    np.savetxt(path, np.ones((20, 3)))
    with pytest.raises(CharError):
        char_mos.read_sweep(path)


def test_read_sweep_missing_or_garbled_fails(tmp_path):
    with pytest.raises(CharError):
        char_mos.read_sweep(tmp_path / "none.dat")
    path = tmp_path / "garbled.dat"
    path.write_text("0 1 2 x 4 5\n" * 20)
    with pytest.raises(CharError):
        char_mos.read_sweep(path)


# corners and kit
def test_corners_of_the_limits():
    names = [corner["name"] for corner in char_mos.read_corners()]
    assert names == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def test_corner_without_vdd_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(CharError):
        char_mos.read_corners(path)


def test_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert char_mos.main([str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out" / "char.rst").exists()


# rendering
def fake_row(name, vt):
    row = {"corner": {"name": name, "vdd": 1.2, "temp": 27}, "eta_m6": 0.12, "eta_fol": 0.2}
    row.update(fol_gain=0.99, fol_gain_gm=0.99)
    for device, *_ in char_mos.DEVICES:
        row[f"vt_{device}"] = vt
        row[f"k_{device}"] = 100.0
        row[f"vdsat_{device}"] = [0.1, 0.12, 0.15]
    return row


def test_render_a_corner_a_row():
    text = char_mos.render([fake_row("tt", 0.25), fake_row("ss_hot", 0.35)])
    assert text.count(".. list-table::") == 3
    assert text.index("tt (1.2 V") < text.index("ss_hot (1.2 V")
    assert "0.250, 100.0" in text and "0.350, 100.0" in text
    assert "100 / 120 / 150" in text


def test_check_row_rejects_nan():
    row = fake_row("tt", 0.25)
    row["vdsat_n1"] = [0.1, float("nan"), 0.15]
    with pytest.raises(CharError):
        char_mos.check_row(row)


# one corner through ngspice
def test_typical_corner_runs(tmp_path):
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
    row = char_mos.characterise(char_mos.kit_root(), corner, tmp_path)
    # nMOS K per square several times the pMOS one, thresholds in a sane window
    assert 2.5 < row["k_n1"] / row["k_p1"] < 8
    assert 0.1 < row["vt_n1"] < 0.4 and 0.2 < row["vt_p1"] < 0.5
    # Vdsat rises with density
    assert all(np.diff(row["vdsat_n3"]) > 0) and all(np.diff(row["vdsat_p05"]) > 0)
    # well on the source: the measured follower gain is gm/(gm + gds)
    assert row["fol_gain"] == pytest.approx(row["fol_gain_gm"], abs=1e-3)
    assert 0.05 < row["eta_m6"] < 0.3
