"""nq_sleep flow figures: the corner slack and detailed-route readers."""
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUNNER = ROOT / "tools" / "logic_run.py"

spec = importlib.util.spec_from_file_location("logic_run", RUNNER)
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)

# worst path of each group in the report, read by eye
KNOWN = {("slow", "setup"): 4.2557, ("slow", "hold"): 0.4169,
         ("fast", "setup"): 4.3975, ("fast", "hold"): 0.1456}


def case(name):
    return (CASES / name).read_text()


def swap_corners(text):
    return text.replace("slow", "@").replace("fast", "slow").replace("@", "fast")


def test_corner_slacks_known_answer():
    assert logic_run.corner_slacks(case("logic_corner_slack.rpt")) == KNOWN


def test_corner_slacks_either_order():
    text = case("logic_corner_slack.rpt")
    swapped = logic_run.corner_slacks(swap_corners(text))
    assert swapped == {("fast" if c == "slow" else "slow", k): v for (c, k), v in KNOWN.items()}
    # sections in the other order: fast first
    head, _, rest = text.partition("==== corner fast setup")
    reordered = "==== corner fast setup" + rest + head
    assert logic_run.corner_slacks(reordered) == KNOWN


def test_corner_slacks_violated_is_worst():
    text = case("logic_corner_slack.rpt")
    text = text.replace("0.4169   slack (MET)", "-0.0312   slack (VIOLATED)")
    slacks = logic_run.corner_slacks(text)
    assert slacks[("slow", "hold")] == -0.0312 and slacks[("fast", "hold")] == 0.1456
    text = case("logic_corner_slack.rpt").replace("4.3975   slack (MET)", "2.1987   slack (MET)")
    assert logic_run.corner_slacks(text)[("fast", "setup")] == 2.1987


@pytest.mark.parametrize("change, message", [
    (lambda t: t.partition("==== corner fast hold")[0], "no hold paths at fast"),
    (lambda t: t.replace("slack (MET)", "slack MET"), "no setup paths"),
    (lambda t: t.replace("0.1456   slack (MET)", "-0.1456   slack (MET)"), "marked MET"),
    (lambda t: t.replace("Corner: fast", "Corner: slow", 1), "a slow path in the fast section"),
    (lambda t: t.replace("==== corner slow hold", "==== corner slow setup"), "repeated"),
    (lambda t: t.replace("==== corner fast hold", "==== corner typ hold"), "a fast path in the typ section"),
    (lambda t: "Error: STA-0562\n" + t, "before the first section"),
    (lambda t: "", "no setup paths at slow"),
])
def test_corner_slacks_garbled(change, message):
    with pytest.raises(logic_run.FigureError, match=message):
        logic_run.corner_slacks(change(case("logic_corner_slack.rpt")))


def test_route_violations():
    assert logic_run.route_violations(case("logic_route_clean.log"), case("logic_route_drc_clean.rpt")) == 0
    assert logic_run.route_violations(case("logic_route_three.log"), case("logic_route_drc_three.rpt")) == 3


def test_route_violations_disagree_or_garbled():
    with pytest.raises(logic_run.FigureError, match="counts 0 violations, its DRC report lists 3"):
        logic_run.route_violations(case("logic_route_clean.log"), case("logic_route_drc_three.rpt"))
    with pytest.raises(logic_run.FigureError, match="counts 3 violations, its DRC report lists 0"):
        logic_run.route_violations(case("logic_route_three.log"), case("logic_route_drc_clean.rpt"))
    with pytest.raises(logic_run.FigureError, match="no violation count"):
        logic_run.route_violations("", case("logic_route_drc_clean.rpt"))
    truncated = "\n".join(case("logic_route_drc_three.rpt").splitlines()[:-1])
    with pytest.raises(logic_run.FigureError, match="unread entry"):
        logic_run.route_violations(case("logic_route_three.log"), truncated)


def flow_tree(root, drop=None):
    """A flow work folder holding the report cases."""
    files = {
        root / "reports" / logic_run.FLOW_PATH / "6_corner_slack.rpt": "logic_corner_slack.rpt",
        root / "reports" / logic_run.FLOW_PATH / "5_route_drc.rpt": "logic_route_drc_clean.rpt",
        root / "logs" / logic_run.FLOW_PATH / "5_2_route.log": "logic_route_clean.log",
    }
    for path, name in files.items():
        if name != drop:
            path.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / name, path)
    return root


def test_flow_command_prints_worst_of_both_corners(tmp_path):
    work = flow_tree(tmp_path)
    proc = subprocess.run([sys.executable, str(RUNNER), "flow", "--work", str(work)], capture_output=True,
                          text=True)
    assert proc.returncode == 0, proc.stderr
    lines = proc.stdout.splitlines()
    assert lines[-3:] == ["setup_slack_ns = 4.2557", "hold_slack_ns = 0.1456", "route_violations = 0"]


@pytest.mark.parametrize("drop", ["logic_corner_slack.rpt", "logic_route_drc_clean.rpt", "logic_route_clean.log"])
def test_flow_command_fails_on_a_missing_report(tmp_path, drop):
    work = flow_tree(tmp_path, drop)
    proc = subprocess.run([sys.executable, str(RUNNER), "flow", "--work", str(work)], capture_output=True,
                          text=True)
    assert proc.returncode != 0
    assert "=" not in proc.stdout and "missing" in proc.stderr
