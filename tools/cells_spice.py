#!/usr/bin/env python3
"""Write a gate-level Verilog netlist of kit standard cells as one SPICE subcircuit.

The netlist is Yosys's write_verilog -noattr -noexpr output of one flat module: single-bit ports and wires,
cell instances with named pins, and assigns between two nets. Each instance becomes a call of the kit's own
subcircuit with the pins in the order of the kit's .subckt line, and the subcircuit includes the kit's SPICE file.
The cells' VDD and VSS go to the subcircuit's last two ports.
"""
import argparse
import re
import sys
from pathlib import Path

SUPPLY_PINS = ("VDD", "VSS")
TOKEN = re.compile(
    r"\s*(?:(?P<escaped>\\\S+)|(?P<ident>[A-Za-z_][A-Za-z0-9_$]*)"
    r"|(?P<const>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+)|(?P<punct>[().,;=\[\]:{}]))"
)


class NetlistError(Exception):
    """A netlist or kit file that cannot be written out as it stands."""


def kit_subckts(text):
    """Pin lists of every .subckt in a SPICE file, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    pins = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        if len(fields) < 2:
            raise NetlistError(f"kit SPICE: .subckt without a name: {line.strip()}")
        name = fields[1]
        ports = []
        for field in fields[2:]:
            if "=" in field or field.lower() == "params:":
                break
            ports.append(field)
        if name in pins:
            raise NetlistError(f"kit SPICE: {name} defined twice")
        pins[name] = ports
    if not pins:
        raise NetlistError("kit SPICE: no .subckt found")
    return pins


def tokenize(text):
    """Verilog tokens as (kind, text, line); comments dropped, anything else is an error."""
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    tokens = []
    for number, line in enumerate(text.splitlines(), 1):
        pos = 0
        while pos < len(line):
            if line[pos:].strip() == "":
                break
            m = TOKEN.match(line, pos)
            if m is None:
                raise NetlistError(f"line {number}: cannot read {line[pos:].strip()!r}")
            kind = m.lastgroup
            value = m.group(kind)
            if kind == "escaped":
                kind = "ident"
            tokens.append((kind, value, number))
            pos = m.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens, self.pos = tokens, 0

    def peek(self):
        return self.tokens[self.pos] if self.pos < len(self.tokens) else (None, None, None)

    def take(self, kind=None, value=None):
        tok = self.peek()
        if tok[0] is None:
            raise NetlistError("netlist ends early")
        if (kind and tok[0] != kind) or (value and tok[1] != value):
            want = value or kind
            raise NetlistError(f"line {tok[2]}: expected {want}, found {tok[1]!r}")
        self.pos += 1
        return tok

    def net(self):
        """One net reference: a plain or escaped identifier; constants and bit selects are refused."""
        kind, value, line = self.peek()
        if kind == "const":
            raise NetlistError(f"line {line}: constant {value} on a pin; map constants to tie cells")
        name = self.take("ident")[1]
        if self.peek()[1] == "[":
            raise NetlistError(f"line {line}: bit select of {name}; split the nets to single bits")
        return name


def parse_netlist(text):
    """The single module of a gate-level netlist: name, ports with directions, instances, aliases."""
    p = Parser(tokenize(text))
    module = None
    ports, directions, wires, instances, aliases = [], {}, set(), [], []
    while p.peek()[0] is not None:
        kind, word, line = p.take()
        if word == "module":
            if module is not None:
                raise NetlistError(f"line {line}: a second module; give one flat module")
            module = p.take("ident")[1]
            p.take(value="(")
            if p.peek()[1] != ")":
                ports.append(p.take("ident")[1])
                while p.peek()[1] == ",":
                    p.take()
                    ports.append(p.take("ident")[1])
            p.take(value=")")
            p.take(value=";")
        elif module is None:
            raise NetlistError(f"line {line}: {word!r} outside a module")
        elif word == "endmodule":
            if p.peek()[0] is not None:
                raise NetlistError(f"line {p.peek()[2]}: text after endmodule")
            break
        elif word in ("input", "output", "inout", "wire"):
            if word == "inout":
                raise NetlistError(f"line {line}: inout ports are not supported")
            if p.peek()[1] == "[":
                raise NetlistError(f"line {line}: vector declaration; split the nets to single bits")
            names = [p.take("ident")[1]]
            while p.peek()[1] == ",":
                p.take()
                names.append(p.take("ident")[1])
            p.take(value=";")
            for name in names:
                if word == "wire":
                    wires.add(name)
                else:
                    if name not in ports:
                        raise NetlistError(f"line {line}: {name} declared {word} but not in the port list")
                    if name in directions:
                        raise NetlistError(f"line {line}: {name} declared twice")
                    directions[name] = word
        elif word == "assign":
            lhs = p.net()
            p.take(value="=")
            rhs = p.net()
            p.take(value=";")
            aliases.append((lhs, rhs, line))
        elif kind == "ident":
            cell = word
            inst = p.take("ident")[1]
            p.take(value="(")
            pins = {}
            while True:
                p.take(value=".")
                pin_line = p.peek()[2]
                pin = p.take("ident")[1]
                p.take(value="(")
                if p.peek()[1] == ")":
                    raise NetlistError(f"line {pin_line}: pin {pin} of {inst} left open")
                net = p.net()
                p.take(value=")")
                if pin in pins:
                    raise NetlistError(f"line {pin_line}: pin {pin} of {inst} connected twice")
                pins[pin] = net
                if p.peek()[1] == ",":
                    p.take()
                    continue
                break
            p.take(value=")")
            p.take(value=";")
            instances.append((cell, inst, pins, line))
        else:
            raise NetlistError(f"line {line}: cannot read {word!r}")
    else:
        raise NetlistError("no endmodule" if module is not None else "no module")
    missing = [name for name in ports if name not in directions]
    if missing:
        raise NetlistError(f"ports without a direction: {', '.join(missing)}")
    declared = wires | set(ports)
    used = [(net, line) for _, _, pins, line in instances for net in pins.values()]
    used += [(net, line) for lhs, rhs, line in aliases for net in (lhs, rhs)]
    for net, line in used:
        if net not in declared:
            raise NetlistError(f"line {line}: net {net} not declared")
    return module, ports, directions, instances, aliases


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\").strip()) or "_"


def resolve_nets(ports, aliases):
    """Each Verilog net's SPICE node: assigned nets share a node, named after a port where there is one."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for lhs, rhs, line in aliases:
        a, b = root(lhs), root(rhs)
        if a == b:
            continue
        if a in ports and b in ports:
            raise NetlistError(f"line {line}: ports {lhs} and {rhs} are one net; buffer one of them")
        if b in ports:
            a, b = b, a
        parent[b] = a
    return root


