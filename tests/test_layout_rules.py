"""LU.b and wide-metal spacing of layout/rules.py on small layouts typed out in tests/cases."""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tests.layout_cases import draw, gds

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "rules.py"

_spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
rules = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rules)

COUNT = re.compile(r"^(\S+) (\S+) violations = (\d+)$", re.M)
PLACE = re.compile(r"^  (\S+) at \(([-\d.]+), ([-\d.]+)\)-\(([-\d.]+), ([-\d.]+)\) um: (.*)$", re.M)

M1 = {"M1.e": 0, "M1.f": 0}
M2 = {"M2.e": 0, "M2.f": 0}
ALL_METAL = {f"M{n}.{r}": 0 for n in range(1, 6) for r in "ef"} | {"TM2.bR": 0}

# case: exit status and every count printed
EXPECTED = {
    "rules_clean": (0, {"LU.b": 0, **ALL_METAL}),
    "rules_lub_far": (1, {"LU.b": 1, **M1}),
    "rules_lub_near": (0, {"LU.b": 0, **M1}),
    "rules_lub_strip": (1, {"LU.b": 1, **M1}),
    "rules_lub_two": (1, {"LU.b": 2, **M1}),
    "rules_lub_nearest": (0, {"LU.b": 0, **M1}),
    "rules_lub_nearest_mirror": (0, {"LU.b": 0, **M1}),
    "rules_lub_wells": (0, {"LU.b": 0, **M1}),
    "rules_lub_nwell_pplus": (1, {"LU.b": 1, **M1}),
    "rules_lub_diagonal": (1, {"LU.b": 1, **M1}),
    "rules_m1e_fail": (1, {"LU.b": 0, "M1.e": 1, "M1.f": 0}),
    "rules_m1e_pass": (0, {"LU.b": 0, **M1}),
    "rules_m3e_fail": (1, {"LU.b": 0, "M3.e": 1, "M3.f": 0}),
    "rules_m3e_pass": (0, {"LU.b": 0, "M3.e": 0, "M3.f": 0}),
    "rules_wide_f_fail": (1, {"LU.b": 0, "M1.e": 0, "M1.f": 1, "M4.e": 0, "M4.f": 1}),
    "rules_wide_f_pass": (0, {"LU.b": 0, **M1, "M4.e": 0, "M4.f": 0}),
    "rules_tm2_fail": (1, {"LU.b": 0, "TM2.bR": 1}),
    "rules_tm2_pass": (0, {"LU.b": 0, "TM2.bR": 0}),
    "rules_tm2_ind": (0, {"LU.b": 0, "TM2.bR": 0}),
    "rules_narrow": (0, {"LU.b": 0, **M1, **M2}),
    "rules_wide_pair": (1, {"LU.b": 0, "M1.e": 1, "M1.f": 0, "M2.e": 1, "M2.f": 0}),
    "rules_short_run": (0, {"LU.b": 0, **M1, **M2}),
    "rules_m1e_three": (1, {"LU.b": 0, "M1.e": 2, "M1.f": 0}),
    "rules_m1e_sides": (1, {"LU.b": 0, "M1.e": 1, "M1.f": 0}),
    "rules_m1e_sides_mirror": (1, {"LU.b": 0, "M1.e": 1, "M1.f": 0}),
    "rules_m1e_jog": (1, {"LU.b": 0, "M1.e": 1, "M1.f": 0}),
    "rules_m1e_jog_mirror": (1, {"LU.b": 0, "M1.e": 1, "M1.f": 0}),
    "rules_wide_f_limits": (0, {"LU.b": 0, **M1, "M5.e": 0, "M5.f": 0}),
    "rules_tm2_limits": (0, {"LU.b": 0, "TM2.bR": 0}),
}

# case: rule, left, bottom, right, top (um) and what is said of the first violation
PLACES = {
    "rules_lub_far": ("LU.b", 26, 0, 27, 1, "N+ Activ beyond 20 um of a substrate tie"),
    "rules_lub_strip": ("LU.b", 21, 0, 31, 1, "N+ Activ beyond 20 um of a substrate tie"),
    "rules_lub_nwell_pplus": ("LU.b", 0, 0, 1, 1, "N+ Activ beyond 20 um of a substrate tie"),
    "rules_m1e_sides": ("M1.e", -0.2, None, 0, None, "space 0.200 um"),
    "rules_m1e_sides_mirror": ("M1.e", 0.5, None, 0.7, None, "space 0.200 um"),
    "rules_m1e_jog": ("M1.e", 0.5, None, 0.7, None, "space 0.180 um"),
    "rules_m1e_jog_mirror": ("M1.e", 0.5, None, 0.7, None, "space 0.180 um"),
    "rules_m3e_fail": ("M3.e", 0.5, None, 0.72, None, "space 0.220 um"),
    "rules_wide_f_fail": ("M1.f", 12, None, 12.5, None, "space 0.500 um"),
    "rules_tm2_fail": ("TM2.bR", 6, None, 10, None, "space 4.000 um"),
    "rules_wide_pair": ("M2.e", 0.4, None, 0.62, None, "space 0.220 um"),
}


def run(capsys, *arguments):
    code = rules.main([str(a) for a in arguments])
    return code, capsys.readouterr().out


def counts(out, cell):
    found = {}
    for name, rule, number in COUNT.findall(out):
        if name == cell:
            assert rule not in found, out
            found[rule] = int(number)
    return found


@pytest.mark.parametrize("case", EXPECTED)
def test_case_counts(case, tmp_path, capsys):
    status, expected = EXPECTED[case]
    code, out = run(capsys, gds(case, tmp_path))
    assert counts(out, case) == expected, out
    assert code == status, out
    assert len(PLACE.findall(out)) == sum(expected.values()), out


