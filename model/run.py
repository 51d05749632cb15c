"""Writing and running the model's decks in a signoff run folder."""

import re
import subprocess
from pathlib import Path

from . import blocks, decks
from .netedit import ROOT, NetlistError, cut_quad, loop_break

ERROR = loop_break.ERROR


class SimulationError(Exception):
    pass


def prepare(folder, header, netlist_path):
    """Write the cut cells, .spiceinit and both decks into folder; returns the deck names and the cut's info."""
    folder = Path(folder)
    netlist = Path(netlist_path).read_text()
    try:
        body = loop_break.drop_defined(loop_break.inline_includes(decks.BLOCK_FIXTURE, ROOT), netlist)
        whole_body = loop_break.drop_defined(loop_break.inline_includes(decks.FIXTURE, ROOT), netlist)
        cut, info = cut_quad(netlist, body)
        init = loop_break.spiceinit(header)
    except loop_break.LoopError as error:
        raise NetlistError(str(error)) from None
    if not re.search(r"^\s*xdut\s", body, re.MULTILINE | re.IGNORECASE):
        raise NetlistError("the fixture has no xdut instance")

    (folder / "cells_cut.spice").write_text(cut)
    (folder / ".spiceinit").write_text(init)
    (folder / "blocks.sp").write_text(decks.deck(
        "notch-quad model: block runs in the cut circuit", header, "cells_cut.spice", body,
        decks.block_deck(info)))

    (folder / "whole.sp").write_text(decks.deck(
        "notch-quad model: the whole circuit, full scale and .noise", header, Path(netlist_path).resolve(), whole_body,
        decks.whole_deck()))
    return ["blocks.sp", "whole.sp"], info


def simulate(folder, name):
    """Run one deck; a non-zero status or an error line in the log fails."""
    folder = Path(folder)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    log_path = folder / (Path(name).stem + ".log")
    log_path.write_text(log)
    errors = [line for line in log.splitlines() if ERROR.match(line)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {name} (status {done.returncode}): {errors[:3]}; see {log_path}")
    return log


def load_params(folder, info):
    """The block parameters from the records of a finished run."""
    return blocks.load_folder(folder, info["drains"])
