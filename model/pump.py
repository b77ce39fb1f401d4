"""The loop model's charge pump: up and down currents against Vctr at N = 16..31,
interpolated linearly (clamped) and re-read as Vctr moves.

The measured q_lock (the net charge a cycle at zero phase error, Vctr at VM) holds
switching charge that DC currents do not give: the model adds q_sw = q_lock - q_dc0 -
i_leak T_ref as an impulse at each reset, with

    q_dc0 = i_up(VM) (t_rst + max(skew, 0)) - i_dn(VM) (t_rst + max(-skew, 0)),

so that its static phase error follows the transistors' (review L9).

Where the figures are held by temperature (LoopParams' NAME_t rows on temps), the pump
and detector at T take each figure linear in T between the rows and clamped at the
ends, as the oscillator's table is (model/osc.py): x(T) = x_k + w (x_k+1 - x_k).
"""

import dataclasses

import numpy as np
from numba import njit

from .params import BY_TEMP, F_REF, temp_weights


def _check_by_temp(params):
    """The NAME_t rows: all or none, one row a temperature of temps, and the row at
    temp_nominal equal to the corner's own figures."""
    rows = {k: getattr(params, f"{k}_t") for k in BY_TEMP}
    held = [k for k, x in rows.items() if x is not None]
    if not held:
        return
    if len(held) != len(BY_TEMP):
        raise ValueError(f"the pump's figures by temperature hold {', '.join(held)} but not the rest of {BY_TEMP}")
    temps = np.asarray(params.temps, dtype=float)
    own = [k for k, t in enumerate(temps) if t == params.temp_nominal]
    if len(own) != 1:
        raise ValueError(f"temps {temps} hold the corner's own {params.temp_nominal} C {len(own)} times, not once")
    for k, x in rows.items():
        x = np.asarray(x, dtype=float)
        base = np.asarray(getattr(params, k), dtype=float)
        if x.shape != (len(temps), *base.shape):
            raise ValueError(f"{k}_t has shape {x.shape}, expected {(len(temps), *base.shape)}")
        if not np.array_equal(x[own[0]], base):
            raise ValueError(f"{k}_t at the corner's own {params.temp_nominal} C is not {k}")


def _lin(rows, k, k1, w):
    return rows[k] + w * (rows[k1] - rows[k])      # equal rows give that row exactly


def _q_switch(q_lock, up_vm, dn_vm, t_rst, skew, i_leak):
    """q_lock - q_dc0 - i_leak T_ref (the module's note), C."""
    q_dc0 = up_vm * (t_rst + max(skew, 0.0)) - dn_vm * (t_rst + max(-skew, 0.0))
    return float(q_lock) - q_dc0 - i_leak / F_REF


def at_temp(params, temp):
    """params with the pump's and detector's figures at temp (and no rows by temperature);
    params itself where none is held by temperature."""
    if params.i_up_t is None:
        return params
    k, k1, w = temp_weights(np.asarray(params.temps, dtype=float), temp)
    values = {}
    for name in BY_TEMP:
        rows = np.asarray(getattr(params, f"{name}_t"), dtype=float)
        x = _lin(rows, k, k1, w)
        values[name] = float(x) if rows.ndim == 1 else x
        values[f"{name}_t"] = None
    return dataclasses.replace(params, **values)


class Pump:
    """The pump and detector at temp (default the corner's own temperature)."""

    def __init__(self, params, temp=None):
        _check_by_temp(params)
        self.p = params if temp is None else at_temp(params, temp)
        params = self.p
        self.v = np.asarray(params.cp_v, dtype=float)
        self.up = np.asarray(params.i_up, dtype=float)
        self.dn = np.asarray(params.i_dn, dtype=float)
        if self.up.shape != (16, len(self.v)) or self.dn.shape != (16, len(self.v)):
            raise ValueError(f"i_up {self.up.shape} and i_dn {self.dn.shape} must be (16, {len(self.v)})")
        if np.any(np.diff(self.v) <= 0):
            raise ValueError("cp_v must ascend")
        if np.any(self.up < 0) or np.any(self.dn < 0):
            raise ValueError("i_up and i_dn are magnitudes and must not be negative")
        if params.i_up_t is not None:
            self.temps = np.asarray(params.temps, dtype=float)
            self.by_temp = {k: np.asarray(getattr(params, f"{k}_t"), dtype=float) for k in BY_TEMP}
        else:
            self.by_temp = None

    def edge_figures(self, n, temp):
        """What the edge model takes at N and temp: (i_up row, i_dn row, q_switch, t_rst,
        skew, t_dead, tau_late, i_leak), as Pump(params, temp) gives them, one N's rows only."""
        if self.by_temp is None:
            p = self.p
            up, dn = self.rows(n)
            return up, dn, self.q_switch(n), p.t_rst, p.skew, p.t_dead, p.tau_late, p.i_leak
        k, k1, w = temp_weights(self.temps, temp)
        i = self.p.n_index(n)
        t = self.by_temp
        up = _lin(t["i_up"][:, i], k, k1, w)
        dn = _lin(t["i_dn"][:, i], k, k1, w)
        t_rst, skew, t_dead, tau_late, i_leak = (float(_lin(t[x], k, k1, w))
                                                 for x in ("t_rst", "skew", "t_dead", "tau_late", "i_leak"))
        vm = self.p.vm
        qsw = _q_switch(_lin(t["q_lock"][:, i], k, k1, w), float(np.interp(vm, self.v, up)),
                        float(np.interp(vm, self.v, dn)), t_rst, skew, i_leak)
        return up, dn, qsw, t_rst, skew, t_dead, tau_late, i_leak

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

    def q_switch(self, n):
        """The switching charge a cycle that DC currents do not give: q_lock - q_dc0, C."""
        p = self.p
        return _q_switch(p.q_lock[p.n_index(n)], self.i_up(n, p.vm), self.i_dn(n, p.vm), p.t_rst, p.skew, p.i_leak)

    def static_phase(self, n, v=None):
        """The detector offset at which the pump's charge a cycle is zero, s (positive: FB
        later than REF). DN rises d = theta + skew after UP; the charge a cycle is
        q0 + i_up d for d >= 0 and q0 + i_dn d below, q0 = q_sw + i_leak T_ref + (i_up - i_dn) t_rst."""
        p = self.p
        v = p.vm if v is None else v
        up, dn = self.i_up(n, v), self.i_dn(n, v)
        q0 = self.q_switch(n) + p.i_leak / F_REF + (up - dn) * p.t_rst
        d = -q0 / up if q0 <= 0 else -q0 / dn
        return d - p.skew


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
