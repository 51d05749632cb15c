"""sg13_lv MOS characterisation at the specification's corners.

Threshold and K per square from the steepest segment of sqrt(Id), Vdsat (PSP vdss) against current density, the
body-effect factor of the adders' M6 and the output followers' gain. Writes OUT/char.rst, a table a corner a row
for the design notes, and exits non-zero when a run fails or a value is missing.

    python3 char/char_mos.py build/char
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nqmeas.device import sqrt_fit  # noqa: E402
from nqmeas.errors import MeasurementError  # noqa: E402

LIMITS = ROOT / "signoff" / "notch_quad.limits.toml"
MODELS = "libs.tech/ngspice/models"
OSDI = "libs.tech/ngspice/osdi"

# Lengths the design uses, at a width it uses (one finger)
DEVICES = [
    ("n1", "nmos", 7e-6, 1e-6),
    ("n2", "nmos", 4e-6, 2e-6),
    ("n3", "nmos", 5.2e-6, 3e-6),
    ("p05", "pmos", 4e-6, 0.5e-6),
    ("p1", "pmos", 5.2e-6, 1e-6),
]
DENSITIES = (0.3e-6, 1e-6, 3e-6)
VDS = 0.6
VGS_STEP = 0.005

# M6 of the adders and the output followers as the design biases them
M6 = dict(w=5.2e-6, l=3e-6, ng=1, ids=6e-6, vsb=0.18)
FOLLOWER = dict(w=40e-6, l=0.3e-6, ng=4, ids=12e-6, vg=0.22, dvg=0.001)

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class CharError(RuntimeError):
    pass


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CharError("PDK_ROOT is not set")
    kit = Path(pdk) / "ihp-sg13g2"
    if not (kit / MODELS / "cornerMOSlv.lib").is_file():
        raise CharError(f"no sg13g2 models under {kit}")
    return kit


def read_corners(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = table.get("corner", [])
    if not corners:
        raise CharError(f"{path}: no corners")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise CharError(f"{path}: corner {corner.get('name', '?')} lacks {key}")
    return corners


def header(kit, corner):
    lib = kit / MODELS / "cornerMOSlv.lib"
    return (
        f"* sg13_lv characterisation at {corner['name']}\n"
        f".lib {lib} mos_{corner['process']}\n"
        f".temp {corner['temp']}\n"
        f".param vdd={corner['vdd']}\n"
        ".option reltol=1e-4 method=gear\n"
    )


def mos(name, kind, d, g, s, b, w, l, ng=1):
    return f"x{name} {d} {g} {s} {b} sg13_lv_{kind} w={w:g} l={l:g} ng={ng}\n"


def sweep_deck(kit, corner, data):
    """Id against Vgs of every device at |Vds| = VDS, one column a device."""
    lines = [header(kit, corner), "vdd vdd 0 {vdd}\n", "vsw gn 0 0\n", "egp gp 0 vdd gn 1\n"]
    lines.append(f"vdn dn 0 {VDS}\n")
    lines.append(f"vdp dp 0 {{vdd - {VDS}}}\n")
    for name, kind, w, l in DEVICES:
        # a zero source a device measures its drain current
        if kind == "nmos":
            lines.append(f"vi{name} dn d{name} 0\n")
            lines.append(mos(name, kind, f"d{name}", "gn", "0", "0", w, l))
        else:
            lines.append(f"vi{name} d{name} dp 0\n")
            lines.append(mos(name, kind, f"d{name}", "gp", "vdd", "vdd", w, l))
    currents = " ".join(f"i(vi{name})" for name, *_ in DEVICES)
    lines += [
        ".control\n",
        "set num_threads=1\n",
        "set wr_singlescale\n",
        f"dc vsw 0 {corner['vdd']} {VGS_STEP}\n",
        f"wrdata {data} {currents}\n",
        ".endc\n",
        ".end\n",
    ]
    return "".join(lines)


def point_deck(kit, corner, vgs):
    """vdss at each density, M6 body effect, follower gain: one op run."""
    lines = [header(kit, corner), "vdd vdd 0 {vdd}\n"]
    lines.append(f"vdn dn 0 {VDS}\n")
    lines.append(f"vdp dp 0 {{vdd - {VDS}}}\n")
    probes = []
    for name, kind, w, l in DEVICES:
        for j, v in enumerate(vgs[name]):
            inst = f"{name}j{j}"
            if kind == "nmos":
                lines.append(f"vg{inst} g{inst} 0 {v:.6f}\n")
                lines.append(mos(inst, kind, "dn", f"g{inst}", "0", "0", w, l))
            else:
                lines.append(f"vg{inst} g{inst} vdd {-v:.6f}\n")
                lines.append(mos(inst, kind, "dp", f"g{inst}", "vdd", "vdd", w, l))
            probes.append((f"vdss_{inst}", f"abs(@n.x{inst}.nsg13_lv_{kind}[vdss])"))

    # M6: diode-connected at its current, source 0.18 V over the bulk
    lines.append(f"im6 vdd m6d {M6['ids']}\n")
    lines.append(f"vm6s m6s 0 {M6['vsb']}\n")
    lines.append(mos("m6", "nmos", "m6d", "m6d", "m6s", "0", M6["w"], M6["l"], M6["ng"]))
    for var in ("gm", "gmb", "gds"):
        probes.append((f"m6_{var}", f"@n.xm6.nsg13_lv_nmos[{var}]"))

    # followers: well on the source, current from above, drain on ground; a twin with its gate moved a little
    for name, dv in (("fa", 0.0), ("fb", FOLLOWER["dvg"])):
        lines.append(f"i{name} vdd s{name} {FOLLOWER['ids']}\n")
        lines.append(f"vg{name} g{name} 0 {FOLLOWER['vg'] + dv:.6f}\n")
        lines.append(mos(name, "pmos", "0", f"g{name}", f"s{name}", f"s{name}", FOLLOWER["w"], FOLLOWER["l"], FOLLOWER["ng"]))
    for var in ("gm", "gmb", "gds"):
        probes.append((f"fol_{var}", f"@n.xfa.nsg13_lv_pmos[{var}]"))
    probes.append(("fol_gain", f"(v(sfb) - v(sfa))/{FOLLOWER['dvg']}"))

    lines += [".control\n", "set num_threads=1\n", "op\n"]
    for label, expression in probes:
        lines.append(f"let {label} = {expression}\n")
        lines.append(f'echo "{label} = $&{label}"\n')
    lines += [".endc\n", ".end\n"]
    return "".join(lines)


def run_ngspice(deck, path):
    path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True, timeout=600
    )
    log = path.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CharError(f"ngspice failed on {path} (status {result.returncode}), see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise CharError(f"ngspice error in {log}: {line.strip()}")
    return result.stdout


def parse_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CharError(f"unreadable value: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise CharError(f"missing from the run: {', '.join(missing)}")
    for name in names:
        if not np.isfinite(found[name]):
            raise CharError(f"{name} is not finite")
    return {name: found[name] for name in names}


def read_sweep(path):
    """Vgs and the |Id| columns of the sweep, in DEVICES order."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CharError(f"{path}: {error}") from None
    if table.shape[0] < 10 or table.shape[1] != len(DEVICES) + 1:
        raise CharError(f"{path}: {table.shape} table, {len(DEVICES) + 1} columns of 10 rows or more needed")
    return table[:, 0], np.abs(table[:, 1:])


