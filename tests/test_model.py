"""Tests of the notch-quad model: block fits with known answers, refused records, the netlist cut."""
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import blocks, netedit
from model.bench import figures
from model.multiplier import Multiplier

CASES = Path(__file__).resolve().parent / "cases"
DRAINS = {"g1": "outp", "g2": "outn", "g3": "outp", "g4": "outn"}

# synthetic blocks: linear adders, a square-law quad on a fixed tail, a linear load and followers
A, GAIN_Y, BIAS = 0.3, 0.5, 0.25
K, VT, N = 200e-6, 0.33, 1.0
TAIL = 4 * K * 0.5 ** 2
RL, FOLLOWER, CM = 20e3, 0.98, 0.25
POLE, DENSITY = 60e6, 100e-9
LAW = (K, VT, N, 0.0, 0.0, 0.0, 0.5, np.inf)
# 2 a gy K XY for a square-law quad, through RL and the followers
FULL_SCALE = 2 * A * GAIN_Y * K * 0.2 * 0.2 * RL * FOLLOWER


def table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{v:.10e}" for v in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def synthetic_gates(x, y):
    return {g: BIAS + A * sx * x / 2 + GAIN_Y * sy * y / 2 for g, (sx, sy) in blocks.GATE_SIGNS.items()}


def source(gates):
    quad = {"tail_at_zero": TAIL, "tail_slope": 0.0, **dict(zip(blocks.QUAD_NAMES, LAW))}
    return blocks.quad_source(gates, [CM] * 4, quad)


def write_records(folder, swap_gates=()):
    folder = Path(folder)
    table(folder / "rest.dat", ["outp", "outn", "vop", "von", "vs"],
          [[CM, CM, 0.6, 0.6, source([BIAS] * 4)]])

    axis = np.linspace(-0.2, 0.2, 9)
    rows = []
    for y in axis:
        for x in axis:
            g = synthetic_gates(x, y)
            for first, second in swap_gates:
                g[first], g[second] = g[second], g[first]
            rows.append([x / 2, x, y, g["g1"], g["g2"], g["g3"], g["g4"]])
    table(folder / "adders.dat", ["v-sweep", "x", "y", "g1", "g2", "g3", "g4"], rows)

    rows = []
    for d1 in np.linspace(-0.15, 0.15, 7):
        for d2 in np.linspace(-0.15, 0.15, 7):
            gates = [BIAS + d1, BIAS + d2, BIAS - d1 / 2, BIAS]
            vs = source(gates)
            currents = [blocks.drain_current(vs - g, vs - CM, *LAW) for g in gates]
            rows.append([d1, vs, *gates, CM, CM, CM, CM, *currents])
    names = ["v-sweep", "vs", "qg1", "qg2", "qg3", "qg4", "qd1", "qd2", "qd3", "qd4", "i1", "i2", "i3", "i4"]
    table(folder / "quad.dat", names, rows)

    test = np.linspace(-3e-6, 3e-6, 13)
    table(folder / "load.dat", ["i-sweep", "vp", "vn", "vout"],
          [[i, CM + RL * i, CM - RL * i, FOLLOWER * 2 * RL * i] for i in test])

    frequency = np.geomspace(1e5, 5e9, 95)
    response = RL * FOLLOWER / (1 + 1j * frequency / POLE)
    table(folder / "pole.dat", ["frequency", "zt", "zt"],
          [[f, z.real, z.imag] for f, z in zip(frequency, response)])

    frequency = np.geomspace(1e3, 1e8, 101)
    table(folder / "noise.dat", ["frequency", "onoise_spectrum"], [[f, DENSITY] for f in frequency])
    return folder


