"""Command bench `model`: block runs, the model's full scale against the transistors, and the output noise.

    python3 -m model.bench

Runs as a signoff command bench at the corner in its environment, in $SIGNOFF_DIR, on $SIGNOFF_NETLIST.
"""

import json
import math
import os
import sys
from pathlib import Path

from nqmeas.errors import MeasurementError

from . import decks, run
from .blocks import BlockError, read_record
from .multiplier import Multiplier
from .netedit import GATES, NetlistError

PARAMS = "model_params.json"


def figures(params, transistors):
    model = Multiplier(params)
    full_scale = model.full_scale()
    if transistors <= 0 or not math.isfinite(transistors):
        raise BlockError(f"the transistors' full scale is {transistors * 1e3:.3f} mV, not a positive product")
    if full_scale <= 0:
        raise BlockError(f"the model's full scale is {full_scale * 1e3:.3f} mV, not a positive product")
    terms = model.bilinear_terms()
    adders = params["adders"]
    quad = params["quad"]
    return {
        "fs_error_pct": abs(full_scale - transistors) / transistors * 100,
        "noise_uv": model.noise_rms(decks.NOISE_START, decks.NOISE_STOP) * 1e6,
        "fs_model_mv": full_scale * 1e3,
        "fs_transistors_mv": transistors * 1e3,
        "gain_xy": terms["gain_xy"],
        "model_nonlin_pct": terms["nonlin_pct"],
        "a": sum(adders["terms"][g][1] for g in GATES) / len(GATES),
        "y_gain": sum(adders["terms"][g][2] for g in GATES) / len(GATES),
        "k_ua_v2": quad["k"] * 1e6,
        "vt_v": quad["vt"],
        "lambda_per_v": quad["lam"],
        "quad_fit_pct": quad["fit_error"] * 100,
        "rl_kohm": params["load"][1] / 1e3,
        "rl_effective_kohm": params["rl_effective"] / 1e3,
        "follower_gain": params["follower"][1],
        "pole_mhz": params["pole_hz"] / 1e6,
        "noise_1mhz_nv": float(model.noise_density(1e6)) * 1e9,
    }


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"model: not set: {', '.join(missing)} (run as a signoff command bench)", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        for stale in folder.glob("*.dat"):
            stale.unlink()
        deck_names, info = run.prepare(folder, header, os.environ["SIGNOFF_NETLIST"])
        for name in deck_names:
            run.simulate(folder, name)
        params = run.load_params(folder, info)
        params["corner"] = os.environ.get("SIGNOFF_CORNER", "")
        transistors = float(read_record(folder / "full_scale.dat", ["fs_v"])["fs_v"][0])
        values = figures(params, transistors)
    except (NetlistError, run.SimulationError, BlockError, MeasurementError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    (folder / PARAMS).write_text(json.dumps(params, indent=1) + "\n")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
