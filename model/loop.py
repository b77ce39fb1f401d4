"""The edge-by-edge loop model (architecture, Model): between events everything has a
closed form (model/filt.py, model/osc.py), the pump's current re-read as Vctr moves (no
interval moves it more than DV_MAX), and Newton's method on the phase integral finds the
divider's count. The comparators are inertial: a change takes effect t_cmp after Vctr
crosses and only if it stays across, so they are deaf to the pump's short pulses.
"""

import math

import numpy as np
from numba import njit

from . import detector, divider
from .filt import coeffs
from .osc import Osc, f_of_v, phase_advance, phase_time
from .params import F_REF
from .pump import Pump, interp
from .state import (INF, T, V, VC, PHI, UP, DN, T_UP, T_DN, T_RESET, PHI_FB, T_FB, T_UPL, T_DNL,
                    UPL, DNL, LO, HI, T_LO, T_HI, T_RING, T_REF, T_DN_PEND, H, TAU_H, C_CP_EN, C_PARK, C_N,
                    C_I_EXTRA, C_SIZE, EV_FB, EV_UPL, EV_DNL, EV_LO, EV_HI, EV_REF, EV_RESET, new_state)

DV_MAX = 2e-3        # V: the most Vctr moves in one integration interval
EV_CAP = 4096        # events one window may report

# the parameter vector of the kernel
(P_R, P_C, P_CX, P_TRST, P_SKEW, P_TDEAD, P_TAU, P_TDIV, P_VLF, P_VLR, P_VHR, P_VHF, P_TCMP,
 P_VM, P_TPARK, P_ILEAK, P_QSW, P_DVMAX, P_SIZE) = range(19)


@njit(cache=False)
def _emit(ev, nev, kind, t, value):
    if nev >= ev.shape[0]:
        raise ValueError("the model's event buffer is full: the window is too long")
    ev[nev, 0] = kind
    ev[nev, 1] = t
    ev[nev, 2] = value
    return nev + 1


@njit(cache=False)
def _comparators(st, t, prm):
    """Inertial comparators: a pending change matures after t_cmp unless Vctr goes back."""
    v = st[V]
    want = st[LO]
    if st[LO] < 0.5 and v < prm[P_VLF]:
        want = 1.0
    elif st[LO] > 0.5 and v > prm[P_VLR]:
        want = 0.0
    if want != st[LO]:
        if st[T_LO] == INF:
            st[T_LO] = t + prm[P_TCMP]
    else:
        st[T_LO] = INF
    want = st[HI]
    if st[HI] < 0.5 and v > prm[P_VHR]:
        want = 1.0
    elif st[HI] > 0.5 and v < prm[P_VHF]:
        want = 0.0
    if want != st[HI]:
        if st[T_HI] == INF:
            st[T_HI] = t + prm[P_TCMP]
    else:
        st[T_HI] = INF


@njit(cache=False)
def _current(st, ctl, cpv, iup, idn, prm, v):
    i = prm[P_ILEAK] + ctl[C_I_EXTRA]
    if ctl[C_CP_EN] > 0.5:
        if st[UP] > 0.5:
            i += interp(cpv, iup, v)
        if st[DN] > 0.5:
            i -= interp(cpv, idn, v)
    return i


@njit(cache=False)
def _dead_zone(st, ctl, cpv, iup, idn, prm):
    """Both UP and DN are high now: if the lone pulse was shorter than t_dead, take
    back the charge it delivered (the dead zone passes no net pulse)."""
    w = st[T_DN] - st[T_UP]
    if prm[P_TDEAD] > 0.0 and abs(w) < prm[P_TDEAD] and ctl[C_CP_EN] > 0.5 and ctl[C_PARK] < 0.5:
        if w > 0.0:
            q = interp(cpv, iup, st[V]) * w
        else:
            q = -interp(cpv, idn, st[V]) * (-w)
        st[V] -= q / prm[P_CX]


