"""ngspice decks of the model's block runs and of the whole circuit, in the lane fixture of the benches.

Every record is a table whose first line names its columns, written with echo (six significant digits).
"""

import numpy as np

from .netedit import GATES

FIXTURE = """.include $ROOT/benches/fixture.inc
.include $ROOT/benches/drivers_dc.inc
vpd pd 0 0
vfs fs 0 0
"""

# The block runs sweep X and Y with one source each: xn and yn mirror xp and yp about their common modes.
BLOCK_FIXTURE = """.include $ROOT/benches/fixture.inc
vxp xpd xcm dc 0
exn xnd xcm xcm xpd 1
vyp ypd ycm dc 0
eyn ynd ycm ycm ypd 1
vpd pd 0 0
vfs fs 0 0
"""

SPAN = 0.2
ADDER_STEP = 0.025
# the gates move about 0.14 V either way from rest over the input range
QUAD_OFFSET = 0.18
QUAD_STEP = 0.03
# +-4.5 uA a side swings the output past the largest full scale (154 mV at ss_cold), so the load's fit is not
# extrapolated at full scale
LOAD_CURRENT = 9e-6
LOAD_STEP = 0.5e-6
NOISE_START = 1e3
NOISE_STOP = 40e6
NOISE_SWEEP_STOP = 100e6


def _inputs(x, y):
    return [f"alter vxp dc = {x / 2:.6g}", f"alter vxn dc = {-x / 2:.6g}",
            f"alter vyp dc = {y / 2:.6g}", f"alter vyn dc = {-y / 2:.6g}"]


def block_deck(info):
    """Rest point, adders, quad with its drains held, load and its pole, on the cut netlist."""
    quad = f"xdut.{info['path']}"
    n = len(GATES)
    gates = " ".join(GATES)
    c = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", ""]

    # rest
    c += ["* rest", "op",
          'set rest_p = "$&v(xdut.outp)"', 'set rest_n = "$&v(xdut.outn)"',
          'echo "outp outn vop von vs" > rest.dat',
          f'echo "$&v(xdut.outp) $&v(xdut.outn) $&v(vop) $&v(von) $&v({quad}{info["source"]})" >> rest.dat', ""]

    # adders
    half, step = SPAN / 2, ADDER_STEP / 2
    c += ["* adders: the gates against X and Y",
          f"dc vxp {-half:g} {half:g} {step:g} vyp {-half:g} {half:g} {step:g}",
          "let x = v(xpd) - v(xnd)", "let y = v(ypd) - v(ynd)"]
    c += [f"let {g} = v(xdut.{g})" for g in GATES]
    c += [f"wrdata adders.dat x y {gates}", ""]

    # quad
    c += ["* quad: gate offsets in pairs, the drains held at their rest voltage",
          f"alter @v.{quad}vhold_p[dc] = $rest_p", f"alter @v.{quad}vhold_n[dc] = $rest_n"]
    c += [f"alter @e.{quad}ehold_qd{k}[gain] = 1" for k in range(1, n + 1)]
    for a, b in ((1, 2), (3, 4), (1, 3), (2, 4)):
        c += [f"dc v.{quad}vbrk_qg{a} {-QUAD_OFFSET:g} {QUAD_OFFSET:g} {QUAD_STEP:g} "
              f"v.{quad}vbrk_qg{b} {-QUAD_OFFSET:g} {QUAD_OFFSET:g} {QUAD_STEP:g}",
              f"let vs = v({quad}{info['source']})"]
        c += [f"let qg{k} = v({quad}qg{k})" for k in range(1, n + 1)]
        c += [f"let qd{k} = v({quad}qd{k})" for k in range(1, n + 1)]
        c += [f"let i{k} = i(v.{quad}vbrk_qd{k})" for k in range(1, n + 1)]
        c += ["wrdata quad.dat vs qg1 qg2 qg3 qg4 qd1 qd2 qd3 qd4 i1 i2 i3 i4", "set appendwrite"]
    c += ["unset appendwrite"] + [f"alter @e.{quad}ehold_qd{k}[gain] = 0" for k in range(1, n + 1)] + [""]

    # load
    c += ["* load: a differential test current, +i into outp and -i out of outn",
          f"dc i.{quad}iload {-LOAD_CURRENT / 2:g} {LOAD_CURRENT / 2:g} {LOAD_STEP / 2:g}",
          "let vp = v(xdut.outp)", "let vn = v(xdut.outn)", "let vout = v(vop) - v(von)",
          "wrdata load.dat vp vn vout", ""]

    # pole
    c += ["* pole: 1 A a side into the load nodes, into the 200 fF next stage",
          "op", f"alter @i.{quad}iload[acmag] = 1",
          "ac dec 20 100k 5g",
          "let zt = (v(vop) - v(von)) / 2",
          "wrdata pole.dat zt"]
    return "\n".join(c)


def whole_deck():
    """The whole circuit as extracted: full scale at X = Y = +200 mV, then .noise at X = Y = 0."""
    c = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", ""]
    c += ["* full scale"] + _inputs(SPAN, SPAN) + ["op",
          "let fs_v = v(vop) - v(von)",
          'echo "fs_v" > full_scale.dat', 'echo "$&fs_v" >> full_scale.dat', ""]
    c += ["* noise at rest, with the default solver: .noise aborts on an input source without an ac value"] + _inputs(0, 0) + [
          "alter vxp acmag = 1",
          f"noise v(vop,von) vxp dec 20 {NOISE_START:g} {NOISE_SWEEP_STOP:g}",
          "setplot noise1",
          "wrdata noise.dat onoise_spectrum",
          "setplot noise2",
          'echo "onoise_total" > noise_total.dat',
          'echo "$&onoise_total" >> noise_total.dat']
    return "\n".join(c)


def deck(title, header, cells, body, control):
    """A runnable deck: title, corner header, the cells, the fixture and the control block."""
    lines = [f"* {title}", header.rstrip("\n")]
    # Back to Sparse after the header's KLU: KLU breaks .noise, and in the DC sweeps it reports singular
    # matrices at the off wake-boost nodes while gmin stepping. The load resistors' inner nodes go singular in
    # the first operating point at the hot corners without a 1 TOhm shunt a node.
    lines.append(".option sparse rshunt=1e12")
    lines += [f".include {cells}", body.rstrip("\n"), ".control", control, ".endc", ".end", ""]
    return "\n".join(lines)