def vgs_at(vgs, ids, target):
    """Vgs where Id first reaches target, interpolated in log Id."""
    above = np.nonzero(ids >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise CharError(f"current {target:g} A outside the sweep ({ids.min():g} to {ids.max():g} A)")
    k = above[0]
    lo, hi = np.log(ids[k - 1]), np.log(ids[k])
    return vgs[k - 1] + (np.log(target) - lo) / (hi - lo) * (vgs[k] - vgs[k - 1])


def characterise(kit, corner, out):
    folder = out / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(kit, folder)

    run_ngspice(sweep_deck(kit, corner, "sweep.dat"), folder / "sweep.sp")
    vgs, currents = read_sweep(folder / "sweep.dat")

    row = {"corner": corner}
    targets = {}
    for column, (name, _, w, l) in enumerate(DEVICES):
        ids = currents[:, column]
        try:
            vt, k = sqrt_fit(vgs, ids)
        except MeasurementError as error:
            raise CharError(f"{corner['name']} {name}: {error}") from None
        row[f"vt_{name}"] = vt
        row[f"k_{name}"] = k / (w / l) * 1e6
        targets[name] = [vgs_at(vgs, ids, j * w / l) for j in DENSITIES]

    names = [f"vdss_{name}j{j}" for name, *_ in DEVICES for j in range(len(DENSITIES))]
    names += ["m6_gm", "m6_gmb", "m6_gds", "fol_gm", "fol_gmb", "fol_gds", "fol_gain"]
    figures = parse_figures(run_ngspice(point_deck(kit, corner, targets), folder / "point.sp"), names)
    for name, *_ in DEVICES:
        row[f"vdsat_{name}"] = [figures[f"vdss_{name}j{j}"] for j in range(len(DENSITIES))]
    row["eta_m6"] = figures["m6_gmb"] / figures["m6_gm"]
    row["eta_fol"] = figures["fol_gmb"] / figures["fol_gm"]
    row["fol_gain"] = figures["fol_gain"]
    row["fol_gain_gm"] = figures["fol_gm"] / (figures["fol_gm"] + figures["fol_gds"])
    check_row(row)
    return row


def check_row(row):
    name = row["corner"]["name"]
    for key, value in row.items():
        if key == "corner":
            continue
        for v in np.atleast_1d(value):
            if not np.isfinite(v):
                raise CharError(f"{name}: {key} is not finite")
    for device, *_ in DEVICES:
        if not 0 < row[f"vt_{device}"] < row["corner"]["vdd"]:
            raise CharError(f"{name}: Vt of {device} {row[f'vt_{device}']:g} V out of range")
        if row[f"k_{device}"] <= 0:
            raise CharError(f"{name}: K of {device} not positive")
        if not all(v > 0 for v in row[f"vdsat_{device}"]):
            raise CharError(f"{name}: Vdsat of {device} not positive")


def write_spiceinit(kit, folder):
    lines = ["set num_threads=1\n"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = kit / OSDI / model
        if not path.is_file():
            raise CharError(f"missing {path}")
        lines.append(f"osdi '{path}'\n")
    (folder / ".spiceinit").write_text("".join(lines))


def list_table(title, heads, rows, widths=None):
    text = [f".. list-table:: {title}\n", "   :header-rows: 1\n"]
    if widths:
        text.append(f"   :widths: {' '.join(str(w) for w in widths)}\n")
    text.append("\n")
    for cells in [heads] + rows:
        text.append(f"   * - {cells[0]}\n")
        text += [f"     - {cell}\n" for cell in cells[1:]]
    return "".join(text) + "\n"


def corner_label(corner):
    return f"{corner['name']} ({corner['vdd']:g} V, {corner['temp']:g} C)"


def device_label(kind, w, l):
    return f"{'n' if kind == 'nmos' else 'p'} L {l * 1e6:g}"


def render(rows):
    geometry = ", ".join(f"{device_label(kind, w, l)} um at W {w * 1e6:g} um" for _, kind, w, l in DEVICES)
    density = " / ".join(f"{j * 1e6:g}" for j in DENSITIES)
    out = [
        "Device characterisation\n",
        "-----------------------\n\n",
        f"sg13_lv at |Vds| = {VDS:g} V, one finger: {geometry}. Vt and K (Id = K (Vgs - Vt)^2, K per square) come "
        "from the line through the steepest segment of sqrt(Id) against Vgs; Vdsat is the PSP op variable vdss at "
        f"{density} uA per square.\n\n",
    ]
    heads = ["Corner"] + [f"{device_label(kind, w, l)}: Vt (V), K (uA/V^2)" for _, kind, w, l in DEVICES]
    table = []
    for row in rows:
        cells = [corner_label(row["corner"])]
        cells += [f"{row[f'vt_{name}']:.3f}, {row[f'k_{name}']:.1f}" for name, *_ in DEVICES]
        table.append(cells)
    out.append(list_table("Threshold and K per square", heads, table))

    heads = ["Corner"] + [f"{device_label(kind, w, l)}: Vdsat (mV)" for _, kind, w, l in DEVICES]
    table = []
    for row in rows:
        cells = [corner_label(row["corner"])]
        cells += [" / ".join(f"{1e3 * v:.0f}" for v in row[f"vdsat_{name}"]) for name, *_ in DEVICES]
        table.append(cells)
    out.append(list_table(f"Vdsat at {density} uA per square", heads, table))

    heads = ["Corner", "M6 eta = gmb/gm", "Follower gmb/gm", "Follower gain", "gm/(gm + gds)"]
    table = [
        [
            corner_label(row["corner"]),
            f"{row['eta_m6']:.3f}",
            f"{row['eta_fol']:.3f}",
            f"{row['fol_gain']:.4f}",
            f"{row['fol_gain_gm']:.4f}",
        ]
        for row in rows
    ]
    out.append(list_table("Body effect", heads, table))
    out.append(
        f"M6 is nMOS W {M6['w'] * 1e6:g} um L {M6['l'] * 1e6:g} um at {M6['ids'] * 1e6:g} uA, diode-connected, source "
        f"{M6['vsb']:g} V over the bulk. The follower is pMOS W {FOLLOWER['w'] * 1e6:g} um L {FOLLOWER['l'] * 1e6:g} um "
        f"at {FOLLOWER['ids'] * 1e6:g} uA with its well on the source, so its gmb sees no signal: the gain from a "
        f"{FOLLOWER['dvg'] * 1e3:g} mV gate step matches gm/(gm + gds).\n"
    )
    return "".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", type=Path, help="output folder, e.g. build/char")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="configuration that holds the corners")
    options = parser.parse_args(argv)
    try:
        kit = kit_root()
        corners = read_corners(options.limits)
        options.out.mkdir(parents=True, exist_ok=True)
        rows = [characterise(kit, corner, options.out.resolve()) for corner in corners]
        text = render(rows)
    except (CharError, OSError, subprocess.TimeoutExpired) as error:
        print(f"char_mos: {error}", file=sys.stderr)
        return 1
    (options.out / "char.rst").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
