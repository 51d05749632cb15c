"""Tests of the loop cut and the double-injection loop gain (python3 -m pytest benches/loop_break_test.py)."""
import importlib.util
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "loop_break.py"
spec = importlib.util.spec_from_file_location("loop_break", SCRIPT)
lb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lb)

NETLIST = """* cells
.subckt amp vdd vss a b
XM1 d g vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XM2 d2 g vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XR1 d g vss rppd w=1u l=10u m=1 b=0
.ends amp
.subckt other x y
XM1 x g y y sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends other
"""


def pins(*items):
    return [("pin", name, number) for name, number in items]


def test_cut_moves_pins_and_adds_sources():
    cut, path = lb.cut_netlist(NETLIST, [[("amp", "gb", pins(("xm1", 2), ("xm2", 2)))]])
    lines = cut.splitlines()
    assert "XM1 d gb vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1" in lines
    assert "XM2 d2 gb vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1" in lines
    assert "XR1 d g vss rppd w=1u l=10u m=1 b=0" in lines
    ends = lines.index(".ends amp")
    assert lines[ends - 2:ends] == ["vbrk_gb gb g dc 0 ac 0", "ibrk_gb 0 gb dc 0 ac 0"]
    assert "XM1 x g y y sg13_lv_nmos w=1u l=1u ng=1 m=1" in lines
    assert path == ""


@pytest.mark.parametrize(
    "breaks",
    [
        [[("nosub", "gb", pins(("xm1", 2)))]],
        [[("amp", "gb", pins(("xm9", 2)))]],
        [[("amp", "gb", pins(("xm1", 2), ("xm1", 1)))]],
        [[("amp", "gb", pins(("xm1", 7)))]],
        [[("amp", "d2", pins(("xm1", 2)))]],
        [[("amp", "gb", [("gates", "nonet")])]],
    ],
    ids=["no subckt", "no instance", "two nets", "pin past the nodes", "node exists", "no gate on the net"],
)
def test_cut_refuses(breaks):
    with pytest.raises(lb.LoopError):
        lb.cut_netlist(NETLIST, breaks)


def test_cut_by_gates_on_a_net_moves_only_gates():
    cut, _ = lb.cut_netlist(NETLIST, [[("amp", "gb", [("gates", "g")])]])
    lines = cut.splitlines()
    assert "XM1 d gb vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1" in lines
    assert "XM2 d2 gb vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1" in lines
    assert "XR1 d g vss rppd w=1u l=10u m=1 b=0" in lines


def test_hold_moves_pins_onto_a_held_node():
    breaks = [[("amp", "gb", pins(("xm1", 2)))]]
    holds = [[("amp", "hd", pins(("xm2", 1)))]]
    cut, path = lb.cut_netlist(NETLIST, breaks, "", holds)
    lines = cut.splitlines()
    assert "XM1 d gb vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1" in lines
    assert "XM2 hd g vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1" in lines
    ends = lines.index(".ends amp")
    assert lines[ends - 4:ends] == ["vbrk_gb gb g dc 0 ac 0", "ibrk_gb 0 gb dc 0 ac 0",
                                    "lhold_hd hd d2 1e6", "chold_hd hd 0 1"]
    assert path == ""


def test_hold_refused_on_a_taken_node_or_two_nets():
    breaks = [[("amp", "gb", pins(("xm1", 2)))]]
    for holds in ([[("amp", "gb", pins(("xm2", 1)))]], [[("amp", "hd", pins(("xm2", 1), ("xm2", 3)))]]):
        with pytest.raises(lb.LoopError):
            lb.cut_netlist(NETLIST, breaks, "", holds)


def test_holds_parsed_and_optional():
    deck = "* t\n*@break nq_adders gb1 XMf1:2\n*@hold nq_adders ha1 XMa1:2 || notch_quad ha1 gates@xadd_f1\n"
    assert lb.parse_breaks(deck, "*@hold") == [[("nq_adders", "ha1", pins(("xma1", 2))),
                                                 ("notch_quad", "ha1", [("gates", "xadd_f1")])]]
    assert lb.parse_breaks(deck) == [[("nq_adders", "gb1", pins(("xmf1", 2)))]]
    assert lb.parse_breaks("* t\n*@break a b X1:2\n", "*@hold") == []
    with pytest.raises(lb.LoopError):
        lb.parse_breaks("* t\n*@hold nq_adders ha1\n", "*@hold")


TOP = """* drawn top, flat
.subckt top a b
X1 d g vss vss sg13_lv_nmos w=1u l=1u
X2 d2 g vss vss sg13_lv_nmos w=1u l=1u
.ends top
"""
PARENT = """.subckt top a b
xamp vdd vss a b amp
.ends top
"""


