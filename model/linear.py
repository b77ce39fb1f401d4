"""The loop's linear model at one operating point (N, band, Vctr, T), from the same
LoopParams as the edge model:

    G(s) = Icp / (2 pi) * Z(s) * 2 pi Kvco / (N s) * exp(-s Td),   H = G / (1 + G)
    Z(s) = (1 + s R C) / (s (C + Cx) (1 + s R Cs)),   Cs = C Cx / (C + Cx)

with Kvco the table's df/dV there and Icp the mean of i_up and i_dn. Td = 0 by default:
after a 2 ns step the edge model (which samples itself; tests/model, run of 2026-12-23)
overshoots 355 and 352 ps with the plan's filter at fc = 0.9 and 1.6 MHz, the continuous model 344 and 330
ps with Td = 0, and 407 and 562 ps with the sample-and-hold's mean delay T_ref / 2
(sample_delay=True, a bound the model bench prints beside). The noise transfers return
complex arrays at f in Hz (abs()**2 the power transfer).
"""

import math

import numpy as np
from scipy.optimize import brentq

from .filt import Filter
from .osc import Osc
from .params import F_REF, N_MAX, N_MIN, BANDS
from .pump import Pump


F_LOW = 100.0     # Hz: the lowest crossover searched


class NoCrossover(ValueError):
    """|G| is below 1 from F_LOW up (or the loop has no gain at all): the loop's
    bandwidth is below F_LOW."""


