"""nq_sleep: Icarus self-check and d_cosim benches in ngspice."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "nq_sleep.sv"
VVP = ROOT / "build" / "rtl" / "nq_sleep.vvp"
CASES = ROOT / "tests" / "cases"

VDD = 1.2
LAG = 1e-9           # latest output after its launching edge, through bridges and d_cosim
MAX_WAKE = 60        # the smoke deck's schedule holds a burst for 75 clocks
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def compiled_params(vvp):
    """WAKE_CYCLES and FAST_CYCLES as compiled into the vvp file."""
    text = Path(vvp).read_text()
    params = {}
    for name in ("WAKE_CYCLES", "FAST_CYCLES"):
        m = re.search(rf'\.param/l "{name}" .*?C4<([01]+)>', text)
        if m is None:
            raise ValueError(f"{name} not found in {vvp}")
        params[name] = int(m.group(1), 2)
    return params


def printed_values(text, names):
    """name = value lines printed by ngspice; every name must be there."""
    found = {}
    for line in text.splitlines():
        m = re.match(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", line)
        if m:
            found[m.group(1).lower()] = float(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return {n: found[n] for n in names}


def run_deck(case, run_dir):
    """Run a tests/cases deck in run_dir with $ROOT replaced; return its output."""
    ngspice = tool("ngspice")
    if not VVP.is_file():
        pytest.fail(f"{VVP.relative_to(ROOT)} missing: run make rtl")
    deck = run_dir / case
    deck.write_text((CASES / case).read_text().replace("$ROOT", str(ROOT)))
    proc = subprocess.run([ngspice, "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    (run_dir / (case + ".log")).write_text(out)
    if proc.returncode != 0:
        pytest.fail(f"ngspice exit {proc.returncode} on {case}:\n{out[-2000:]}")
    return out


# smoke deck

SMOKE_TIMES = [
    "t_clk1", "t_clk2", "t_burst_up1", "t_burst_dn1", "t_burst_up2", "t_rst_up2", "t_rst_dn2",
    "t_pd_dn1", "t_pd_up2", "t_pd_dn2", "t_pd_up3", "t_fs_up1", "t_fs_dn1", "t_fs_up2", "t_fs_dn2",
    "t_rdy_up1", "t_rdy_dn1", "t_rdy_up2", "t_rdy_dn2",
]
SMOKE_LEVELS = [f"{s}_{w}" for w in ("reset", "idle", "held", "end") for s in ("pd", "fs", "rdy")]


def check_smoke(v, wake, fast):
    """Failures of the smoke deck's values for WAKE_CYCLES wake and FAST_CYCLES fast."""
    fails = []
    period = v["t_clk2"] - v["t_clk1"]
    if not 9.9e-9 < period < 10.1e-9:
        return [f"clock period {period:.4g} s, not 10 ns"]

    def edge(t):
        k = round((t - v["t_clk1"]) / period)
        return k, t - (v["t_clk1"] + k * period)

    def follows(name, t_ref):
        dt = v[name] - v[t_ref]
        if not 0 <= dt <= LAG:
            fails.append(f"{name} {dt * 1e9:.3f} ns after {t_ref}, not within 0 to {LAG * 1e9:g} ns")

    def on_clock(name, k_want):
        k, off = edge(v[name])
        if k != k_want or not 0 <= off <= LAG:
            fails.append(f"{name} at clock {k} + {off * 1e9:.3f} ns, expected clock {k_want} + 0 to 1 ns")

    # first burst
    k_burst, _ = edge(v["t_burst_up1"])
    follows("t_pd_dn1", "t_burst_up1")
    follows("t_fs_up1", "t_burst_up1")
    on_clock("t_fs_dn1", k_burst + fast)
    on_clock("t_rdy_up1", k_burst + wake)
    # burst falls
    follows("t_pd_up2", "t_burst_dn1")
    follows("t_rdy_dn1", "t_burst_dn1")
    # burst held through reset, then reset released
    if v["t_burst_up2"] >= v["t_rst_up2"]:
        fails.append("burst did not rise inside reset")
    k_rst, _ = edge(v["t_rst_up2"])
    follows("t_pd_dn2", "t_rst_up2")
    follows("t_fs_up2", "t_rst_up2")
    on_clock("t_fs_dn2", k_rst + fast)
    on_clock("t_rdy_up2", k_rst + wake)
    # reset during a burst
    follows("t_pd_up3", "t_rst_dn2")
    follows("t_rdy_dn2", "t_rst_dn2")
    # asleep levels
    for name in SMOKE_LEVELS:
        high = name.startswith("pd_")
        ok = v[name] > 0.9 * VDD if high else v[name] < 0.1 * VDD
        if not ok:
            fails.append(f"{name} = {v[name]:.3g} V, expected {'high' if high else 'low'}")
    return fails