def test_first_alternative_found_is_cut_and_its_path_given():
    breaks = [[("amp", "gb", pins(("xm1", 2), ("xm2", 2))), ("top", "gb", [("gates", "g")])]]
    cut, path = lb.cut_netlist(NETLIST, breaks, PARENT)
    assert "XM1 d gb vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1" in cut.splitlines()
    assert path == "xamp."
    cut, path = lb.cut_netlist(TOP, breaks, PARENT)
    assert "X1 d gb vss vss sg13_lv_nmos w=1u l=1u" in cut.splitlines()
    assert path == ""


def test_breaks_parsed_and_required():
    deck = "* t\n*@break nq_load sb XM1:2 XM2:2\n"
    assert lb.parse_breaks(deck) == [[("nq_load", "sb", pins(("xm1", 2), ("xm2", 2)))]]
    deck = "* t\n*@break nq_load sb XM1:2 || notch_quad sb gates@xload_vsink\n"
    assert lb.parse_breaks(deck) == [[("nq_load", "sb", pins(("xm1", 2))),
                                      ("notch_quad", "sb", [("gates", "xload_vsink")])]]
    with pytest.raises(lb.LoopError):
        lb.parse_breaks("* t\nr1 a 0 1k\n")
    with pytest.raises(lb.LoopError):
        lb.parse_breaks("* t\n*@break nq_load sb XM1\n")
    with pytest.raises(lb.LoopError):
        lb.parse_breaks("* t\n*@break nq_load sb gates@\n")


def test_deck_copy_of_a_netlist_subcircuit_is_dropped():
    body = "* deck\n.subckt amp vdd vss a b\nXM1 a a vss vss sg13_lv_nmos w=1u l=1u\n.ends\nv1 a 0 1\n"
    out = lb.drop_defined(body, NETLIST)
    assert ".subckt amp" not in out and "v1 a 0 1" in out
    with pytest.raises(lb.LoopError):
        lb.drop_defined("* deck\n.subckt amp a\nr1 a 0 1\n", NETLIST)


def unilateral(frequency, gain, z_forward, z_return):
    """Injection records of a loop v_return = -G v_forward - Z_return i, forward side Z_forward to ground."""
    vf = 1 / (1 + gain + z_return / z_forward)
    vr = vf - 1
    v = 1 / (1 / z_forward + (1 + gain) / z_return)
    ib = v * (1 + gain) / z_return
    return vf, vr, ib


def test_return_ratios_give_the_loaded_gain():
    f = np.logspace(3, 9, 61)
    s = 2j * np.pi * f
    gain = 100 / (1 + s / (2 * np.pi * 1e5))
    z_forward = 1 / (1 / 20e3 + s * 1e-12)
    z_return = 5e3 + 0 * s
    vf, vr, ib = unilateral(f, gain, z_forward, z_return)
    tv, ti = lb.return_ratios(f, vf, vr, f, ib)
    t = lb.middlebrook(tv, ti)
    expected = gain * z_forward / (z_forward + z_return)
    assert np.allclose(t, expected, rtol=1e-9)
    # the voltage ratio alone reads the gain unloaded: off by the 20 k / 25 k divider at low frequency
    assert abs(tv[0] / expected[0]) > 1.2


def test_return_ratios_refuse_mismatched_or_dead_records():
    f = np.array([1e3, 1e4])
    one = np.ones(2, dtype=complex)
    with pytest.raises(lb.MeasurementError):
        lb.return_ratios(f, one, -one, f * 2, 0.5 * one)
    with pytest.raises(lb.MeasurementError):
        lb.return_ratios(f, 0 * one, -one, f, 0.5 * one)


def result(tag, pm):
    return (tag, 0.0, 0.0, 1.0, pm, None, None, None)


def test_worst_is_the_lowest_margin_in_either_order():
    a, b = result("a", 47.0), result("b", 61.0)
    assert lb.worst([a, b])[0] == "a"
    assert lb.worst([b, a])[0] == "a"


def test_manifest_read_and_refused(tmp_path):
    good = tmp_path / "good.lst"
    good.write_text("p0a1 -200 200 1\np0a2 -200 200 2\n")
    assert lb.read_manifest(good) == [("p0a1", -200.0, 200.0, 1.0), ("p0a2", -200.0, 200.0, 2.0)]
    for name, text in (("short.lst", "p0a1 -200 200\n"), ("text.lst", "p0a1 x 200 1\n"), ("empty.lst", "\n")):
        (tmp_path / name).write_text(text)
        with pytest.raises(lb.MeasurementError):
            lb.read_manifest(tmp_path / name)
    with pytest.raises(lb.MeasurementError):
        lb.read_manifest(tmp_path / "missing.lst")


