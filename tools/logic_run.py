"""nq_sleep figures: the self-checking bench and the reset test in Icarus, and the stock flow's reports.

    python3 tools/logic_run.py bench     failures = N over every parameter pair
    python3 tools/logic_run.py reset     unknown_outputs = N over every parameter pair
    python3 tools/logic_run.py flow      setup_slack_ns, hold_slack_ns, route_violations of build/flow
"""
import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "nq_sleep.sv"
BENCH = ROOT / "tb" / "nq_sleep_tb.sv"
RESET = ROOT / "tb" / "nq_sleep_reset_tb.sv"
FLOW_WORK = ROOT / "build" / "flow"
FLOW_PATH = Path("ihp-sg13g2") / "nq_sleep" / "base"

# the product's pair first, then the shortest legal wake, a counter that saturates at all ones, and a wider one
PAIRS = [(24, 7), (20, 0), (31, 30), (32, 1)]
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}


class FigureError(Exception):
    """A run or report that gives no figure."""


# Icarus

def simulate(top, testbench, rtl, wake, fast, work):
    """Compile and run one testbench at one parameter pair; return what it printed."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise FigureError("iverilog or vvp not found on PATH")
    exe = Path(work) / f"{top}_{wake}_{fast}.vvp"
    compiled = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-Wno-timescale", "-I", str(Path(testbench).parent), "-s", top, f"-P{top}.WAKE_CYCLES={wake}",
         f"-P{top}.FAST_CYCLES={fast}", "-o", str(exe), str(testbench), str(rtl)],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise FigureError(f"iverilog exit {compiled.returncode} for {top} at {wake}, {fast}:\n"
                          f"{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run([vvp, "-n", str(exe)], capture_output=True, text=True)
    if ran.returncode != 0:
        raise FigureError(f"vvp exit {ran.returncode} for {top} at {wake}, {fast}:\n{ran.stdout[-2000:]}"
                          f"{ran.stderr[-2000:]}")
    return ran.stdout


def summary(text, top, wake, fast, count, total):
    """The testbench's one summary line: check its parameters and return (count, total)."""
    pattern = (rf"^{top} WAKE_CYCLES=(\d+) FAST_CYCLES=(\d+) .*\b{total}=(\d+) {count}=(\d+)\s*$")
    lines = [m for m in (re.match(pattern, line) for line in text.splitlines()) if m]
    if len(lines) != 1:
        raise FigureError(f"{top}: {len(lines)} summary lines, expected one")
    m = lines[0]
    if (int(m.group(1)), int(m.group(2))) != (wake, fast):
        raise FigureError(f"{top}: ran WAKE_CYCLES {m.group(1)}, FAST_CYCLES {m.group(2)}, "
                          f"asked {wake}, {fast}")
    if int(m.group(3)) == 0:
        raise FigureError(f"{top}: no {total}")
    return int(m.group(4)), int(m.group(3))


def bench_failures(text, wake, fast):
    failures, _ = summary(text, "nq_sleep_tb", wake, fast, "failures", "checks")
    if not re.search(r"\breadies=[1-9]", text):
        raise FigureError("nq_sleep_tb: ready was never expected, so the count was not checked")
    return failures


def reset_unknowns(text, wake, fast):
    unknown, _ = summary(text, "nq_sleep_reset_tb", wake, fast, "unknown_outputs", "samples")
    return unknown


def run_pairs(top, testbench, reader, rtl, pairs):
    total = 0
    with tempfile.TemporaryDirectory(prefix="nq_logic_") as work:
        for wake, fast in pairs:
            out = simulate(top, testbench, rtl, wake, fast, work)
            for line in out.splitlines():
                if line.startswith(("FAIL", "UNKNOWN")):
                    print(line)
            count = reader(out, wake, fast)
            print(f"WAKE_CYCLES {wake}, FAST_CYCLES {fast}: {count}")
            total += count
    return total


# flow reports

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


