"""The loop model's charge pump: up and down currents against Vctr at N = 16..31,
interpolated linearly (clamped) and re-read as Vctr moves.

The measured q_lock (the net charge a cycle at zero phase error, Vctr at VM) holds
switching charge that DC currents do not give: the model adds q_sw = q_lock - q_dc0 -
i_leak T_ref as an impulse at each reset, with

    q_dc0 = i_up(VM) (t_rst + max(skew, 0)) - i_dn(VM) (t_rst + max(-skew, 0)),

so that its static phase error follows the transistors' (review L9).
"""

import numpy as np
from numba import njit

from .params import F_REF


class Pump:
    def __init__(self, params):
        self.p = params
        self.v = np.asarray(params.cp_v, dtype=float)
        self.up = np.asarray(params.i_up, dtype=float)
        self.dn = np.asarray(params.i_dn, dtype=float)
        if self.up.shape != (16, len(self.v)) or self.dn.shape != (16, len(self.v)):
            raise ValueError(f"i_up {self.up.shape} and i_dn {self.dn.shape} must be (16, {len(self.v)})")
        if np.any(np.diff(self.v) <= 0):
            raise ValueError("cp_v must ascend")
        if np.any(self.up < 0) or np.any(self.dn < 0):
            raise ValueError("i_up and i_dn are magnitudes and must not be negative")

    def rows(self, n):
        k = self.p.n_index(n)
        return self.up[k], self.dn[k]

    def i_up(self, n, v):
        return float(np.interp(v, self.v, self.rows(n)[0]))

    def i_dn(self, n, v):
        return float(np.interp(v, self.v, self.rows(n)[1]))

    def icp(self, n, v):
        """The pump's gain current at v: the mean of up and down, A."""
        return 0.5 * (self.i_up(n, v) + self.i_dn(n, v))

    def mismatch(self, n, v):
        """(i_up - i_dn) / mean at v."""
        return (self.i_up(n, v) - self.i_dn(n, v)) / self.icp(n, v)

    def q_dc0(self, n):
        p = self.p
        return (self.i_up(n, p.vm) * (p.t_rst + max(p.skew, 0.0))
                - self.i_dn(n, p.vm) * (p.t_rst + max(-p.skew, 0.0)))

    def q_switch(self, n):
        """The switching charge a cycle that DC currents do not give: q_lock - q_dc0, C."""
        return float(self.p.q_lock[self.p.n_index(n)]) - self.q_dc0(n) - self.p.i_leak / F_REF

    def static_phase(self, n, v=None):
        """The detector offset at which the pump's charge a cycle is zero, s (positive: FB
        later than REF): theta = -q(v) / i_up, q(v) the charge at zero offset (i_dn if theta < 0)."""
        p = self.p
        v = p.vm if v is None else v
        q = self.q_switch(n) + p.i_leak / F_REF + (
            self.i_up(n, v) * (p.t_rst + max(p.skew, 0.0)) - self.i_dn(n, v) * (p.t_rst + max(-p.skew, 0.0)))
        theta = -q / self.i_up(n, v)
        if theta < 0:
            theta = -q / self.i_dn(n, v)
        return theta


@njit(cache=False)
def interp(x, y, v):
    n = x.shape[0]
    if v <= x[0]:
        return y[0]
    if v >= x[n - 1]:
        return y[n - 1]
    lo, hi = 0, n - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if x[mid] <= v:
            lo = mid
        else:
            hi = mid
    return y[lo] + (y[hi] - y[lo]) * (v - x[lo]) / (x[hi] - x[lo])