def test_synthetic_blocks_give_the_known_full_scale(tmp_path):
    params = blocks.load_folder(write_records(tmp_path), DRAINS)
    model = Multiplier(params)
    assert model.full_scale() == pytest.approx(FULL_SCALE, rel=5e-3)
    assert model.full_scale() > 0
    assert model.vout(0.2, -0.2) == pytest.approx(-FULL_SCALE, rel=5e-3)
    assert params["quad"]["k"] == pytest.approx(K, rel=0.02)
    assert params["quad"]["vt"] == pytest.approx(VT, abs=5e-3)
    assert params["load"][1] == pytest.approx(RL, rel=1e-3)
    assert params["follower"][1] == pytest.approx(FOLLOWER, rel=1e-3)
    assert params["pole_hz"] == pytest.approx(POLE, rel=0.01)
    terms = model.bilinear_terms(steps=5)
    assert terms["gain_xy"] == pytest.approx(FULL_SCALE / 0.04, rel=5e-3)
    assert terms["nonlin_pct"] < 0.2


def test_figures_are_the_relative_error_either_side(tmp_path):
    params = blocks.load_folder(write_records(tmp_path), DRAINS)
    low = figures(params, FULL_SCALE * 0.98)
    high = figures(params, FULL_SCALE * 1.02)
    assert low["fs_error_pct"] == pytest.approx(100 * (1 / 0.98 - 1), abs=0.6)
    assert high["fs_error_pct"] == pytest.approx(100 * (1 - 1 / 1.02), abs=0.6)
    assert 1.0 < low["fs_error_pct"] < 3.0 and 1.0 < high["fs_error_pct"] < 3.0
    assert high["a"] == pytest.approx(A, rel=1e-3)
    assert high["y_gain"] == pytest.approx(GAIN_Y, rel=1e-3)
    with pytest.raises(blocks.BlockError):
        figures(params, -FULL_SCALE)


def test_noise_is_the_density_over_the_band(tmp_path):
    params = blocks.load_folder(write_records(tmp_path), DRAINS)
    expected = DENSITY * np.sqrt(40e6 - 1e3)
    assert figures(params, FULL_SCALE)["noise_uv"] == pytest.approx(expected * 1e6, rel=1e-3)
    with pytest.raises(ValueError):
        Multiplier(params).noise_rms(1e3, 2e8)


def test_drains_swapped_turn_the_product_over(tmp_path):
    swapped = {g: "outn" if d == "outp" else "outp" for g, d in DRAINS.items()}
    model = Multiplier(blocks.load_folder(write_records(tmp_path), swapped))
    assert model.full_scale() == pytest.approx(-FULL_SCALE, rel=5e-3)
    with pytest.raises(blocks.BlockError):
        blocks.load_folder(tmp_path, {"g1": "outp", "g2": "outp", "g3": "outp", "g4": "outn"})


def test_swapped_gate_columns_are_refused(tmp_path):
    with pytest.raises(blocks.BlockError, match="g1"):
        blocks.load_folder(write_records(tmp_path, swap_gates=[("g1", "g2")]), DRAINS)
    with pytest.raises(blocks.BlockError, match="g1"):
        blocks.load_folder(write_records(tmp_path, swap_gates=[("g1", "g3")]), DRAINS)


@pytest.mark.parametrize(
    "name, replacement",
    [
        ("adders.dat", "model_adders_garbled.dat"),
        ("quad.dat", "model_load_as_quad.dat"),
        ("load.dat", None),
        ("noise.dat", "empty"),
    ],
    ids=["garbled adders", "load record given as the quad's", "no load record", "empty noise record"],
)
def test_bad_records_are_refused(tmp_path, name, replacement):
    write_records(tmp_path)
    if replacement is None:
        (tmp_path / name).unlink()
    elif replacement == "empty":
        (tmp_path / name).write_text("")
    else:
        shutil.copy(CASES / replacement, tmp_path / name)
    with pytest.raises(blocks.BlockError):
        blocks.load_folder(tmp_path, DRAINS)