class LinearLoop:
    def __init__(self, params, n, band, vctr=None, temp=None, sample_delay=False, f_scale=1.0):
        self.p = params
        self.n = int(n)
        params.n_index(self.n)
        self.band = int(band)
        if not 0 <= self.band < BANDS:
            raise ValueError(f"band {band} is outside 0..31")
        self.temp = params.temp_nominal if temp is None else float(temp)
        self.osc = Osc(params, f_scale)
        self.f_out = F_REF * self.n
        if vctr is None:
            vctr = self.osc.lock_voltage(self.band, self.f_out, self.temp)
            if vctr is None:
                raise ValueError(f"band {band} does not reach {self.f_out / 1e6:.0f} MHz at {self.temp} C")
        self.vctr = float(vctr)
        self.kvco = self.osc.kvco(self.band, self.vctr, self.temp)
        self.icp = Pump(params).icp(self.n, self.vctr)
        self.filt = Filter(params.r, params.c, params.cx)
        self.td = 0.5 / F_REF if sample_delay else 0.0
        if self.kvco <= 0 or self.icp <= 0:
            raise NoCrossover(f"no loop gain at N = {n}, band {band}, Vctr = {self.vctr:.3f} V: "
                             f"Kvco = {self.kvco:.3g} Hz/V, Icp = {self.icp:.3g} A")

    # ---- the equations
    def z(self, f):
        return self.filt.impedance(2j * math.pi * np.asarray(f, dtype=float))

    def g(self, f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return self.icp / (2 * math.pi) * self.filt.impedance(s) * 2 * math.pi * self.kvco / (self.n * s) * np.exp(-s * self.td)

    def h(self, f):
        g = self.g(f)
        return g / (1 + g)

    def ref_to_out(self, f):
        """Reference, divider and PFD phase to the output, rad/rad: N H."""
        return self.n * self.h(f)

    def vco_to_out(self, f):
        """The ring's own phase noise to the output, rad/rad: 1 - H."""
        return 1 / (1 + self.g(f))

    def current_to_vctr(self, f):
        """A current noise into vctr (pump, V-to-I referred to vctr) to Vctr, V/A."""
        return self.z(f) / (1 + self.g(f))

    def current_to_out(self, f):
        """The same current to the output phase, rad/A: 2 pi N / Icp H."""
        return 2 * math.pi * self.n / self.icp * self.h(f)

    def r_noise_to_vctr(self, f):
        """A voltage noise in series with R to Vctr, V/V."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        r, c, cx = self.p.r, self.p.c, self.p.cx
        divider = (1 / (s * cx)) / (r + 1 / (s * c) + 1 / (s * cx))
        return divider / (1 + self.g(f))

    def vctr_to_out(self, f):
        """Vctr to the output phase, open loop, rad/V; times a transfer above, closed."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return 2 * math.pi * self.kvco / s

    def tail_to_out(self, f):
        """A frequency noise at the VCO (V-to-I, bias, iDAC line; df in Hz) to the output phase, rad/Hz."""
        f = np.asarray(f, dtype=float)
        return self.vco_to_out(f) / (1j * f)

    # ---- figures
    def fc(self):
        """Unity-gain frequency, Hz (|G| falls through 1 once: C/Cx > 1 keeps it so)."""
        m = lambda lf: math.log(abs(self.g(10 ** lf)))
        lo, hi = math.log10(F_LOW), math.log10(0.5 * F_REF)
        if m(lo) < 0:
            raise NoCrossover(f"|G| is below 1 from {F_LOW:g} Hz up")
        if m(hi) > 0:
            raise ValueError(f"|G| does not cross 1 below {0.5 * F_REF / 1e6} MHz")
        return 10 ** brentq(m, lo, hi, xtol=1e-10)

    def pm(self):
        """Phase margin at fc, degrees."""
        fc = self.fc()
        g0 = self.g(fc) * np.exp(2j * math.pi * fc * self.td)   # G without the delay: its phase lies in (-180, -90) deg
        return 180.0 + math.degrees(np.angle(g0)) - 360.0 * fc * self.td

    def f3db(self):
        """Closed-loop -3 dB bandwidth, Hz: the highest frequency below F_REF / 2 where
        |H| = 1/sqrt(2)."""
        f = np.logspace(math.log10(F_LOW), math.log10(0.5 * F_REF), 2000)
        mag = np.abs(self.h(f))
        above = np.nonzero(mag >= 1 / math.sqrt(2))[0]
        if len(above) == 0:
            raise NoCrossover(f"|H| is below -3 dB from {F_LOW:g} Hz up")
        if above[-1] == len(f) - 1:
            raise ValueError("|H| does not fall through -3 dB below F_REF / 2")
        k = above[-1]
        m = lambda lf: abs(self.h(10 ** lf)) - 1 / math.sqrt(2)
        return 10 ** brentq(m, math.log10(f[k]), math.log10(f[k + 1]), xtol=1e-10)

    def summary(self):
        return dict(n=self.n, band=self.band, vctr=self.vctr, temp=self.temp, kvco=self.kvco,
                    icp=self.icp, fc=self.fc(), pm=self.pm(), f3db=self.f3db())


def bands_holding(params, n, temp=None, f_scale=1.0):
    """The bands whose window [vl_fall, vh_rise] holds 25N MHz at temp: [(band, Vctr)]
    (specification, Figures, osc)."""
    osc = Osc(params, f_scale)
    temp = params.temp_nominal if temp is None else temp
    out = []
    for band in range(BANDS):
        v = osc.lock_voltage(band, F_REF * n, temp, params.vl_fall, params.vh_rise)
        if v is not None:
            out.append((band, v))
    return out


def sweep(params, temp=None, sample_delay=False, n_list=range(N_MIN, N_MAX + 1)):
    """fc, f3db and pm over every N and band whose window holds 25N MHz (specification,
    Figures, model); a point with |G| < 1 from F_LOW up counts at F_LOW, its upper bound."""
    points, uncovered, below = [], [], []
    for n in n_list:
        held = bands_holding(params, n, temp)
        if not held:
            uncovered.append(n)
        for band, v in held:
            loop = None
            try:
                loop = LinearLoop(params, n, band, v, temp, sample_delay)
                points.append(loop.summary())
            except NoCrossover as why:
                below.append(dict(n=n, band=band, vctr=v, temp=temp, kvco=loop.kvco if loop else float("nan"),
                                  icp=loop.icp if loop else float("nan"), fc=F_LOW, f3db=F_LOW, pm=float("nan"),
                                  why=str(why)))
    if not points and not below:
        raise ValueError("no band's window holds any 25N MHz")
    pick = lambda key, fn, pts: fn(pts, key=lambda p: p[key]) if pts else None
    every = points + below
    return dict(points=points, uncovered=uncovered, below=below,
                fc_min=pick("fc", min, every), fc_max=pick("fc", max, every),
                f3db_min=pick("f3db", min, every), f3db_max=pick("f3db", max, every),
                pm_min=pick("pm", min, points))
