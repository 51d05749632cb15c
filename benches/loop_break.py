"""Loop gain of a loop inside a leaf, by Middlebrook's double injection at a cut.

    python3 benches/loop_break.py benches/adder_loop.sp
    python3 benches/loop_break.py benches/adder_fast_loop.sp --from-peak

Runs as a command bench: it reads the cells from $SIGNOFF_NETLIST, cuts each loop named by a line
`*@break SUBCKT NODE PIN [PIN ...]` of the deck, where a PIN is INSTANCE:PIN or gates@NET (the gate of every MOS on
NET, which finds the pins in an extracted netlist whose devices are renumbered). The listed pins leave their net for
the new node NODE, the forward side. A line may give alternatives separated by `||`; the first whose subcircuit is in
the netlist is cut, so one deck serves the leaves' schematics and the drawn, flattened top. Inside that subcircuit
the script adds

    vbrk_NODE NODE OLD dc 0 ac 0     voltage injection, + on the forward side
    ibrk_NODE 0 NODE dc 0 ac 0       current injection into the forward side

so the circuit is unchanged until the deck raises an acmag. A line `*@hold SUBCKT NODE PIN [PIN ...]`, in the same
form, moves its pins onto NODE and adds

    lhold_NODE NODE OLD 1e6          1 MH: NODE takes OLD's DC level
    chold_NODE NODE 0 1              1 F: and is held still at every frequency of the run

so that a loop which passes those pins is opened at AC while its operating point stays. Every %cut% in the deck
becomes the instance path from the top subcircuit to the cut one (xadd. in the schematic, nothing in the flat
extracted top). The deck, run after $SIGNOFF_HEADER in $SIGNOFF_DIR, writes for each loop TAG a voltage-injection
record TAG_v.dat (forward and return voltages) and a current-injection record TAG_i.dat (current through vbrk, 1 A
injected), and a line `TAG X_MV Y_MV LOOP` in loops.lst. The script forms Tv = -v_return / v_forward and Ti = i_return / i_forward, finds
the phase margin of each loop, writes the worst as OUT.dat (frequency, Tv, Ti) for `nqmeas loop --middlebrook` and
prints that command's figures. With --from-peak every loop is read as a band-pass one, at the first fall of |T| after
its peak (`nqmeas loop --from-peak`).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nqmeas.errors import MeasurementError  # noqa: E402
from nqmeas.frequency import middlebrook, phase_margin  # noqa: E402
from nqmeas.wrdata import read_wrdata  # noqa: E402

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
INCLUDE = re.compile(r"^\s*\.include\s+\"?\$ROOT/([^\s\"]+)\"?\s*$", re.IGNORECASE)
ERROR = re.compile(r"^\s*(error|.*\berror:|.*timestep too small|.*singular matrix|.*failed!)", re.IGNORECASE)


class LoopError(Exception):
    pass


def parse_breaks(deck, directive="*@break"):
    """Each break a list of alternatives (subckt, node, pins); a pin is ("pin", instance, number) or ("gates", net).

    With directive "*@hold" it reads the holds, which may be none.
    """
    breaks = []
    for line in deck.splitlines():
        if not line.startswith(directive):
            continue
        alternatives = []
        for part in line[len(directive):].split("||"):
            words = part.split()
            if len(words) < 3:
                raise LoopError(f"{directive[2:]} needs SUBCKT NODE PIN: {line!r}")
            pins = []
            for word in words[2:]:
                if word.lower().startswith("gates@"):
                    net = word[len("gates@"):].lower()
                    if not net:
                        raise LoopError(f"no net in {word!r} of {line!r}")
                    pins.append(("gates", net))
                    continue
                name, _, pin = word.partition(":")
                if not name or not pin.isdigit() or int(pin) < 1:
                    raise LoopError(f"not INSTANCE:PIN or gates@NET in {line!r}: {word!r}")
                pins.append(("pin", name.lower(), int(pin)))
            alternatives.append((words[0].lower(), words[1].lower(), pins))
        breaks.append(alternatives)
    if not breaks and directive == "*@break":
        raise LoopError("the deck names no *@break")
    return breaks


def subckt_range(lines, subckt):
    start = next((i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", subckt]), None)
    if start is None:
        return None
    end = next((i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise LoopError(f"subcircuit {subckt} has no .ends")
    return start, end


def instance_path(lines, subckt):
    """Instance names from the top subcircuit down to subckt, joined with dots and ending in one, or ''."""
    parents, owner = {}, None
    for line in lines:
        words = [w for w in line.lower().split() if "=" not in w]
        if words[:1] == [".subckt"] and len(words) > 1:
            owner = words[1]
        elif words[:1] == [".ends"]:
            owner = None
        elif owner and len(words) > 1 and words[0].startswith("x"):
            parents.setdefault(words[-1], (words[0], owner))
    path, current = [], subckt
    while current in parents:
        if len(path) > 16:
            raise LoopError(f"subcircuit {subckt} nested deeper than 16")
        name, current = parents[current]
        path.append(name)
    return "".join(f"{name}." for name in reversed(path))


def cut_one(lines, subckt, node, pins, start, end, hold=False):
    body = range(start + 1, end)
    known = {w.lower() for i in body for w in lines[i].split()[1:] if "=" not in w}
    known |= set(lines[start].lower().split()[2:])
    if node in known:
        raise LoopError(f"new node {node} already exists in {subckt}")
    old = set()
    for pin in pins:
        if pin[0] == "gates":
            net = pin[1]
            hit = [i for i in body if lines[i].split() and lines[i][0] in "xX"
                   and any(w.lower().startswith("sg13_") and w.lower().endswith("mos") for w in lines[i].split())
                   and len(lines[i].split()) > 2 and lines[i].split()[2].lower() == net]
            if not hit:
                raise LoopError(f"no MOS gate on net {net} in {subckt}")
            targets = [(i, 2) for i in hit]
        else:
            _, name, number = pin
            hit = [i for i in body if lines[i].split() and lines[i].split()[0].lower() == name]
            if len(hit) != 1:
                raise LoopError(f"instance {name} found {len(hit)} times in {subckt}")
            targets = [(hit[0], number)]
        for index, number in targets:
            if index + 1 < len(lines) and lines[index + 1].startswith("+"):
                raise LoopError(f"line {index + 1} is continued on a + line, which the cut does not handle")
            words = lines[index].split()
            if number >= len(words) or "=" in words[number]:
                raise LoopError(f"instance {words[0]} has no pin {number}")
            old.add(words[number].lower())
            words[number] = node
            lines[index] = " ".join(words)
    if len(old) != 1:
        raise LoopError(f"pins of break {node} sit on different nets: {sorted(old)}")
    net = old.pop()
    if hold:
        lines[end:end] = [f"lhold_{node} {node} {net} 1e6", f"chold_{node} {node} 0 1"]
    else:
        lines[end:end] = [f"vbrk_{node} {node} {net} dc 0 ac 0", f"ibrk_{node} 0 {node} dc 0 ac 0"]


def cut_netlist(netlist, breaks, context="", holds=()):
    """The cut netlist and the instance path to the cut subcircuit (the same for every break and hold).

    context is further text (the deck with its includes) in which the subcircuits above the cut one may be defined.
    """
    lines = netlist.splitlines()
    paths = set()
    for hold, alternatives in [(False, a) for a in breaks] + [(True, a) for a in holds]:
        for subckt, node, pins in alternatives:
            found = subckt_range(lines, subckt)
            if found is not None:
                cut_one(lines, subckt, node, pins, *found, hold=hold)
                paths.add(instance_path(lines + context.splitlines(), subckt))
                break
        else:
            names = " or ".join(a[0] for a in alternatives)
            raise LoopError(f"subcircuit {names} not in the netlist")
    if len(paths) != 1:
        raise LoopError(f"breaks sit in subcircuits at different paths: {sorted(paths)}")
    return "\n".join(lines) + "\n", paths.pop()


def inline_includes(text, root, depth=0):
    if depth > 8:
        raise LoopError("includes nested deeper than 8")
    out = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            path = Path(root) / match.group(1)
            if not path.is_file():
                raise LoopError(f"included file {path} not found")
            out.append(f"* {line.strip()}")
            out.append(inline_includes(path.read_text(), root, depth + 1).rstrip("\n"))
        else:
            out.append(line.replace("$ROOT", str(root)))
    return "\n".join(out) + "\n"


def drop_defined(body, netlist):
    """The deck without its own copies of subcircuits that the netlist defines, as signoff does for plain decks."""
    defined = {line.lower().split()[1] for line in netlist.splitlines() if line.lower().startswith(".subckt ")}
    out, skipping = [], False
    for line in body.splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] in defined:
            skipping = True
            out.append(f"* {words[1]} comes from the netlist")
            continue
        if skipping:
            if words[:1] == [".ends"]:
                skipping = False
            continue
        out.append(line)
    if skipping:
        raise LoopError("a subcircuit of the deck has no .ends")
    return "\n".join(out) + "\n"


def spiceinit(header):
    """.spiceinit for the run: one thread and the OSDI models beside the header's model files."""
    match = re.search(r"^\.lib\s+\"?(\S+?)/cornerMOSlv\.lib", header, re.MULTILINE)
    if match is None:
        raise LoopError("no cornerMOSlv.lib in the header: can't place the OSDI models")
    osdi = Path(match.group(1)).parent / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise LoopError(f"OSDI model {osdi / name} not found")
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def return_ratios(frequency_v, vf, vr, frequency_i, ib):
    """Tv = -v_return / v_forward; Ti = i_return / i_forward with 1 A injected into the forward node."""
    if len(frequency_v) != len(frequency_i) or not np.allclose(frequency_v, frequency_i, rtol=1e-9):
        raise MeasurementError("voltage and current injection records have different frequencies")
    if np.any(vf == 0) or np.any(ib == 1):
        raise MeasurementError("zero forward voltage or current: the injection did not reach the loop")
    return -vr / vf, ib / (1 - ib)


