"""The main configuration lists every kit standard cell that the supply bench simulates, so none runs unextracted."""
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "cells" / "nq_sleep_cells.spice"
CELL = re.compile(r"\bsg13g2_[a-z0-9]+_[0-9]+\b")


def used_cells():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} missing: run make cells")
    text = NETLIST.read_text() + (ROOT / "benches" / "logic_cells.inc").read_text()
    lines = [line for line in text.splitlines() if line[:1].lower() == "x"]
    return {name for line in lines for name in CELL.findall(line)}


def test_every_used_cell_is_listed():
    config = tomllib.loads((ROOT / "signoff" / "notch_quad.toml").read_text())
    listed = {cell["name"] for cell in config.get("cell", [])}
    used = used_cells()
    assert used, "no standard cell found in the controller's netlist"
    assert sorted(used - listed) == []
    assert sorted(listed - used) == []
