"""The loop model's oscillator: f(band, Vctr, T) from the corner's table, linear in T
and in V (clamped at the ends), and the ring's phase in closed form between events.
With Vctr(t) = a + b t + g exp(-t / tau) (model/filt.py) and f = f0 + K (V - V0) about
the interval's start,

    phi(t) - phi(0) = (f0 - K V0) t + K (a t + b t^2 / 2 + g tau (1 - exp(-t / tau)))

and DV_MAX (model/loop.py) keeps the linearisation's error far below a band step's.

A band hop with the loop closed takes the ring's own measured hit (design review, N1),
lost and settle interpolated linearly in band between the carries and in T between the
two ends, as a frequency deficit

    df(t) = h exp(-t / tau_h),   h = lost f / tau_h,   tau_h = max(settle / ln 100, |lost|)

which integrates to the measured loss and falls to 1 % within the measured settling; the
floor |lost| holds h at f, so the ring may stop but never runs backwards (the first
steered ring fell from 600 to 161 MHz at 15 -> 16; failure note "model: the band hop's
hit hid a slip when spread too slowly").
"""

import math

import numpy as np
from numba import njit

from .params import temp_weights

F_FLOOR = 1e3        # Hz: the table is clamped here; a ring below it counts as stopped
LN100 = math.log(100.0)


class Osc:
    """f(band, V, T) of one LoopParams; f_scale multiplies every frequency."""

    def __init__(self, params, f_scale=1.0):
        self.p = params
        self.v = np.asarray(params.v_grid, dtype=float)
        self.temps = np.asarray(params.temps, dtype=float)
        self.table = np.asarray(params.f_table, dtype=float)
        if self.table.shape != (len(self.temps), 32, len(self.v)):
            raise ValueError(f"f_table has shape {self.table.shape}, expected {(len(self.temps), 32, len(self.v))}")
        if np.any(np.diff(self.v) <= 0) or np.any(np.diff(self.temps) < 0):
            raise ValueError("v_grid and temps must ascend")
        if not np.all(np.isfinite(self.table)):
            raise ValueError("f_table holds a non-finite value")
        self.f_scale = f_scale

    def at_temp(self, temp):
        """The (32, nV) table at temperature temp, linear between the table's temperatures."""
        k, k1, w = temp_weights(self.temps, temp)
        row = self.table[k] if k == k1 else (1 - w) * self.table[k] + w * self.table[k1]
        return self.f_scale * row

    def f(self, band, v, temp):
        return float(np.interp(v, self.v, self.at_temp(temp)[band]))

    def kvco(self, band, v, temp):
        """df/dV at v, Hz/V: central difference of the interpolated table over one grid step."""
        h = float(np.min(np.diff(self.v)))
        row = self.at_temp(temp)[band]
        lo, hi = max(v - h, self.v[0]), min(v + h, self.v[-1])
        return float((np.interp(hi, self.v, row) - np.interp(lo, self.v, row)) / (hi - lo))

    def hop(self, fr, to, temp):
        """The measured hit of one step fr -> to at temp: (lost, settle) in s."""
        p = self.p
        if p.hop_lost is None:
            raise ValueError("a band hop with the loop closed, and no measured hop figures in the params")
        if abs(to - fr) != 1:
            raise ValueError(f"a hop of one step, not {fr} -> {to}")
        k, way = min(fr, to), (0 if to > fr else 1)
        bands, temps = np.asarray(p.hop_bands, dtype=float), np.asarray(p.hop_temps, dtype=float)
        lost = [np.interp(k, bands, row) for row in np.asarray(p.hop_lost, dtype=float)[:, way]]
        settle = [np.interp(k, bands, row) for row in np.asarray(p.hop_settle, dtype=float)[:, way]]
        return float(np.interp(temp, temps, lost)), float(np.interp(temp, temps, settle))

    def hop_deficit(self, fr, to, temp, f):
        """The hit of a change fr -> to at f (Hz): (h Hz, tau_h s, lost s, settle s); several
        steps (never in lock) take the sum of the losses and the longest settling."""
        way = 1 if to > fr else -1
        steps = [self.hop(b, b + way, temp) for b in range(fr, to, way)]
        lost, settle = sum(x[0] for x in steps), max(x[1] for x in steps)
        tau_h = max(settle / LN100, abs(lost))
        return (lost * f / tau_h if tau_h > 0 else 0.0), tau_h, lost, settle

    def lock_voltage(self, band, f_target, temp, v_lo=None, v_hi=None):
        """Vctr at which band runs at f_target in [v_lo, v_hi] (default the whole grid), or
        None; where the table is flat or falls, the first crossing from below counts."""
        v_lo = self.v[0] if v_lo is None else v_lo
        v_hi = self.v[-1] if v_hi is None else v_hi
        row = self.at_temp(temp)[band]
        g = lambda x: float(np.interp(x, self.v, row)) - f_target
        if g(v_lo) > 0 or g(v_hi) < 0:
            return None
        a, b = v_lo, v_hi
        for _ in range(60):
            m = 0.5 * (a + b)
            if g(m) < 0:
                a = m
            else:
                b = m
        return 0.5 * (a + b)