@njit(cache=False)
def advance(st, t_end, ctl, vgrid, frow, cpv, iup, idn, prm, ev):
    """Run the model from st[T] to t_end under the controls ctl; events at or before
    t_end are processed. Returns the number of rows written to ev (kind, t, value)."""
    nev = 0
    park = ctl[C_PARK] > 0.5
    n = ctl[C_N]
    r, c, cx = prm[P_R], prm[P_C], prm[P_CX]
    t = st[T]
    while True:
        te = min(t_end, st[T_REF], st[T_FB], st[T_DN_PEND], st[T_RESET], st[T_UPL], st[T_DNL], st[T_LO], st[T_HI])
        if st[T_RING] > t and st[T_RING] < te:
            te = st[T_RING]
        # ---- integrate from t to te (or to the divider's count, if sooner)
        crossed = False
        while t < te:
            v0, vc0 = st[V], st[VC]
            if park:
                a, b, g, ac, gc, tau = prm[P_VM], 0.0, v0 - prm[P_VM], prm[P_VM], vc0 - prm[P_VM], prm[P_TPARK]
                rate = abs(v0 - prm[P_VM]) / tau
            else:
                i = _current(st, ctl, cpv, iup, idn, prm, v0)
                a, b, g, ac, gc, tau = coeffs(r, c, cx, v0, vc0, i)
                rate = abs(i) / cx + abs(v0 - vc0) / (r * cx)
            dt = te - t
            full = True
            if rate * dt > prm[P_DVMAX]:
                dt = prm[P_DVMAX] / rate
                full = False
            ring = t >= st[T_RING]
            adv = 0.0
            h, tau_h = st[H], st[TAU_H]
            if ring:
                f0, kv = f_of_v(vgrid, frow, v0)
                adv = max(phase_advance(f0, kv, v0, a, b, g, tau, h, tau_h, dt), 0.0)   # a stopped ring stays put
                if st[PHI] + adv >= st[PHI_FB]:
                    tc = phase_time(f0, kv, v0, a, b, g, tau, h, tau_h, st[PHI_FB] - st[PHI], dt)
                    if tc >= 0.0:
                        if tc < dt:
                            full = False
                        dt = tc
                        adv = st[PHI_FB] - st[PHI]
                        crossed = True
            e = math.exp(-dt / tau)
            st[V] = a + b * dt + g * e
            st[VC] = ac + b * dt + gc * e
            st[PHI] += adv
            if tau_h > 0.0:
                st[H] = h * math.exp(-dt / tau_h)
            t = te if full else t + dt
            st[T] = t
            _comparators(st, t, prm)
            if crossed:
                divider.count_done(st, t, n, prm[P_TDIV])
                if prm[P_SKEW] < 0.0:      # DN ahead of FB's edge at the detector
                    st[T_DN_PEND] = t + max(prm[P_TDIV] + prm[P_SKEW], 0.0)
                break
        if crossed:
            continue
        # ---- the events due at t
        if st[T_LO] <= t:
            st[LO] = 1.0 - st[LO]
            st[T_LO] = INF
            nev = _emit(ev, nev, EV_LO, t, st[LO])
            _comparators(st, t, prm)
        if st[T_HI] <= t:
            st[HI] = 1.0 - st[HI]
            st[T_HI] = INF
            nev = _emit(ev, nev, EV_HI, t, st[HI])
            _comparators(st, t, prm)
        if st[T_REF] <= t:
            st[T_REF] = INF
            nev = _emit(ev, nev, EV_REF, t, st[V])
            if detector.ref_edge(st, t, prm[P_TRST], prm[P_TAU]):
                _dead_zone(st, ctl, cpv, iup, idn, prm)
        if st[T_FB] <= t:
            st[T_FB] = INF
            nev = _emit(ev, nev, EV_FB, t, 0.0)
            detector.fb_edge(st, t, prm[P_SKEW], prm[P_TAU])
        if st[T_DN_PEND] <= t:
            if detector.dn_rise(st, t, prm[P_TRST]):
                _dead_zone(st, ctl, cpv, iup, idn, prm)
        if st[T_RESET] <= t:
            w = detector.reset(st)
            if ctl[C_CP_EN] > 0.5 and not park:
                st[V] += prm[P_QSW] / cx
            nev = _emit(ev, nev, EV_RESET, t, w)
        if st[T_UPL] <= t:
            st[T_UPL] = INF
            if st[UP] != st[UPL]:
                st[UPL] = st[UP]
                nev = _emit(ev, nev, EV_UPL, t, st[UPL])
        if st[T_DNL] <= t:
            st[T_DNL] = INF
            if st[DN] != st[DNL]:
                st[DNL] = st[DN]
                nev = _emit(ev, nev, EV_DNL, t, st[DNL])
        if t >= t_end:
            return nev


