"""The charge pump of the loop model: up and down currents at Vctr over the whole
range 0..VDD (LoopParams.cp_v, i_up, i_dn at N = 16..31), their mismatch, the
reset pulse's share and the switching charge at lock (review L9).

While UP is high the pump sources i_up(N, Vctr) into vctr; while DN is high it
sinks i_dn(N, Vctr); during the reset pulse both are on. The currents are
interpolated linearly in Vctr (clamped at the grid's ends) and re-evaluated as
Vctr moves (the event loop keeps each interval's move below DV_MAX).

The measured q_lock[N] is the net charge into vctr a reference cycle with REF and
FB together at the detector's inputs, Vctr at VM. With DC currents alone the
pump would deliver at zero input error

    q_dc0 = i_up(VM) (t_rst + max(skew, 0)) - i_dn(VM) (t_rst + max(-skew, 0))

(the later of UP and DN rises skew after the earlier; both fall t_rst after the
later), and the idle leakage i_leak T_ref over the cycle, so the model adds the
rest, q_sw = q_lock - q_dc0 - i_leak T_ref, as an impulse at each reset: then at
zero input error and VM the model's charge a cycle is q_lock, the measured one
(over whole cycles, leakage in it), and the static phase error follows the
transistors' (review L9).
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
        """The detector offset at which the pump's charge a cycle is zero, s (positive:
        FB later than REF). The charge a cycle at an offset theta (FB late: UP
        longer) is q(v) + i_up theta, q(v) the charge at zero offset with the pump's
        currents at v (q_lock at VM), so theta = -q(v) / i_up; for theta < 0 DN is
        the longer and i_dn counts."""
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
