"""Block parameters from the records of the block runs.

Each record is a table whose first line names its columns (wrdata with wr_vecnames, or echo). A record with other
names, too few rows, or values that the block cannot give fails with BlockError.
"""

from pathlib import Path

import numpy as np
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import brentq, least_squares

from nqmeas.errors import MeasurementError
from nqmeas.wrdata import read_columns

from .netedit import GATES

# gate list: g = y + a x for the half inputs, xp = X/2, xn = -X/2, yp = Y/2, yn = -Y/2
GATE_SIGNS = {"g1": (1, 1), "g2": (1, -1), "g3": (-1, -1), "g4": (-1, 1)}
ADDER_TERMS = ((0, 0), (1, 0), (0, 1), (2, 0), (1, 1), (0, 2), (3, 0), (2, 1), (1, 2), (0, 3))
ADDER_RESIDUAL = 5e-3
QUAD_MIN_CURRENT = 0.2e-6
QUAD_RESIDUAL = 0.03
THERMAL_VOLTAGE = 0.02585


class BlockError(Exception):
    pass


def read_record(path, names, min_rows=1):
    """The columns of a record as a dict, after checking its header against names."""
    path = Path(path)
    try:
        first = next((line.split() for line in path.read_text().splitlines() if line.strip()), None)
    except OSError as error:
        raise BlockError(f"{path}: can't read ({error.strerror})") from None
    if first != list(names):
        raise BlockError(f"{path}: columns {first}, expected {list(names)}")
    try:
        data = read_columns(str(path.resolve()))
    except MeasurementError as error:
        raise BlockError(str(error)) from None
    if data.shape[1] != len(names):
        raise BlockError(f"{path}: {data.shape[1]} columns, expected {len(names)}")
    if len(data) < min_rows:
        raise BlockError(f"{path}: {len(data)} rows, at least {min_rows} needed")
    return {name: data[:, index] for index, name in enumerate(names) if names.index(name) == index} | {
        f"{name}#{index}": data[:, index] for index, name in enumerate(names)}


# adders

def adder_basis(x, y):
    return np.column_stack([x ** i * y ** j for i, j in ADDER_TERMS])


def fit_adders(record):
    """Each gate on the X, Y grid of the run, and its cubic in its own half inputs x and y.

    The model interpolates the grid; the cubic gives the X coefficient a (c_10), the Y gain (c_01) and the
    curvature, and checks that the record is an adder's.
    """
    X, Y = np.round(record["x"], 9), np.round(record["y"], 9)
    xs, ys = np.unique(X), np.unique(Y)
    if len(xs) * len(ys) != len(X) or len(xs) < 5 or len(ys) < 5:
        raise BlockError("the adder record is not a full grid of X and Y")
    if np.ptp(xs) < 0.4 - 1e-6 or np.ptp(ys) < 0.4 - 1e-6:
        raise BlockError("the adder sweep spans less than +-200 mV of X or Y")
    order = np.lexsort((Y, X))
    adders = {"x": xs.tolist(), "y": ys.tolist(), "tables": {}, "terms": {}}
    for gate in GATES:
        sx, sy = GATE_SIGNS[gate]
        basis = adder_basis(sx * X / 2, sy * Y / 2)
        coefficients, *_ = np.linalg.lstsq(basis, record[gate], rcond=None)
        residual = np.max(np.abs(basis @ coefficients - record[gate]))
        if residual > ADDER_RESIDUAL:
            raise BlockError(f"adder {gate}: the cubic misses the record by {residual * 1e3:.2f} mV")
        a, gain = coefficients[1], coefficients[2]
        if not (0.1 < a < 1.5 and 0.3 < gain < 1.5):
            raise BlockError(f"adder {gate}: X coefficient {a:.3f} and Y gain {gain:.3f}, "
                             f"not the gate list's signs and sizes (is a column swapped?)")
        adders["terms"][gate] = [float(c) for c in coefficients]
        adders["tables"][gate] = record[gate][order].reshape(len(xs), len(ys)).tolist()
    return adders