class EdgeLoop:
    """The loop model under controls its caller sets; run(t_end, t_ref) returns the window's
    events as rows (kind, t, value). A band change with the loop closed brings the ring's own
    hit (loop.hops: t, from, to, lost, settle); the search's, loop open, none: its SETTLE
    covers their settling (architecture, Budgets, Band hop)."""

    def __init__(self, params, n, band, v0, vc0=None, temp=None, f_scale=1.0, t0=0.0, dv_max=DV_MAX):
        self.p = params
        self.osc = Osc(params, f_scale)
        self.pump = Pump(params)
        self.st = new_state(v0, v0 if vc0 is None else vc0)
        self.st[T] = t0
        self.st[T_RING] = t0
        self.ctl = np.zeros(C_SIZE)
        self.n, self.band = n, band
        self._band_run = band    # the band of the last run
        self.hops = []
        self.n_cp = n            # the pump's N (n[4:0]); the divider's is self.n (16 + p)
        self.temp = params.temp_nominal if temp is None else temp
        self.cp_en, self.park, self.i_extra = True, False, 0.0
        self._row_key = None
        self.prm = np.zeros(P_SIZE)
        p = params
        self.prm[[P_R, P_C, P_CX, P_TRST, P_SKEW, P_TDEAD, P_TAU, P_TDIV, P_VLF, P_VLR, P_VHR, P_VHF,
                  P_TCMP, P_VM, P_TPARK, P_ILEAK, P_DVMAX]] = [
            p.r, p.c, p.cx, p.t_rst, p.skew, p.t_dead, p.tau_late, p.t_div, p.vl_fall, p.vl_rise,
            p.vh_rise, p.vh_fall, p.t_cmp, p.vm, p.t_park, p.i_leak, dv_max]
        self.ev = np.zeros((EV_CAP, 3))
        self.st[LO] = 1.0 if v0 < p.vl_fall else 0.0
        self.st[HI] = 1.0 if v0 > p.vh_rise else 0.0
        self.restart_divider()

    # ---- controls
    @property
    def f_scale(self):
        return self.osc.f_scale

    @f_scale.setter
    def f_scale(self, value):
        self.osc.f_scale = value
        self._row_key = None

    def restart_divider(self):
        divider.restart(self.st, self.n)

    def hold_divider(self):
        divider.hold(self.st)

    def divider_held(self):
        return self.st[PHI_FB] == INF

    def bias(self, on):
        """bias_en as the logic drives it: the ring runs t_bias after it rises, stops when it falls."""
        if on and self.st[T_RING] == INF:
            self.st[T_RING] = self.st[T] + self.p.t_bias
        elif not on:
            self.st[T_RING] = INF

    @property
    def vctr(self):
        return float(self.st[V])

    @property
    def t(self):
        return float(self.st[T])

    def _row(self):
        key = (self.band, self.temp, self.osc.f_scale)
        if key != self._row_key:
            self._frow = np.ascontiguousarray(self.osc.at_temp(self.temp)[self.band])
            self._row_key = key
        return self._frow

    def _pump_rows(self):
        """The pump's rows at its N and the model's temperature: measured at 16..31; another
        code (0 while the logic resets) scales N = 16's rows by n/16, as the binary mirror
        does. The detector's figures in prm follow the temperature with them."""
        n = int(self.n_cp)
        key = (n, self.temp if self.pump.by_temp is not None else None)
        if key != getattr(self, "_pump_key", None):
            m = n if 16 <= n <= 31 else 16
            up, dn, qsw, t_rst, skew, t_dead, tau_late, i_leak = self.pump.edge_figures(m, self.temp)
            if not 16 <= n <= 31:
                up, dn, qsw = up * n / 16.0, dn * n / 16.0, qsw * n / 16.0
            self.prm[[P_TRST, P_SKEW, P_TDEAD, P_TAU, P_ILEAK]] = [t_rst, skew, t_dead, tau_late, i_leak]
            self._pump = (np.ascontiguousarray(up), np.ascontiguousarray(dn), qsw)
            self._pump_key = key
        return self._pump

    def _hop(self, fr, to):
        """The ring's own hit at a band change with the loop closed (design review, N1);
        a deficit still running keeps its remaining phase, under the new tau_h."""
        f = float(np.interp(self.st[V], self.osc.v, self._row()))
        h, tau_h, lost, settle = self.osc.hop_deficit(fr, to, self.temp, f)
        if tau_h > 0.0:
            rest = self.st[H] * self.st[TAU_H]
            self.st[H] = h + rest / tau_h
            self.st[TAU_H] = tau_h
        self.hops.append((self.t, fr, to, lost, settle))

    def run(self, t_end, t_ref=None):
        if t_end < self.st[T]:
            raise ValueError(f"run to {t_end} s, before the model's time {self.st[T]} s")
        if self.band != self._band_run:
            if self.cp_en and not self.park and self.st[T] >= self.st[T_RING]:
                self._hop(self._band_run, self.band)
            self._band_run = self.band
        self.ctl[C_CP_EN] = 1.0 if self.cp_en else 0.0
        self.ctl[C_PARK] = 1.0 if self.park else 0.0
        self.ctl[C_N] = self.n
        self.ctl[C_I_EXTRA] = self.i_extra
        up, dn, qsw = self._pump_rows()
        self.prm[P_QSW] = qsw
        if t_ref is not None:
            if not self.st[T] < t_ref <= t_end:
                raise ValueError(f"REF edge {t_ref} s outside the window ({self.st[T]}, {t_end}] s")
            self.st[T_REF] = t_ref
        count = advance(self.st, t_end, self.ctl, self.osc.v, self._row(), self.pump.v, up, dn, self.prm, self.ev)
        return self.ev[:count].copy()


