"""The loop model with the RTL in it: a cocotb plant that drives zarin_logic's ref, fb, lo,
hi, up_late and dn_late from the model's edges and reads its outputs after every REF edge.
Its calls, knobs and records: the logic's description, section The bench.

It works window by window: READ_DELAY after each REF rise it reads the logic, sets the
model's controls and runs the model to the next read. The logic's outputs move only on
REF's edges (EN low is seen at the next read), so a window's events do not depend on
what the logic does inside it. fb_override_hz drives the logic's FB alone: the model's
detector keeps the divider's. theta pairs from the REF edge after which the read shows
the loop closed, whose partner is the divider's first FB edge after its release.
"""

import math

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from .loop import EdgeLoop
from .params import F_REF
from .state import EV_FB, EV_UPL, EV_DNL, EV_LO, EV_HI, EV_REF, LO, HI

READ_DELAY = 100e-12      # s after REF's rising edge at which the logic's outputs are read
SLIP = 1.0 / F_REF        # |theta| at or above one reference period is a cycle slip
PS = 1e-12


def _int(signal):
    """A logic output as an integer; an unresolved value (X or Z) reads as 0."""
    try:
        return int(signal.value)
    except ValueError:
        return 0


class Plant:
    def __init__(self, dut, params, temp_c=None, ref_phase_s=0.0, v0=0.0):
        self.dut = dut
        self.p = params
        self.temp_c = params.temp_nominal if temp_c is None else temp_c
        self.ref_on = True
        self.fb_override_hz = None
        self.i_leak = 0.0
        self.f_scale = 1.0
        self.ref_phase_s = ref_phase_s
        self.v0 = v0
        self.rec = {k: [] for k in ("t", "theta", "vctr", "band", "lock", "lol", "cp_en", "park", "bias_en", "lo", "hi")}
        self.triggers = 0
        self.windows = 0
        self._steps = []
        self._task = None
        self.model = None

    # ---- calls
    def start(self):
        if self._task is not None:
            raise RuntimeError("the plant is already started")
        self._task = cocotb.start_soon(self._run())
        return self._task

    def stop(self):
        if self._task is not None:
            self._task.cancel()
            self._task = None

    async def until(self, t_s):
        now = get_sim_time("ps")
        target = int(round(t_s / PS))
        if target > now:
            await Timer(target - now, unit="ps")

    def phase_step(self, t_s, step_s):
        self._steps.append((float(t_s), float(step_s)))

    def slips(self, t_from=0.0):
        t = np.asarray(self.rec["t"])
        th = np.asarray(self.rec["theta"])
        sel = (t >= t_from) & np.isfinite(th)
        return int(np.count_nonzero(np.abs(th[sel]) >= SLIP))

    def lock_time(self):
        for t, lock in zip(self.rec["t"], self.rec["lock"]):
            if lock:
                return t
        return None

    def triggers_per_cycle(self):
        return self.triggers / max(self.windows, 1)

    # ---- the plant
    def _temp(self, t):
        return float(self.temp_c(t)) if callable(self.temp_c) else float(self.temp_c)

    def _ref_time(self, nominal):
        return nominal + sum(step for t_s, step in self._steps if nominal >= t_s)

    def _controls(self, t_now):
        d, m = self.dut, self.model
        out = dict(band=_int(d.band), p=_int(d.p), n=_int(d.n), mmd_rst=_int(d.mmd_rst), cp_en=_int(d.cp_en),
                   park=_int(d.park), bias_en=_int(d.bias_en), lock=_int(d.lock), lol=_int(d.lol))
        m.band = out["band"]
        m.n = 16 + out["p"]
        m.n_cp = out["n"]
        m.cp_en = bool(out["cp_en"])
        m.park = bool(out["park"])
        m.i_extra = self.i_leak
        m.temp = self._temp(t_now)
        if m.f_scale != self.f_scale:
            m.f_scale = self.f_scale
        m.bias(bool(out["bias_en"]))
        if out["mmd_rst"] and not self._mmd_rst:
            m.hold_divider()
        elif not out["mmd_rst"] and self._mmd_rst:
            m.restart_divider()
        self._mmd_rst = out["mmd_rst"]
        return out

    async def _run(self):
        d = self.dut
        period = 1.0 / F_REF
        t0 = get_sim_time("ps") * PS
        self.model = m = EdgeLoop(self.p, 16, 0, self.v0, self.v0, self.p.temp_nominal, self.f_scale, t0=t0)
        m.bias(False)
        m.hold_divider()
        self._mmd_rst = 1
        for name in ("ref", "fb", "lo", "hi", "up_late", "dn_late"):
            getattr(d, name).value = 0
        d.lo.value = int(m.st[LO])
        d.hi.value = int(m.st[HI])
        pending = {}              # ps -> [(signal, value)]
        pairing, ref_q, fb_q = False, [], []
        nominal = t0 + self.ref_phase_s % period + period * 0.5
        ov_next = None
        controls = self._controls(t0)
        now_ps = get_sim_time("ps")
        while True:
            t_ref = self._ref_time(nominal)
            read = t_ref + READ_DELAY
            ref_on = self.ref_on
            events = m.run(read, t_ref if ref_on else None)
            read_ps = int(round(read / PS))
            schedule = {read_ps: []}
            for t_ps, acts in list(pending.items()):
                if t_ps <= read_ps:
                    schedule.setdefault(t_ps, []).extend(acts)
                    del pending[t_ps]

            def put(t_s, sig, val):
                t_ps = max(int(round(t_s / PS)), now_ps + 1)
                target = schedule if t_ps <= read_ps else pending
                target.setdefault(t_ps, []).append((sig, val))

            if ref_on:
                put(t_ref, d.ref, 1)
                put(t_ref + 0.5 * period, d.ref, 0)
            fbs = []
            if self.fb_override_hz:
                half = 0.5 / self.fb_override_hz
                if ov_next is None:
                    ov_next = (now_ps * PS) + half
                while ov_next <= read:
                    put(ov_next, d.fb, 1)
                    put(ov_next + half, d.fb, 0)
                    ov_next += 2 * half
            else:
                ov_next = None
            for kind, t, value in events:
                kind = int(kind)
                if kind == EV_FB:
                    fbs.append(t)
                    if self.fb_override_hz:
                        continue
                    put(t, d.fb, 1)
                    f_now = max(float(np.interp(m.vctr, m.osc.v, m._row())), 1e6)
                    fb_period = m.n / f_now
                    # FB's fall on a trigger already due 1/4 to 3/4 of its period after the rise: fewer triggers
                    lo_ps = int(round((t + 0.25 * fb_period) / PS))
                    hi_ps = int(round((t + 0.75 * fb_period) / PS))
                    known = sorted(k for k in list(schedule) + list(pending) if lo_ps <= k <= hi_ps)
                    fall = known[0] * PS if known else t + 0.5 * fb_period
                    put(fall, d.fb, 0)
                elif kind == EV_UPL:
                    put(t, d.up_late, int(value))
                elif kind == EV_DNL:
                    put(t, d.dn_late, int(value))
                elif kind == EV_LO:
                    put(t, d.lo, int(value))
                elif kind == EV_HI:
                    put(t, d.hi, int(value))
            # drive the window's edges
            for t_ps in sorted(schedule):
                if t_ps > now_ps:
                    await Timer(t_ps - now_ps, unit="ps")
                    self.triggers += 1
                    now_ps = t_ps
                for sig, val in schedule[t_ps]:
                    sig.value = val
            self.windows += 1
            # read the logic after the REF edge; record; pair
            controls = self._controls(read)
            if pairing:
                fb_q.extend(fbs)
            closed = bool(controls["cp_en"]) and not controls["park"]
            if closed and not pairing:
                pairing, ref_q, fb_q = True, [], []     # this REF edge closed the loop: pair from it
            elif not closed and pairing:
                pairing, ref_q, fb_q = False, [], []
            if ref_on:
                k = len(self.rec["t"])
                vref = [v for kind, t, v in events if int(kind) == EV_REF]
                self.rec["t"].append(t_ref)
                self.rec["theta"].append(math.nan)
                self.rec["vctr"].append(float(vref[0]) if vref else m.vctr)
                for key in ("band", "lock", "lol", "cp_en", "park", "bias_en"):
                    self.rec[key].append(controls[key])
                self.rec["lo"].append(_int(d.lo))        # the comparators' pins as driven at the read
                self.rec["hi"].append(_int(d.hi))
                if pairing:
                    ref_q.append(k)
            while ref_q and fb_q:
                k = ref_q.pop(0)
                self.rec["theta"][k] = fb_q.pop(0) - self.rec["t"][k]
            nominal += period