class AdderSurface:
    """The four gates as bicubic splines through the adder run's grid."""

    def __init__(self, adders):
        self.x, self.y = np.asarray(adders["x"]), np.asarray(adders["y"])
        self.splines = {g: RectBivariateSpline(self.x, self.y, np.asarray(adders["tables"][g])) for g in GATES}

    def __call__(self, X, Y):
        X, Y = np.asarray(X, dtype=float), np.asarray(Y, dtype=float)
        tolerance = 1e-9
        if (np.any(X < self.x[0] - tolerance) or np.any(X > self.x[-1] + tolerance)
                or np.any(Y < self.y[0] - tolerance) or np.any(Y > self.y[-1] + tolerance)):
            raise ValueError("input outside the adder run's grid")
        return {g: self.splines[g](X, Y, grid=False) for g in GATES}


# quad

def drain_current(vsg, vsd, k, vt, n, c1, c2, lam, vsd0, ov_max):
    """pMOS drain current: K Vov^2 carried smoothly into weak inversion (slope n), its departure from square law
    1 + c1 Vov + c2 Vov^2, and channel-length modulation lam about the rest drain voltage vsd0.

    The departure is held at its value at ov_max, the largest overdrive of the fit, so that the law keeps rising
    beyond the record (the source search starts far above it).
    """
    width = 2 * n * THERMAL_VOLTAGE
    overdrive = width * np.logaddexp(0, (np.asarray(vsg) - vt) / width)
    held = np.minimum(overdrive, ov_max)
    return (k * overdrive ** 2 * (1 + c1 * held + c2 * held ** 2)
            * (1 + lam * (np.asarray(vsd) - vsd0)))


QUAD_NAMES = ("k", "vt", "n", "c1", "c2", "lam", "vsd0", "ov_max")


def device(quad):
    return tuple(quad[name] for name in QUAD_NAMES)


def fit_quad(record, vsd0):
    """The device law of the quad and its tail current against the common source, from drains held near rest."""
    vs = record["vs"]
    vsg = np.concatenate([vs - record[f"qg{k}"] for k in range(1, 5)])
    vsd = np.concatenate([vs - record[f"qd{k}"] for k in range(1, 5)])
    current = np.concatenate([record[f"i{k}"] for k in range(1, 5)])
    if np.any(current < -1e-9):
        raise BlockError("a quad drain current is negative: the drains or the ammeters are swapped")
    use = current > QUAD_MIN_CURRENT
    if use.sum() < 20 or np.ptp(vsg[use]) < 0.2:
        raise BlockError("the quad record spans too little of the gate range")

    def error(p):
        return (drain_current(vsg[use], vsd[use], *p, vsd0, np.inf) - current[use]) / current[use]

    start = [current.max() / np.ptp(vsg[use]) ** 2, vsg[use].min() - 0.05, 1.2, 0, 0, 0.05]
    result = least_squares(error, start, bounds=([0, 0, 1, -20, -20, -1], [1, 1.2, 3, 20, 20, 1]))
    worst = np.max(np.abs(result.fun))
    if not result.success or worst > QUAD_RESIDUAL:
        raise BlockError(f"quad: the drain-current fit misses by {worst * 100:.1f}%")
    k, vt, n = result.x[:3]
    ov_max = float(np.max(2 * n * THERMAL_VOLTAGE * np.logaddexp(0, (vsg[use] - vt) / (2 * n * THERMAL_VOLTAGE))))
    law = dict(zip(QUAD_NAMES, [float(v) for v in result.x] + [float(vsd0), ov_max]))

    tail = sum(record[f"i{k}"] for k in range(1, 5))
    slope, intercept = np.polyfit(vs, tail, 1)
    if not intercept + slope * np.median(vs) > 0:
        raise BlockError("quad: the tail current is not positive")
    return {**law, "tail_slope": float(slope), "tail_at_zero": float(intercept), "fit_error": float(worst)}


def quad_source(gates, drains, quad):
    """The common source VS at which the four devices carry the tail current; drains are their drain voltages."""
    law = device(quad)

    def balance(vs):
        carried = sum(drain_current(vs - g, vs - d, *law) for g, d in zip(gates, drains))
        return carried - (quad["tail_at_zero"] + quad["tail_slope"] * vs)

    return brentq(balance, max(gates) - 0.5, max(gates) + 2.0, xtol=1e-9)


def quad_difference(gates, sides, vp, vn, quad):
    """I_outp - I_outn of the quad: gates and sides (+1 into outp, -1 into outn) in the gate list's order."""
    drains = [vp if side > 0 else vn for side in sides]
    vs = quad_source(gates, drains, quad)
    law = device(quad)
    return sum(side * drain_current(vs - g, vs - d, *law) for g, side, d in zip(gates, sides, drains))


# load and followers