# ---------------------------------------------------------------- the standalone loop

def step_response(params, n, band, vctr, step_s=2e-9, t_step=None, t_after=None, temp=None, t_settle_max=None,
                  vc=None):
    """The loop closed at (band, vctr, vc) as the logic closes it, REF edges at k T_ref, step_s late
    from t_step on (default 4 us, then t_after 6 us): dict(t_ref, theta, vctr, t_step, k_step), s."""
    period = 1.0 / F_REF
    t_step = 4e-6 if t_step is None else t_step
    t_after = 6e-6 if t_after is None else t_after
    loop = EdgeLoop(params, n, band, vctr, vctr if vc is None else vc, temp, t0=-1e-12)
    count = int(math.ceil((t_step + t_after) / period))
    refs = np.arange(0, count + 1) * period
    refs = np.where(refs >= t_step, refs + step_s, refs)
    fbs, vs = [], []
    delta = 0.1e-9
    for t_ref in refs:
        events = loop.run(t_ref + delta, t_ref)
        fbs.extend(events[events[:, 0] == EV_FB, 1])
        vs.append(events[events[:, 0] == EV_REF, 2][0])
    m = min(len(fbs), len(refs))
    fbs = np.array(fbs[:m])
    theta = fbs - refs[:m]
    return dict(t_ref=refs[:m], theta=theta, vctr=np.array(vs[:m]), t_step=t_step,
                k_step=int(np.argmax(refs >= t_step)))


def step_figures(t_ref, theta, t_step, step_s=2e-9, band=100e-12, before=2e-6):
    """The step's figures (specification, Figures, loop), s: static, peak, overshoot (opposite to
    the step) and settle (last edge outside static +- band; None unless the last 10 are inside)."""
    t_ref, theta = np.asarray(t_ref), np.asarray(theta)
    pre = (t_ref >= t_step - before) & (t_ref < t_step)
    if pre.sum() < 10:
        raise ValueError("fewer than 10 edges before the step to take the static phase error from")
    static = float(np.mean(theta[pre]))
    post = t_ref >= t_step
    err = theta[post] - static
    tp = t_ref[post]
    k = int(np.argmax(np.abs(err)))
    sign = -1.0 if step_s > 0 else 1.0   # a late REF edge gives theta < 0 first
    opposite = err * -sign
    overshoot = float(max(opposite.max(), 0.0))
    outside = np.nonzero(np.abs(err) > band)[0]
    settled = len(err) >= 10 and (len(outside) == 0 or outside[-1] < len(err) - 10)
    settle = None
    if settled:
        settle = float(tp[outside[-1]] - t_step) if len(outside) else 0.0
    return dict(static=static, peak=float(err[k]), overshoot=overshoot, settle=settle)
