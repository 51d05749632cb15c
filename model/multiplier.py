"""The notch-quad model: adders, quad, load and followers composed into vout(X, Y), one pole, output noise.

    g_i    = adder_i(X, Y)                                  bicubic through the adder run's grid
    Id     = K Vov^2 (1 + c1 Vov + c2 Vov^2) (1 + lam (Vsd - Vsd0)),  Vov = 2 n Ut ln(1 + e^((Vsg - Vt) / 2 n Ut))
    VS     : sum_i Id_i = I_tail(VS)                        the shared source of the quad
    dI     = sum_outp Id_i - sum_outn Id_i                  less its value at X = Y = 0
    vload  = L(dI),  drains at vcm +- vload / 2             solved together: the drains feel the load
    vout   = F(vload)                                       F's slope is the follower gain
    H(f)   = 1 / (1 + j f / fp)                             the pole into the next stage
"""

import numpy as np
from scipy.integrate import trapezoid

from .blocks import AdderSurface, quad_difference
from .netedit import GATES

SPAN = 0.2
LOAD_ITERATIONS = 8


def polynomial(coefficients, value):
    return sum(c * value ** i for i, c in enumerate(coefficients))


class Multiplier:
    def __init__(self, params):
        self.p = params
        self.adders = AdderSurface(params["adders"])
        self.sides = [1 if params["drains"][gate] == "outp" else -1 for gate in GATES]
        if sorted(self.sides) != [-1, -1, 1, 1]:
            raise ValueError("two quad gates must drain into each load node")
        self.rest_load = params["rest"]["outp"] - params["rest"]["outn"]
        self.rest_current = self.quad_current(0.0, 0.0, self.rest_load)

    def gates(self, x, y):
        return [float(v) for v in self.adders(x, y).values()]

    def quad_current(self, x, y, vload):
        cm = self.p["common_mode"]
        return quad_difference(self.gates(x, y), self.sides, cm + vload / 2, cm - vload / 2, self.p["quad"])

    def load_voltage(self, x, y):
        """vload = L(dI(vload)), by fixed-point steps: the drains' share of the loop is a few percent."""
        vload = self.rest_load
        for _ in range(LOAD_ITERATIONS):
            vload = polynomial(self.p["load"], self.quad_current(x, y, vload) - self.rest_current)
        return vload

    def vout(self, x, y):
        """Static differential output at differential inputs x and y (scalars or arrays of one shape)."""
        x, y = np.broadcast_arrays(np.asarray(x, dtype=float), np.asarray(y, dtype=float))
        load = np.vectorize(self.load_voltage)(x, y)
        return polynomial(self.p["follower"], load)

    def full_scale(self):
        return float(self.vout(SPAN, SPAN))

    def bilinear_terms(self, steps=17):
        """Offset, X alone, Y alone, gain on X Y and the curvature of the static surface, and its departure from
        the best bilinear fit in %FS."""
        axis = np.linspace(-SPAN, SPAN, steps)
        x, y = (a.ravel() for a in np.meshgrid(axis, axis))
        v = self.vout(x, y)
        basis = np.column_stack([np.ones_like(x), x, y, x * y, x * x, y * y])
        c, *_ = np.linalg.lstsq(basis, v, rcond=None)
        bilinear, *_ = np.linalg.lstsq(basis[:, :4], v, rcond=None)
        departure = np.max(np.abs(basis[:, :4] @ bilinear - v)) / abs(self.full_scale()) * 100
        names = ("offset", "x", "y", "gain_xy", "curvature_x", "curvature_y")
        return {**{n: float(value) for n, value in zip(names, c)}, "nonlin_pct": float(departure)}

    # dynamics and noise
    @property
    def pole_hz(self):
        return self.p["pole_hz"]

    def response(self, frequency):
        return 1 / (1 + 1j * np.asarray(frequency) / self.pole_hz)

    def filter(self, time, static):
        """The static output through the single pole, exactly for a signal linear between samples."""
        out = np.empty_like(static)
        out[0] = static[0]
        tau = 1 / (2 * np.pi * self.pole_hz)
        for i in range(1, len(time)):
            h = time[i] - time[i - 1]
            decay = np.exp(-h / tau)
            slope = (static[i] - static[i - 1]) / h
            out[i] = static[i] - tau * slope + (out[i - 1] - static[i - 1] + tau * slope) * decay
        return out

    def noise_density(self, frequency):
        """Output noise density in V/sqrt(Hz), interpolated in log-log from the .noise table."""
        table_f = np.asarray(self.p["noise"]["frequency"])
        table_d = np.asarray(self.p["noise"]["density"])
        f = np.asarray(frequency, dtype=float)
        if np.any(f < table_f[0] * (1 - 1e-9)) or np.any(f > table_f[-1] * (1 + 1e-9)):
            raise ValueError("frequency outside the .noise table")
        return np.exp(np.interp(np.log(f), np.log(table_f), np.log(table_d)))

    def noise_rms(self, start, stop, points=2000):
        f = np.geomspace(start, stop, points)
        return float(np.sqrt(trapezoid(self.noise_density(f) ** 2, f)))