def fit_load(record, quad, gates, sides):
    """The load alone and the followers, as cubics in the differential current and load voltage.

    The test current shares the load nodes with the quad at rest, whose drain currents follow the nodes; the quad
    law gives that share, so the load is fitted to the whole current into its nodes.
    """
    test = 2 * record["i-sweep"]
    vp, vn, vout = record["vp"], record["vn"], record["vout"]
    if np.ptp(test) <= 0:
        raise BlockError("the load sweep has no current span")
    middle = int(np.argmin(np.abs(test)))
    rest = quad_difference(gates, sides, vp[middle], vn[middle], quad)
    share = np.array([quad_difference(gates, sides, p, n, quad) for p, n in zip(vp, vn)]) - rest
    load = np.polyfit(test + share, vp - vn, 3)[::-1]
    follower = np.polyfit(vp - vn, vout, 3)[::-1]
    if not (1e3 < load[1] < 1e6):
        raise BlockError(f"load: {load[1]:.4g} Ohm, not a load resistance (is the sweep reversed?)")
    if not (0.5 < follower[1] < 1.1):
        raise BlockError(f"followers: gain {follower[1]:.3f}, not a source follower")
    return {"load": [float(c) for c in load], "follower": [float(c) for c in follower],
            "common_mode": float(np.mean((vp + vn) / 2)), "rl_effective": float(np.polyfit(test, vp - vn, 1)[0])}


def fit_pole(record):
    """-3 dB frequency of the output against a differential current into the load nodes."""
    frequency = record["frequency"]
    magnitude = np.abs(record["zt#1"] + 1j * record["zt#2"])
    if np.any(np.diff(frequency) <= 0):
        raise BlockError("pole: frequencies do not rise")
    below = np.flatnonzero(magnitude < magnitude[0] / np.sqrt(2))
    if len(below) == 0 or below[0] == 0:
        raise BlockError("pole: the response does not fall 3 dB inside the sweep")
    i = below[0]
    level = np.log(magnitude[0] / np.sqrt(2))
    t = (level - np.log(magnitude[i - 1])) / (np.log(magnitude[i]) - np.log(magnitude[i - 1]))
    return float(np.exp(np.log(frequency[i - 1]) + t * (np.log(frequency[i]) - np.log(frequency[i - 1]))))


def read_noise(path):
    record = read_record(path, ["frequency", "onoise_spectrum"], min_rows=10)
    if np.any(np.diff(record["frequency"]) <= 0) or np.any(record["onoise_spectrum"] <= 0):
        raise BlockError(f"{path}: frequencies do not rise or a density is not positive")
    return record["frequency"], record["onoise_spectrum"]


def load_folder(folder, drains):
    """Every block parameter from the records in a run folder; drains maps each gate to outp or outn."""
    folder = Path(folder)
    rest = read_record(folder / "rest.dat", ["outp", "outn", "vop", "von", "vs"])
    adders = read_record(folder / "adders.dat", ["v-sweep", "x", "y", *GATES], min_rows=25)
    quad = read_record(folder / "quad.dat", ["v-sweep", "vs", "qg1", "qg2", "qg3", "qg4",
                                             "qd1", "qd2", "qd3", "qd4", "i1", "i2", "i3", "i4"], min_rows=40)
    load = read_record(folder / "load.dat", ["i-sweep", "vp", "vn", "vout"], min_rows=5)
    pole = read_record(folder / "pole.dat", ["frequency", "zt", "zt"], min_rows=10)
    frequency, density = read_noise(folder / "noise.dat")
    if sorted(drains.get(g) for g in GATES) != ["outn", "outn", "outp", "outp"]:
        raise BlockError(f"two quad gates must drain into each load node: {drains}")

    rest = {name: float(rest[name][0]) for name in ("outp", "outn", "vop", "von", "vs")}
    adder_fit = fit_adders(adders)
    quad_fit = fit_quad(quad, rest["vs"] - (rest["outp"] + rest["outn"]) / 2)
    rest_gates = [float(v) for v in AdderSurface(adder_fit)(0.0, 0.0).values()]
    sides = [1 if drains[g] == "outp" else -1 for g in GATES]
    return {
        "rest": rest,
        "drains": dict(drains),
        "adders": adder_fit,
        "quad": quad_fit,
        **fit_load(load, quad_fit, rest_gates, sides),
        "pole_hz": fit_pole(pole),
        "noise": {"frequency": frequency.tolist(), "density": density.tolist()},
    }
