"""The loop filter (architecture, Blocks, zarin_lpf): R from vctr to vc, C from vc to
ground, Cx from vctr to ground, solved exactly under a constant current i into vctr.

Between events Vctr(t) = a + b t + g exp(-t / tau), tau = R C Cx / (C + Cx), the form
the ring's phase is integrated over (model/osc.py); parked, each node relaxes to VM with
the measured t_park. Filter.step is the matrix exponential by Sylvester's formula
(eigenvalues 0 and -1/tau); closed_form, for the check (tests/model), derives it from the
charge Cx Vctr + C vc, rising as i t, and the difference Vctr - vc, relaxing to i tau / Cx.
"""

import math

import numpy as np
from numba import njit


class Filter:
    def __init__(self, r, c, cx):
        if not (r > 0 and c > 0 and cx > 0):
            raise ValueError(f"filter values must be positive: R = {r}, C = {c}, Cx = {cx}")
        self.r, self.c, self.cx = r, c, cx
        self.a = np.array([[-1 / (r * cx), 1 / (r * cx)], [1 / (r * c), -1 / (r * c)]])
        self.b = np.array([1 / cx, 0.0])
        self.tau = r * c * cx / (c + cx)
        self.lam = -1 / self.tau
        eye = np.eye(2)
        self.p0 = (self.a - self.lam * eye) / (-self.lam)
        self.p1 = self.a / self.lam

    def expm(self, t):
        return self.p0 + math.exp(self.lam * t) * self.p1

    def step(self, x, i, t):
        """The exact state after t under a constant current i (matrix exponential)."""
        x = np.asarray(x, dtype=float)
        gamma = self.p0 * t + self.p1 * (math.expm1(self.lam * t) / self.lam)
        return self.expm(t) @ x + gamma @ self.b * i

    def closed_form(self, x, i, t):
        """The same state from the charge and the difference (independent derivation)."""
        v, vc = x
        c, cx = self.c, self.cx
        q = cx * v + c * vc + i * t
        d_inf = i * self.tau / cx
        d = d_inf + (v - vc - d_inf) * math.exp(-t / self.tau)
        return np.array([(q + c * d) / (c + cx), (q - cx * d) / (c + cx)])

    def impedance(self, s):
        """Z(s) = Vctr / i = (1 + s R C) / (s (C + Cx) (1 + s tau))."""
        return (1 + s * self.r * self.c) / (s * (self.c + self.cx) * (1 + s * self.tau))


@njit(cache=False)
def coeffs(r, c, cx, v, vc, i):
    """Vctr(t) = a + b t + g exp(-t/tau) and vc(t) = ac + b t + gc exp(-t/tau) under a
    constant current i from (v, vc): the matrix-exponential solution above, written out."""
    ct = c + cx
    tau = r * c * cx / ct
    q = cx * v + c * vc            # the charge, rising as i t
    d = v - vc                     # the difference, relaxing to i tau / cx
    d_inf = i * tau / cx
    b = i / ct
    a = (q + c * d_inf) / ct
    g = c * (d - d_inf) / ct
    ac = (q - cx * d_inf) / ct
    gc = -cx * (d - d_inf) / ct
    return a, b, g, ac, gc, tau


@njit(cache=False)
def state_at(a, b, g, ac, gc, tau, t):
    e = math.exp(-t / tau) if tau > 0.0 else 0.0
    return a + b * t + g * e, ac + b * t + gc * e