def smoke_values(wake, fast, shift=None):
    """Values the smoke deck should print, with optional changes."""
    p, t0, d = 10e-9, 5.025e-9, 0.08e-9

    def at(k, late=0.0):
        return t0 + k * p + late

    v = {
        "t_clk1": at(0), "t_clk2": at(1),
        "t_burst_up1": at(5, 0.3e-9), "t_burst_dn1": at(80, 0.3e-9), "t_burst_up2": at(84, 0.3e-9),
        "t_rst_up2": at(88, 0.3e-9), "t_rst_dn2": at(160, 0.3e-9),
        "t_pd_dn1": at(5, 0.3e-9 + d), "t_fs_up1": at(5, 0.3e-9 + d),
        "t_fs_dn1": at(5 + fast, d), "t_rdy_up1": at(5 + wake, d),
        "t_pd_up2": at(80, 0.3e-9 + d), "t_rdy_dn1": at(80, 0.3e-9 + d),
        "t_pd_dn2": at(88, 0.3e-9 + d), "t_fs_up2": at(88, 0.3e-9 + d),
        "t_fs_dn2": at(88 + fast, d), "t_rdy_up2": at(88 + wake, d),
        "t_pd_up3": at(160, 0.3e-9 + d), "t_rdy_dn2": at(160, 0.3e-9 + d),
    }
    v.update({n: (VDD if n.startswith("pd_") else 0.0) for n in SMOKE_LEVELS})
    v.update(shift or {})
    return v


def test_check_smoke_known_answer():
    assert check_smoke(smoke_values(24, 4), 24, 4) == []
    assert check_smoke(smoke_values(30, 6), 30, 6) == []


@pytest.mark.parametrize("change, flagged", [
    ({"t_fs_dn1": 5.025e-9 + 10 * 10e-9 + 0.08e-9}, "t_fs_dn1"),           # one clock late
    ({"t_rdy_up1": 5.025e-9 + 53 * 10e-9 + 0.08e-9}, "t_rdy_up1"),         # twice the count
    ({"t_rdy_up2": 5.025e-9 + 112 * 10e-9 + 5.08e-9}, "t_rdy_up2"),        # falling edge
    ({"t_pd_up2": 5.025e-9 + 81 * 10e-9 + 0.08e-9}, "t_pd_up2"),           # a clock after the burst falls
    ({"t_pd_dn1": 5.025e-9 + 5 * 10e-9 + 0.2e-9}, "t_pd_dn1"),             # before its cause
    ({"rdy_held": 1.2}, "rdy_held"),
    ({"pd_idle": 0.0}, "pd_idle"),
])
def test_check_smoke_flags(change, flagged):
    fails = check_smoke(smoke_values(24, 4, change), 24, 4)
    assert len(fails) == 1 and fails[0].startswith(flagged), fails


def test_check_smoke_wrong_parameters():
    assert check_smoke(smoke_values(24, 4), 20, 4)
    assert check_smoke(smoke_values(24, 4), 24, 2)


def test_printed_values_missing_or_garbled():
    text = "t_clk1              =  5.025000e-09\nt_clk2 = 1.5o25e-08\n"
    assert printed_values(text, ["t_clk1"]) == {"t_clk1": 5.025e-9}
    with pytest.raises(ValueError, match="t_clk2"):
        printed_values(text, ["t_clk1", "t_clk2"])
    with pytest.raises(ValueError, match="t_fs_dn1"):
        printed_values(" meas tran t_fs_dn1 when v(fs)=0.6 fall=1 failed!\n", ["t_fs_dn1"])


def test_compiled_params_garbled(tmp_path):
    vvp = tmp_path / "x.vvp"
    vvp.write_text('P_0 .param/l "WAKE_CYCLES" 0 3 7, +C4<11000>;\n')
    with pytest.raises(ValueError, match="FAST_CYCLES"):
        compiled_params(vvp)
    vvp.write_text(vvp.read_text() + 'P_1 .param/l "FAST_CYCLES" 0 3 8, +C4<100>;\n')
    assert compiled_params(vvp) == {"WAKE_CYCLES": 24, "FAST_CYCLES": 4}


def test_cosim_smoke(tmp_path):
    if not VVP.is_file():
        pytest.fail(f"{VVP.relative_to(ROOT)} missing: run make rtl")
    p = compiled_params(VVP)
    wake, fast = p["WAKE_CYCLES"], p["FAST_CYCLES"]
    if not (20 <= wake <= MAX_WAKE and 1 <= fast < wake):
        pytest.fail(f"the smoke deck covers WAKE_CYCLES 20 to {MAX_WAKE} and FAST_CYCLES 1 or more, "
                    f"compiled {wake} and {fast}")
    out = run_deck("cosim_smoke.sp", tmp_path)
    v = printed_values(out, SMOKE_TIMES + SMOKE_LEVELS)
    assert check_smoke(v, wake, fast) == []