def read_manifest(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: can't read ({error.strerror})") from error
    loops = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise MeasurementError(f"{path}:{number}: not TAG X_MV Y_MV LOOP: {line!r}")
        try:
            values = tuple(float(w) for w in words[1:])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not TAG X_MV Y_MV LOOP: {line!r}") from None
        loops.append((words[0], *values))
    if not loops:
        raise MeasurementError(f"{path}: no loops listed")
    return loops


def assess(folder, loops, from_peak=False):
    """Phase margin of every loop, in list order: (tag, x_mv, y_mv, loop, pm, frequency, tv, ti)."""
    results = []
    for tag, x_mv, y_mv, loop in loops:
        frequency_v, (vf, vr) = read_wrdata(str(Path(folder) / f"{tag}_v.dat"), 2, complex_values=True)
        frequency_i, (ib,) = read_wrdata(str(Path(folder) / f"{tag}_i.dat"), 1, complex_values=True)
        tv, ti = return_ratios(frequency_v, vf, vr, frequency_i, ib)
        try:
            pm, _, _ = phase_margin(frequency_v, middlebrook(tv, ti), from_peak=from_peak)
        except MeasurementError as error:
            raise MeasurementError(f"loop {tag}: {error}") from None
        results.append((tag, x_mv, y_mv, loop, pm, frequency_v, tv, ti))
    return results


def worst(results):
    return min(results, key=lambda r: r[4])


def write_record(path, frequency, tv, ti):
    columns = [frequency, tv.real, tv.imag, ti.real, ti.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def run(deck_path, out_name, from_peak=False):
    env = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
    missing = [name for name, value in env.items() if not value]
    if missing:
        raise LoopError(f"not set: {', '.join(missing)} (run as a signoff command bench)")
    folder = Path(env["SIGNOFF_DIR"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    deck = Path(deck_path).read_text()

    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    body = drop_defined(inline_includes(deck, ROOT), netlist)
    cut, path = cut_netlist(netlist, parse_breaks(deck), body, parse_breaks(deck, "*@hold"))
    (folder / "cells_cut.spice").write_text(cut)
    body = body.replace("%cut%", path)
    (folder / ".spiceinit").write_text(spiceinit(header))
    for stale in list(folder.glob("*_v.dat")) + list(folder.glob("*_i.dat")) + [folder / "loops.lst"]:
        stale.unlink(missing_ok=True)
    title = body.splitlines()[0] if body.startswith("*") else "* loop gain"
    text = f"{title}\n{header}\n.include cells_cut.spice\n{body}"
    (folder / "run.sp").write_text(text)

    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR.match(line)]
    if done.returncode != 0 or errors:
        raise LoopError(f"ngspice failed (status {done.returncode}): {errors[:3]}; see {folder / 'run.log'}")

    results = assess(folder, read_manifest(folder / "loops.lst"), from_peak)
    with open(folder / "loops.txt", "w") as table:
        table.write("tag x_mv y_mv loop pm_deg\n")
        for tag, x_mv, y_mv, loop, pm, *_ in results:
            table.write(f"{tag} {x_mv:g} {y_mv:g} {loop:g} {pm:.2f}\n")
    tag, x_mv, y_mv, loop, pm, frequency, tv, ti = worst(results)
    write_record(folder / out_name, frequency, tv, ti)

    done = subprocess.run(
        [sys.executable, "-m", "nqmeas", "loop", str(folder / out_name), "--middlebrook"]
        + (["--from-peak"] if from_peak else []),
        cwd=ROOT, capture_output=True, text=True,
    )
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise LoopError(f"nqmeas loop failed on {out_name}")
    print(done.stdout, end="")
    print(f"worst_x_mv = {x_mv:g}")
    print(f"worst_y_mv = {y_mv:g}")
    print(f"worst_loop = {loop:g}")
    print(f"loops = {len(results)}")


def main(argv):
    options = argv[2:]
    if len(argv) < 2 or options not in ([], ["--from-peak"]):
        print("usage: loop_break.py DECK [--from-peak]", file=sys.stderr)
        return 2
    deck = Path(argv[1])
    try:
        run(deck if deck.is_absolute() else ROOT / deck, f"{deck.stem}.dat", bool(options))
    except (LoopError, MeasurementError, OSError) as error:
        print(f"loop_break: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