# A transconductor loop with one dependent source: its return ratio is the exact loop gain,
# T = gm (Zo || (R2 + Zr)) Zr / (R2 + Zr) with Zr = Rin || Cin || Cr.
TOY_CELLS = """* toy
.subckt toy vss
rin r vss 100k
cin r vss 0.2p
g1 o vss r vss 1m
ro o vss 100k
co o vss 1p
r2 o r 20k
cr r vss 0.3p
.ends toy
"""

TOY_DECK = """* toy loop
*@break toy f rin:1 cin:1 g1:3
xdut 0 toy
.control
set wr_singlescale
alter @v.xdut.vbrk_f[acmag] = 1
ac dec 20 1k 10g
wrdata toy_v.dat v(xdut.f) v(xdut.r)
alter @v.xdut.vbrk_f[acmag] = 0
alter @i.xdut.ibrk_f[acmag] = 1
ac dec 20 1k 10g
wrdata toy_i.dat i(v.xdut.vbrk_f)
echo "toy 0 0 1" >> loops.lst
.endc
.end
"""


def toy_loop_gain(f):
    s = 2j * np.pi * f
    zr = 1 / (1 / 100e3 + s * 0.5e-12)
    zo = 1 / (1 / 100e3 + s * 1e-12)
    zb = 20e3 + zr
    return 1e-3 * (zo * zb / (zo + zb)) * zr / zb


def toy_run(tmp_path, monkeypatch, deck_text, cells=TOY_CELLS):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    if not kit.is_file():
        pytest.fail(f"{kit} not found")
    (tmp_path / "header.spice").write_text(f".lib {kit} mos_tt\n.temp 27\n")
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "toy_loop.sp").write_text(deck_text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lb.run(tmp_path / "toy_loop.sp", "toy_loop.dat")


def test_toy_loop_known_answer(tmp_path, monkeypatch, capsys):
    toy_run(tmp_path, monkeypatch, TOY_DECK)
    data = np.loadtxt(tmp_path / "toy_loop.dat")
    f = data[:, 0]
    t = lb.middlebrook(data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4])
    assert np.allclose(t, toy_loop_gain(f), rtol=1e-4)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    pm, ugf, _ = lb.phase_margin(f, toy_loop_gain(f))
    assert float(printed["pm_deg"]) == pytest.approx(pm, abs=0.05)
    assert float(printed["ugf_mhz"]) == pytest.approx(ugf / 1e6, rel=1e-3)


# The toy with a second path from o back into r through a buffer e2; holding e2's input opens that path at AC, so
# the loop gain read at f is the toy's own again, while without the hold it is not.
TOY_SECOND_PATH = TOY_CELLS.replace(".ends toy", "e2 s vss o vss 1\ng2 r vss s vss 20u\n.ends toy")


def test_hold_opens_a_second_path_at_ac(tmp_path, monkeypatch, capsys):
    held = TOY_DECK.replace("*@break toy f rin:1 cin:1 g1:3", "*@break toy f rin:1 cin:1 g1:3\n*@hold toy h e2:3")
    toy_run(tmp_path, monkeypatch, held, TOY_SECOND_PATH)
    assert "lhold_h h o 1e6" in (tmp_path / "cells_cut.spice").read_text().splitlines()
    data = np.loadtxt(tmp_path / "toy_loop.dat")
    t = lb.middlebrook(data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4])
    assert np.allclose(t, toy_loop_gain(data[:, 0]), rtol=1e-4)
    capsys.readouterr()
    toy_run(tmp_path, monkeypatch, TOY_DECK, TOY_SECOND_PATH)
    data = np.loadtxt(tmp_path / "toy_loop.dat")
    t = lb.middlebrook(data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4])
    assert abs(t[0] / toy_loop_gain(data[:1, 0])[0] - 1) > 0.5


def test_toy_loop_fails_on_ngspice_error(tmp_path, monkeypatch):
    with pytest.raises(lb.LoopError):
        toy_run(tmp_path, monkeypatch, TOY_DECK.replace("i(v.xdut.vbrk_f)", "i(v.xdut.nosource)"))


def test_toy_loop_fails_without_records(tmp_path, monkeypatch):
    with pytest.raises(lb.MeasurementError):
        toy_run(tmp_path, monkeypatch, TOY_DECK.replace('echo "toy 0 0 1" >> loops.lst', ""))


def test_usage_takes_only_from_peak(capsys):
    assert lb.main(["loop_break.py"]) == 2
    assert lb.main(["loop_break.py", "deck.sp", "--peak"]) == 2
    assert lb.main(["loop_break.py", "deck.sp", "--from-peak", "--from-peak"]) == 2
    assert "usage" in capsys.readouterr().err


def test_run_needs_the_signoff_environment(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(lb.LoopError):
        lb.run(tmp_path / "any.sp", "any.dat")