def corner_slacks(text):
    """Worst slack of each corner and check from the flow's corner report: {(corner, check): ns}."""
    sections = {}
    current = None
    for line in text.splitlines():
        head = re.match(r"^==== corner (\S+) (\S+)\s*$", line)
        if head:
            current = (head.group(1), head.group(2))
            if current in sections or current[1] not in CHECKS:
                raise FigureError(f"corner report: section {' '.join(current)} repeated or unknown")
            sections[current] = []
            continue
        if current is None:
            if line.strip():
                raise FigureError(f"corner report: text before the first section: {line!r}")
            continue
        corner, check = current
        m = re.match(r"^Corner: (\S+)\s*$", line)
        if m and m.group(1) != corner:
            raise FigureError(f"corner report: a {m.group(1)} path in the {corner} section")
        m = re.match(r"^Path Type: (\S+)\s*$", line)
        if m and m.group(1) != CHECKS[check]:
            raise FigureError(f"corner report: a {m.group(1)} path in the {check} section")
        m = SLACK_LINE.match(line)
        if m:
            value = float(m.group(1))
            if (value < 0) != (m.group(2) == "VIOLATED"):
                raise FigureError(f"corner report: slack {value} marked {m.group(2)}")
            sections[current].append(value)
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = sections.get((corner, check))
            if not values:
                raise FigureError(f"corner report: no {check} paths at {corner}")
            worst[(corner, check)] = min(values)
    extra = set(sections) - set(worst)
    if extra:
        raise FigureError(f"corner report: unexpected sections {sorted(extra)}")
    return worst


def route_violations(log_text, drc_text):
    """Detailed-route violations: the router's last count, which its DRC report must hold entry for entry."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FigureError("route log: no violation count")
    listed = 0
    lines = [line for line in drc_text.splitlines() if line.strip()]
    for k in range(0, len(lines), 3):
        entry = lines[k:k + 3]
        if (len(entry) != 3 or not entry[0].startswith("violation type:")
                or not entry[1].strip().startswith("srcs:") or not entry[2].strip().startswith("bbox =")):
            raise FigureError(f"route DRC report: unread entry at line {k + 1}: {entry[0]!r}")
        listed += 1
    if listed != int(counts[-1]):
        raise FigureError(f"route log counts {counts[-1]} violations, its DRC report lists {listed}")
    return listed


def flow_figures(work):
    reports = Path(work) / "reports" / FLOW_PATH
    logs = Path(work) / "logs" / FLOW_PATH
    try:
        slack_text = (reports / "6_corner_slack.rpt").read_text()
        log_text = (logs / "5_2_route.log").read_text()
        drc_text = (reports / "5_route_drc.rpt").read_text()
    except OSError as err:
        raise FigureError(f"flow report missing: {err}") from err
    slacks = corner_slacks(slack_text)
    return slacks, route_violations(log_text, drc_text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("what", choices=["bench", "reset", "flow"])
    parser.add_argument("--rtl", type=Path, default=RTL, help="controller source (default rtl/nq_sleep.sv)")
    parser.add_argument("--pairs", default=",".join(f"{w}:{f}" for w, f in PAIRS),
                        help="WAKE_CYCLES:FAST_CYCLES pairs, comma separated")
    parser.add_argument("--work", type=Path, default=FLOW_WORK, help="the flow's work folder (default build/flow)")
    args = parser.parse_args(argv)
    try:
        if args.what == "flow":
            slacks, violations = flow_figures(args.work)
            for corner in CORNERS:
                print(f"{corner} corner: setup slack {slacks[(corner, 'setup')]:.4f} ns, "
                      f"hold slack {slacks[(corner, 'hold')]:.4f} ns")
            print(f"setup_slack_ns = {min(slacks[(c, 'setup')] for c in CORNERS):.4f}")
            print(f"hold_slack_ns = {min(slacks[(c, 'hold')] for c in CORNERS):.4f}")
            print(f"route_violations = {violations}")
            return 0
        pairs = [tuple(int(v) for v in p.split(":")) for p in args.pairs.split(",")]
        if args.what == "bench":
            failures = run_pairs("nq_sleep_tb", BENCH, bench_failures, args.rtl, pairs)
            print(f"failures = {failures}")
        else:
            unknown = run_pairs("nq_sleep_reset_tb", RESET, reset_unknowns, args.rtl, pairs)
            print(f"unknown_outputs = {unknown}")
    except (FigureError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