def to_spice(netlist_text, kit_text, kit_path, name):
    module, ports, directions, instances, aliases = parse_netlist(netlist_text)
    kit = kit_subckts(kit_text)
    root = resolve_nets(set(ports), aliases)

    nodes = {}
    taken = {"vdd": "vdd", "vss": "vss"}

    def node(net):
        net = root(net)
        if net not in nodes:
            base = spice_name(net)
            candidate, n = base, 1
            while candidate.lower() in taken:
                candidate, n = f"{base}_{n}", n + 1
            taken[candidate.lower()] = net
            nodes[net] = candidate
        return nodes[net]

    for port in ports:
        node(port)
    if len({nodes[p] for p in ports}) != len(ports):
        raise NetlistError("two ports share a SPICE node name")

    lines = [
        f"* {module} as kit standard cells, written by tools/cells_spice.py from its gate-level netlist",
        f".include {kit_path}",
        "",
        f".subckt {name} {' '.join(nodes[p] for p in ports)} vdd vss",
    ]
    inst_names = set()
    for cell, inst, pins, line in instances:
        if cell not in kit:
            raise NetlistError(f"line {line}: cell {cell} is not in the kit's SPICE")
        order = kit[cell]
        unknown = [pin for pin in pins if pin not in order or pin in SUPPLY_PINS]
        if unknown:
            raise NetlistError(f"line {line}: {cell} has no signal pin {', '.join(unknown)}")
        calls = []
        for pin in order:
            if pin == "VDD":
                calls.append("vdd")
            elif pin == "VSS":
                calls.append("vss")
            elif pin in pins:
                calls.append(node(pins[pin]))
            else:
                raise NetlistError(f"line {line}: pin {pin} of {inst} ({cell}) not connected")
        xname = "x" + spice_name(inst)
        if xname.lower() in inst_names:
            raise NetlistError(f"line {line}: instance name {xname} used twice")
        inst_names.add(xname.lower())
        lines.append(f"{xname} {' '.join(calls)} {cell}")
    lines += [".ends", ""]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", type=Path, help="gate-level Verilog from Yosys")
    ap.add_argument("--kit-spice", type=Path, required=True, help="the kit's standard-cell SPICE file")
    ap.add_argument("--name", required=True, help="name of the written subcircuit")
    ap.add_argument("-o", "--output", type=Path, required=True)
    args = ap.parse_args(argv)
    try:
        netlist = args.netlist.read_text()
        kit_text = args.kit_spice.read_text()
        text = to_spice(netlist, kit_text, args.kit_spice.absolute(), args.name)
    except (OSError, NetlistError) as err:
        print(f"cells_spice: {err}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