def test_reversed_load_sweep_is_refused(tmp_path):
    write_records(tmp_path)
    text = (tmp_path / "load.dat").read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    flipped = [" ".join([r[0], r[2], r[1], r[3]]) for r in rows]
    (tmp_path / "load.dat").write_text("\n".join([text[0], *flipped]) + "\n")
    with pytest.raises(blocks.BlockError, match="load"):
        blocks.load_folder(tmp_path, DRAINS)


def test_pole_needs_a_fall_inside_the_sweep():
    f = np.geomspace(1e5, 1e7, 20)
    flat = {"frequency": f, "zt#1": np.ones_like(f), "zt#2": np.zeros_like(f)}
    with pytest.raises(blocks.BlockError):
        blocks.fit_pole(flat)
    fall = 1 / (1 + 1j * f / 2e6)
    assert blocks.fit_pole({"frequency": f, "zt#1": fall.real, "zt#2": fall.imag}) == pytest.approx(2e6, rel=0.01)
    with pytest.raises(blocks.BlockError):
        blocks.fit_pole({"frequency": f[::-1], "zt#1": fall.real, "zt#2": fall.imag})


# netlist cut

def test_cut_moves_quad_gates_and_drains_and_adds_the_sources():
    text = (CASES / "model_quad_top.spice").read_text()
    cut, info = netedit.cut_quad(text)
    lines = cut.splitlines()
    assert info == {"subckt": "top", "path": "", "source": "vs", "drains": DRAINS}
    assert "X1 vs qg1 qd1 vs sg13_lv_pmos w=7.3u l=1.4u" in lines
    assert "X2 qd2 qg2 vs vs sg13_lv_pmos w=7.3u l=1.4u" in lines
    assert "X3 qd3 qg3 vs vs sg13_lv_pmos w=7.3u l=1.4u" in lines
    assert "X4 vs qg4 qd4 vs sg13_lv_pmos w=7.3u l=1.4u" in lines
    for k, out in enumerate(("outp", "outn", "outp", "outn"), 1):
        assert f"vbrk_qg{k} qg{k} g{k} dc 0 ac 0" in lines
        assert f"vbrk_qd{k} qd{k} qm{k} dc 0" in lines
        assert f"ehold_qd{k} qm{k} {out} hold{out[-1]} {out} 0" in lines
    assert "iload outn outp dc 0 ac 0" in lines
    assert not any(line.lower().startswith("ibrk") for line in lines)
    untouched = [line for line in text.splitlines() if not line.startswith(("X1 ", "X2 ", "X3 ", "X4 ", ".ends"))]
    assert all(line in lines for line in untouched)
    assert lines.index(".ends top") == len(lines) - 1


def test_cut_inside_a_leaf_gives_its_path():
    leaf = (CASES / "model_quad_top.spice").read_text().replace(".subckt top", ".subckt core").replace(
        ".ends top", ".ends core")
    parent = ".subckt top vdd vss g1 g2 g3 g4 vop von\nxcore vdd vss g1 g2 g3 g4 vop von core\n.ends top\n"
    cut, info = netedit.cut_quad(leaf + parent)
    assert info["path"] == "xcore." and info["subckt"] == "core"


@pytest.mark.parametrize(
    "old, new",
    [
        ("X3 outp g3 vs vs", "X3 outn g3 vs vs"),
        ("X4 vs g4 outn vs", "X4 vs g9 outn vs"),
        ("X2 outn g2 vs vs", "X2 outn g2 vt vt"),
        ("X3 outp g3 vs vs", "X3 rp g3 vs vs"),
        ("X7 outp rp vss", "X7 outp qm1 vss"),
    ],
    ids=["three drains on outn", "no device on g4", "no common source", "drain on no output", "node taken"],
)
def test_cut_refuses_a_quad_it_cannot_read(old, new):
    text = (CASES / "model_quad_top.spice").read_text()
    assert old in text
    with pytest.raises(netedit.NetlistError):
        netedit.cut_quad(text.replace(old, new))