# ---------------------------------------------------------------- kernels for the event loop

@njit(cache=False)
def f_of_v(vgrid, frow, v):
    """Linear interpolation of one band's row at V (clamped), with its local slope."""
    n = vgrid.shape[0]
    if v <= vgrid[0]:
        k = 0
        v = vgrid[0]
    elif v >= vgrid[n - 1]:
        k = n - 2
        v = vgrid[n - 1]
    else:
        lo, hi = 0, n - 1
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if vgrid[mid] <= v:
                lo = mid
            else:
                hi = mid
        k = lo
    slope = (frow[k + 1] - frow[k]) / (vgrid[k + 1] - vgrid[k])
    return frow[k] + slope * (v - vgrid[k]), slope


@njit(cache=False)
def phase_advance(f0, kv, v0, a, b, g, tau, h, tau_h, t):
    """Cycles the ring advances in time t when Vctr(t) = a + b t + g exp(-t/tau),
    f = f0 + kv (V - v0) and a hop's deficit h exp(-t/tau_h) (the closed form above)."""
    e = 0.0 if tau <= 0.0 else g * tau * (-math.expm1(-t / tau))
    d = 0.0 if tau_h <= 0.0 else h * tau_h * (-math.expm1(-t / tau_h))
    return (f0 - kv * v0) * t + kv * (a * t + 0.5 * b * t * t + e) - d


@njit(cache=False)
def phase_time(f0, kv, v0, a, b, g, tau, h, tau_h, dphi, t_max):
    """The time t in (0, t_max] at which the ring has advanced dphi cycles, or -1 if it
    does not get there: Newton on the closed form, bracketed (phi rises in t)."""
    if dphi <= 0.0:
        return 0.0
    if phase_advance(f0, kv, v0, a, b, g, tau, h, tau_h, t_max) < dphi:
        return -1.0
    lo, hi = 0.0, t_max
    t = min(t_max, dphi / max(f0, F_FLOOR))
    for _ in range(60):
        p = phase_advance(f0, kv, v0, a, b, g, tau, h, tau_h, t) - dphi
        if p > 0.0:
            hi = t
        else:
            lo = t
        ex = 0.0 if tau <= 0.0 else g * math.exp(-t / tau)
        dh = 0.0 if tau_h <= 0.0 else h * math.exp(-t / tau_h)
        fr = f0 + kv * (a + b * t + ex - v0) - dh     # the frequency at t
        if fr > 0.0:
            tn = t - p / fr
        else:
            tn = 0.5 * (lo + hi)
        if tn <= lo or tn >= hi:
            tn = 0.5 * (lo + hi)
        if abs(tn - t) < 1e-17:
            return tn
        t = tn
    return t