# pd through a kit inverter

INV_NAMES = ["t_burst_up1", "t_burst_dn1", "t_pd_dn1", "t_pd_up1", "t_pd_fall90", "t_pd_fall10",
             "pd_idle", "pd_active", "pd_end"]


def check_inv(v):
    fails = []
    for name, ref in (("t_pd_dn1", "t_burst_up1"), ("t_pd_up1", "t_burst_dn1")):
        dt = v[name] - v[ref]
        if not 0 < dt < 0.5e-9:
            fails.append(f"{name} {dt * 1e9:.3f} ns after {ref}, not within 0 to 0.5 ns")
    tf = v["t_pd_fall10"] - v["t_pd_fall90"]
    if not 0 < tf < 0.3e-9:
        fails.append(f"pd fall time {tf * 1e12:.0f} ps, not within 0 to 300 ps")
    for name, want in (("pd_idle", VDD), ("pd_active", 0.0), ("pd_end", VDD)):
        if abs(v[name] - want) > 0.01 * VDD:
            fails.append(f"{name} = {v[name]:.3g} V, expected {want} V")
    return fails


def test_check_inv_known_answer():
    good = {"t_burst_up1": 55.325e-9, "t_burst_dn1": 405.325e-9, "t_pd_dn1": 55.485e-9,
            "t_pd_up1": 405.506e-9, "t_pd_fall90": 55.443e-9, "t_pd_fall10": 55.538e-9,
            "pd_idle": 1.2, "pd_active": 0.0, "pd_end": 1.2}
    assert check_inv(good) == []
    assert len(check_inv({**good, "t_pd_up1": 415.506e-9})) == 1
    assert len(check_inv({**good, "t_pd_fall90": 55.538e-9, "t_pd_fall10": 55.443e-9})) == 1
    assert len(check_inv({**good, "pd_active": 1.2, "pd_idle": 0.0})) == 2


def test_cosim_inverter(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
    if not kit.is_dir():
        pytest.fail(f"kit not found at {kit}")
    out = run_deck("cosim_inv.sp", tmp_path)
    assert check_inv(printed_values(out, INV_NAMES)) == []


# Icarus self-check

def run_sleep_check(tmp_path, rtl, wake, fast):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    exe = tmp_path / f"check_{wake}_{fast}.vvp"
    subprocess.run([iverilog, "-g2012", "-Wall", "-Wno-timescale", f"-Pcosim_sleep_check.WAKE={wake}",
                    f"-Pcosim_sleep_check.FAST={fast}", "-o", str(exe),
                    str(CASES / "cosim_sleep_check.sv"), str(rtl)], check=True)
    out = subprocess.run([vvp, "-n", str(exe)], capture_output=True, text=True, check=True).stdout
    m = re.search(r"nq_sleep_check WAKE=(\d+) FAST=(\d+) errors=(\d+) edges_asleep=(\d+)", out)
    if m is None:
        pytest.fail(f"no summary from the self-check:\n{out[-2000:]}")
    assert (int(m.group(1)), int(m.group(2))) == (wake, fast)
    return int(m.group(3)), int(m.group(4)), out


@pytest.mark.parametrize("wake, fast", [(24, 4), (30, 6), (20, 0)])
def test_sleep_check(tmp_path, wake, fast):
    errors, edges, out = run_sleep_check(tmp_path, RTL, wake, fast)
    assert (errors, edges) == (0, 0), out


@pytest.mark.parametrize("old, new, caught", [
    ("(cnt < FAST)", "(cnt <= FAST)", "errors"),
    ("assign gclk  = clk | sleep;", "assign gclk  = clk;", "edges"),
    ("posedge gclk", "negedge gclk", "errors"),
])
def test_sleep_check_catches(tmp_path, old, new, caught):
    src = RTL.read_text()
    assert old in src
    mutant = tmp_path / "nq_sleep.sv"
    mutant.write_text(src.replace(old, new))
    errors, edges, _ = run_sleep_check(tmp_path, mutant, 24, 4)
    assert (errors if caught == "errors" else edges) > 0


def test_short_wake_rejected(tmp_path):
    proc = subprocess.run([tool("iverilog"), "-g2012", "-Pnq_sleep.WAKE_CYCLES=16", "-o",
                           str(tmp_path / "x.vvp"), str(RTL)], capture_output=True, text=True)
    assert proc.returncode != 0 and "WAKE_CYCLES must be at least 20" in proc.stdout + proc.stderr
