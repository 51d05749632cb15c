"""tools/cells_spice.py: gate-level Verilog to a SPICE subcircuit of kit standard cells."""
import os
import re
from pathlib import Path

import pytest

from tools.cells_spice import NetlistError, kit_subckts, main, to_spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = CASES / "cells_kit.spice"


def written(case, name="small_cells"):
    return to_spice((CASES / case).read_text(), KIT.read_text(), KIT, name)


def body(text):
    """The subcircuit from .subckt to .ends."""
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt"))
    return "\n".join(lines[start:]).strip()


def test_kit_pins_follow_the_subckt_line():
    pins = kit_subckts(KIT.read_text())
    assert pins["kit_nand2"] == ["B", "VSS", "Y", "A", "VDD"]
    assert pins["kit_dff"] == ["VDD", "D", "Q", "CLK", "VSS", "RESET_B"]
    assert pins["kit_tie"] == ["VSS", "VDD", "L_HI"]


def test_small_netlist_known_output():
    text = written("cells_small.v")
    assert text.splitlines()[1] == f".include {KIT}"
    assert body(text) == (CASES / "cells_small.spice").read_text().strip()


def test_subckt_name_and_ports():
    text = written("cells_small.v", name="other")
    assert ".subckt other a b clk rst_n y q vdd vss" in text.splitlines()


@pytest.mark.parametrize("case, words", [
    ("cells_unknown.v", "kit_nor2 is not in the kit"),
    ("cells_garbled.v", "line 22: expected )"),
    ("cells_truncated.v", "ends early"),
    ("cells_missing_pin.v", "pin RESET_B of _2_ (kit_dff) not connected"),
    ("cells_open_pin.v", "pin RESET_B of _2_ left open"),
    ("cells_constant.v", "constant 1'h1"),
    ("cells_port_alias.v", "ports y and q are one net"),
    ("cells_undeclared.v", "net qq not declared"),
    ("cells_vector.v", "vector declaration"),
    ("cells_supply_pin.v", "no signal pin VDD"),
])
def test_bad_netlist_fails(case, words):
    with pytest.raises(NetlistError, match=re.escape(words)):
        written(case)


def test_garbled_text_fails():
    with pytest.raises(NetlistError, match="cannot read"):
        to_spice("module m(a);\n  input a;\n  kit_tie t (.L_HI(a)) # x;\nendmodule\n", KIT.read_text(), KIT, "m")


def test_kit_without_subckt_fails():
    with pytest.raises(NetlistError, match="no .subckt"):
        to_spice((CASES / "cells_small.v").read_text(), "* nothing here\n", KIT, "small_cells")


def test_real_kit_pin_order():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    kit = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    pins = kit_subckts(kit.read_text())
    assert pins["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert pins["sg13g2_a21oi_1"] == ["Y", "A1", "A2", "B1", "VDD", "VSS"]
    netlist = ("module m(c, d, r, q);\n input c; input d; input r; output q; wire n;\n"
               " sg13g2_a21oi_1 g (.B1(r), .A2(d), .A1(c), .Y(n));\n"
               " sg13g2_dfrbpq_1 f (.RESET_B(r), .D(n), .CLK(c), .Q(q));\nendmodule\n")
    lines = to_spice(netlist, kit.read_text(), kit, "m_cells").splitlines()
    assert "xg n c d r vdd vss sg13g2_a21oi_1" in lines
    assert "xf q c n r vdd vss sg13g2_dfrbpq_1" in lines


def test_cli_writes_and_fails(tmp_path, capsys):
    out = tmp_path / "small.spice"
    assert main([str(CASES / "cells_small.v"), "--kit-spice", str(KIT), "--name", "small_cells",
                 "-o", str(out)]) == 0
    assert body(out.read_text()) == (CASES / "cells_small.spice").read_text().strip()
    bad = tmp_path / "bad.spice"
    assert main([str(CASES / "cells_unknown.v"), "--kit-spice", str(KIT), "--name", "small_cells",
                 "-o", str(bad)]) == 1
    assert not bad.exists()
    assert main([str(tmp_path / "none.v"), "--kit-spice", str(KIT), "--name", "small_cells",
                 "-o", str(bad)]) == 1
    assert "cells_spice:" in capsys.readouterr().err
