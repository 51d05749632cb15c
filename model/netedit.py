"""Block runs inside the whole circuit: the quad cut from its adders and loads by editing the netlist.

The quad is found by its gates: every MOS whose gate sits on g1..g4. Inside the subcircuit that holds it

    vbrk_qgN qgN gN dc 0            the quad gate N moved to qgN, driven as an offset from the adder output gN
    vbrk_qdN qdN qmN dc 0           the quad drain N moved to qdN, with an ammeter into the load node OUT
    ehold_qdN qmN OUT holdS OUT 0   a drain hold: with gain 1 the drain sits at holdS (S = p or n)
    vhold_S holdS 0 dc 0            and still carries the quad current into the load all the same
    iload OUTN OUTP dc 0 ac 0       a differential test current, +i into OUTP and -i into OUTN

so the circuit is unchanged until the deck moves a source or a gain. The cut itself is benches/loop_break.py's.
"""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("loop_break", ROOT / "benches" / "loop_break.py")
loop_break = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loop_break)

GATES = ("g1", "g2", "g3", "g4")
OUTPUTS = ("outp", "outn")


class NetlistError(Exception):
    pass


def _is_mos(words):
    return (len(words) > 5 and words[0][:1].lower() == "x"
            and any(w.lower().startswith("sg13_") and w.lower().endswith("mos") for w in words))


def find_quad(netlist, gates=GATES, outputs=OUTPUTS):
    """The subcircuit that holds the quad, its source net, and for each gate its devices and drain net.

    Returns (subckt, source, {gate: [(instance, drain_pin), ...]}, {gate: drain_net}).
    """
    lines = netlist.splitlines()
    owner, found = None, {}
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1:
            owner = words[1].lower()
        elif words[:1] and words[0].lower().startswith(".ends"):
            owner = None
        elif owner and _is_mos(words) and words[2].lower() in gates:
            found.setdefault(owner, []).append(index)
    holders = [name for name, hits in found.items() if {lines[i].split()[2].lower() for i in hits} == set(gates)]
    if len(holders) != 1:
        raise NetlistError(f"{len(holders)} subcircuits hold a MOS gate on each of {', '.join(gates)}; one needed")
    subckt = holders[0]

    devices = [lines[i].split() for i in found[subckt]]
    ends = [{d[1].lower(), d[3].lower()} for d in devices]
    common = set.intersection(*ends)
    if len(common) != 1:
        raise NetlistError(f"the quad devices share {len(common)} source nets, one expected: {sorted(common)}")
    source = common.pop()

    pins, drains = {g: [] for g in gates}, {}
    for words in devices:
        gate = words[2].lower()
        number = 1 if words[1].lower() != source else 3
        drain = words[number].lower()
        if drain not in outputs:
            raise NetlistError(f"quad device {words[0]} on {gate} drains into {drain}, not into {' or '.join(outputs)}")
        if drains.setdefault(gate, drain) != drain:
            raise NetlistError(f"the devices on {gate} drain into both {drains[gate]} and {drain}")
        pins[gate].append((words[0].lower(), number))
    for output in outputs:
        count = sum(1 for d in drains.values() if d == output)
        if count != 2:
            raise NetlistError(f"{count} quad gates drain into {output}; two needed")
    return subckt, source, pins, drains


def cut_quad(netlist, context=""):
    """The netlist with the quad's gates and drains on sources, and what the deck needs to reach them.

    Returns (text, info) with info = {"path", "source", "drains", "subckt"}: the instance path to the quad's
    subcircuit ("" in the flat extracted top), its source net and the drain net of each gate.
    """
    subckt, source, pins, drains = find_quad(netlist)
    start, end = loop_break.subckt_range(netlist.splitlines(), subckt)
    taken = {w.lower() for line in netlist.splitlines()[start:end] for w in line.split()[1:] if "=" not in w}
    added = {f"qm{k}" for k in range(1, len(GATES) + 1)} | {"holdp", "holdn"}
    if taken & added:
        raise NetlistError(f"nodes {sorted(taken & added)} already exist in {subckt}")
    breaks = []
    for number, gate in enumerate(GATES, 1):
        breaks.append([(subckt, f"qg{number}", [("gates", gate)])])
        breaks.append([(subckt, f"qd{number}", [("pin", name, pin) for name, pin in pins[gate]])])
    try:
        text, path = loop_break.cut_netlist(netlist, breaks, context)
    except loop_break.LoopError as error:
        raise NetlistError(str(error)) from None

    # the loop cut adds a current source beside each voltage source; the drains and gates need none
    lines, sides = [], dict(zip(OUTPUTS, "pn"))
    for line in text.splitlines():
        words = line.lower().split()
        if words[:1] and words[0].startswith("ibrk_q"):
            continue
        if words[:1] and words[0].startswith("vbrk_qd"):
            node, out = words[1], words[2]
            middle = "qm" + node[2:]
            lines += [f"{words[0]} {node} {middle} dc 0", f"ehold_{node} {middle} {out} hold{sides[out]} {out} 0"]
            continue
        lines.append(line)
    start, end = loop_break.subckt_range(lines, subckt)
    lines[end:end] = [f"vhold_{s} hold{s} 0 dc 0" for s in "pn"] + [f"iload {OUTPUTS[1]} {OUTPUTS[0]} dc 0 ac 0"]
    info = {"subckt": subckt, "path": path, "source": source, "drains": drains}
    return "\n".join(lines) + "\n", info