@pytest.mark.parametrize("case", PLACES)
def test_where_the_first_violation_lies(case, tmp_path, capsys):
    rule, left, bottom, right, top, said = PLACES[case]
    _, out = run(capsys, gds(case, tmp_path))
    place = next(p for p in PLACE.findall(out) if p[0] == rule)
    box = [float(v) for v in place[1:5]]
    assert box[0] == pytest.approx(left, abs=1e-3) and box[2] == pytest.approx(right, abs=1e-3), out
    if bottom is not None:
        assert box[1] == pytest.approx(bottom, abs=1e-3) and box[3] == pytest.approx(top, abs=1e-3), out
    assert place[5] == said


def test_undrawn_layers_are_named(tmp_path, capsys):
    _, out = run(capsys, gds("rules_m3e_fail", tmp_path))
    assert "rules_m3e_fail M1.e, M1.f: no Metal1 drawn, not judged" in out
    assert "rules_m3e_fail TM2.bR: no TopMetal2 drawn, not judged" in out


def test_nothing_to_judge_fails(tmp_path, capsys):
    code, out = run(capsys, gds("rules_nothing", tmp_path))
    assert code == 2
    assert "rules_nothing LU.b: no N+ area outside a well to judge" in out
    assert "rules_nothing wide-metal spacing: no metal to judge" in out
    assert "violations" not in out


def test_one_rule_with_nothing_to_judge_fails(tmp_path, capsys):
    code, out = run(capsys, gds("rules_no_nplus", tmp_path))
    assert code == 2
    assert "rules_no_nplus LU.b: no N+ area outside a well to judge" in out
    assert counts(out, "rules_no_nplus") == M1

    code, out = run(capsys, gds("rules_no_metal", tmp_path))
    assert code == 2
    assert "rules_no_metal wide-metal spacing: no metal to judge" in out
    assert counts(out, "rules_no_metal") == {"LU.b": 0}


def test_missing_file_fails(tmp_path, capsys):
    code, out = run(capsys, tmp_path / "absent.gds")
    assert code == 2
    assert "absent.gds: no such file" in out


def test_garbled_file_fails(capsys):
    code, out = run(capsys, CASES / "rules_garbled.dat")
    assert code == 2
    assert "rules_garbled.dat: not a GDS file" in out


def test_truncated_gds_fails(tmp_path, capsys):
    path = gds("rules_clean", tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    code, out = run(capsys, path)
    assert code == 2
    assert "not readable as GDS" in out
    assert "violations" not in out


def test_gds_without_cells_fails(tmp_path, capsys):
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    code, out = run(capsys, path)
    assert code == 2
    assert "nocell.gds: no top cell" in out


def test_two_top_cells_need_cell_option(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    for case in ("rules_lub_far", "rules_m1e_fail"):
        draw(layout, layout.create_cell(case), case)
    path = tmp_path / "two.gds"
    layout.write(str(path))

    code, out = run(capsys, path)
    assert code == 2
    assert "2 top cells (rules_lub_far, rules_m1e_fail); name one with --cell" in out

    code, out = run(capsys, path, "--cell", "rules_m1e_fail")
    assert code == 1
    assert counts(out, "rules_m1e_fail") == EXPECTED["rules_m1e_fail"][1]

    code, out = run(capsys, path, "--cell", "nokit_cell")
    assert code == 2
    assert "no cell nokit_cell" in out


def test_top_cell_is_flattened(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    child = layout.create_cell("leaf")
    draw(layout, child, "rules_m1e_fail")
    top = layout.create_cell("pair")
    for dx in (0, 30):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(dx, 0)))
    path = tmp_path / "pair.gds"
    layout.write(str(path))
    code, out = run(capsys, path)
    assert code == 1
    assert counts(out, "pair") == {"LU.b": 0, "M1.e": 2, "M1.f": 0}


def test_several_files(tmp_path, capsys):
    clean, far = gds("rules_clean", tmp_path), gds("rules_lub_far", tmp_path)
    code, out = run(capsys, clean, far)
    assert code == 1
    assert counts(out, "rules_clean")["LU.b"] == 0 and counts(out, "rules_lub_far")["LU.b"] == 1

    code, out = run(capsys, clean, tmp_path / "absent.gds")
    assert code == 2
    assert counts(out, "rules_clean") == EXPECTED["rules_clean"][1]


def test_command_line(tmp_path):
    clean = gds("rules_clean", tmp_path)
    done = subprocess.run([sys.executable, str(SCRIPT), str(clean)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "rules_clean TM2.bR violations = 0" in done.stdout

    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 2
    assert "no such file" in done.stdout


def test_only_wide_metal_passes_a_cell_with_no_nplus(tmp_path, capsys):
    code, out = run(capsys, gds("rules_no_nplus", tmp_path), "--only", "wide")
    assert code == 0, out
    assert "rules_no_nplus LU.b: not asked for" in out
    assert counts(out, "rules_no_nplus") == M1


def test_only_wide_metal_still_fails_a_violation(tmp_path, capsys):
    code, out = run(capsys, gds("rules_m1e_fail", tmp_path), "--only", "wide")
    assert code == 1, out
    assert counts(out, "rules_m1e_fail")["M1.e"] == 1


def test_only_lub_leaves_the_metal_alone(tmp_path, capsys):
    code, out = run(capsys, gds("rules_lub_far", tmp_path), "--only", "lub")
    assert code == 1, out
    assert counts(out, "rules_lub_far") == {"LU.b": 1}
    assert "rules_lub_far wide-metal spacing: not asked for" in out
