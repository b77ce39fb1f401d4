"""The logic bench's cocotb cases: the RTL against the loop model (model.cosim.Plant) on the
architecture's plan values (model.params.plan_params(), "plan" below), and in ref_gap_* on
each corner's measured figures (corner_figures.py); no bench's results are read. Run by
bench/logic.py with Icarus; the cases: the logic's description, section The bench.
"""

import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.simtime import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.cosim import Plant               # noqa: E402  (the loop model)
from model.params import LoopParams, plan_params, N_MIN, N_MAX   # noqa: E402
from corner_figures import FIGURES, RUN     # noqa: E402  (each corner's measured figures, review N2)
import reset_case                           # noqa: E402  (the reset case, review M9)

PLAN = plan_params()                        # plan values of the architecture, not measured
F_REF = 25e6
T_REF = 1 / F_REF
IU = 3e-6                                   # plan: pump unit current, A
# the logic's parameters, REF cycles
W, M_COARSE, M_FINE, BLANK, GOOD = 40, 32, 64, 128, 64
GOOD_RANGE = 4096                           # clean cycles for LOCK while RANGE_ERR stands
S_START, S_PARK, S_SETTLE, S_GATE, S_WAIT, S_PRECLOSE, S_TRACK = range(7)
STATE_NAMES = ["START", "PARK", "SETTLE", "GATE", "WAIT", "PRECLOSE", "TRACK"]
# EN to the closing; the closing to LOCK (acquisition and 64 clean cycles)
SEARCH_S = 20e-6                            # about 15.5 us (W + 3 x 40 + 3 x 72 and the handshakes), and a margin
LOCK_AFTER_CLOSE_S = 8e-6


def corner_params(name):
    """The corner's LoopParams from corner_figures.py (one temperature, the corner's own)."""
    c = FIGURES[name]
    ns = np.arange(N_MIN, N_MAX + 1)

    def in_n(rows):
        a, b = np.array(rows[16]), np.array(rows[31])
        return np.array([a + (b - a) * (n - 16) / 15 for n in ns]) * 1e-6

    q = c["q_lock_fc"]
    return LoopParams(
        source=f"measured: corner {name}, {RUN}", vdd=c["vdd"], temps=np.array([c["temp"]]),
        v_grid=np.array(c["v"]), f_table=np.array(c["f_mhz"])[None, :, :] * 1e6, temp_nominal=c["temp"],
        cp_v=np.array(c["cp_v"]), i_up=in_n(c["i_up_ua"]), i_dn=in_n(c["i_dn_ua"]),
        q_lock=np.interp(ns, [16, 31], [q[16], q[31]]) * 1e-15, i_leak=c["i_leak_pa"] * 1e-12,
        t_rst=c["t_rst_ps"] * 1e-12, skew=c["skew_ps"] * 1e-12, t_dead=c["t_dead_ps"] * 1e-12,
        tau_late=c["tau_late_ns"] * 1e-9, t_div=c["t_div_ps"] * 1e-12,
        r=c["r_kohm"] * 1e3, c=c["c_pf"] * 1e-12, cx=c["cx_pf"] * 1e-12,
        vl_fall=c["vl_fall"], vl_rise=c["vl_rise"], vh_rise=c["vh_rise"], vh_fall=c["vh_fall"],
        t_cmp=c["t_cmp_ns"] * 1e-9, vm=c["vm"], t_park=c["t_park_us"] * 1e-6, t_bias=c["t_bias_us"] * 1e-6,
        notes={"all": f"corner {name}: {RUN} (tests/logic/corner_figures.py)"})


# ---------------------------------------------------------------- plan arithmetic

def plan_f(band, v, temp_c=27.0, f_scale=1.0):
    """Plan: output frequency of a band at Vctr v and a temperature, Hz."""
    rows = [np.interp(v, PLAN.v_grid, PLAN.f_table[i, band]) for i in range(len(PLAN.temps))]
    return f_scale * float(np.interp(temp_c, PLAN.temps, rows))


def plan_lock_v(band, target, temp_c=27.0):
    """Plan: Vctr at which a band runs at the target (None outside the grid)."""
    f = np.array([plan_f(band, v, temp_c) for v in PLAN.v_grid])
    if not f[0] <= target <= f[-1]:
        return None
    return float(np.interp(target, f, PLAN.v_grid))


def plan_pair(n, temp_c=27.0, f_scale=1.0):
    """Plan: (nearest band, bands the search may end at): the pair that straddles the target at VM,
    or only its nearer where the two differ by more than one count over M_FINE on each."""
    target = n * F_REF
    f = np.array([plan_f(b, PLAN.vm, temp_c, f_scale) for b in range(32)])
    nearest = int(np.argmin(np.abs(f - target)))
    slower = [b for b in range(32) if f[b] <= target]
    lo = max(slower) if slower else 0
    pair = [lo] if lo == 31 or not slower else [lo, lo + 1]
    if len(pair) == 2:
        d = np.abs(f[pair] - target)
        if abs(d[0] - d[1]) >= 2 * target / M_FINE:
            pair = [pair[int(np.argmin(d))]]      # far enough apart: the nearest only
    return nearest, pair


# ---------------------------------------------------------------- helpers

def now():
    return get_sim_time("ns") * 1e-9


def val(sig):
    """An output's value; X or Z is an error (the logic drives every output)."""
    return int(sig.value)


async def idle(dut):
    """Bus and controls at rest."""
    dut.we.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0


async def write(dut, addr, data):
    """A register write on the REF-synchronous bus: set up on REF's falling edge."""
    await FallingEdge(dut.ref)
    dut.we.value, dut.addr.value, dut.wdata.value = 1, addr, data
    await FallingEdge(dut.ref)
    dut.we.value = 0


async def read(dut, addr):
    """A register read: rdata is combinational, no REF edge needed."""
    dut.addr.value = addr
    await Timer(1, unit="ns")
    return val(dut.rdata)


async def status(dut):
    s = await read(dut, 1)
    return {"lock": s & 1, "lol": s >> 1 & 1, "nerr": s >> 2 & 1, "range_err": s >> 3 & 1}


async def wait_for(cond, timeout_s, step_ns=10):
    """Poll cond() every step_ns until it holds or timeout_s passes; True if it held."""
    end = now() + timeout_s
    while now() < end:
        if cond():
            return True
        await Timer(step_ns, unit="ns")
    return cond()


async def wait_ref_cycles(dut, k):
    for _ in range(k):
        await RisingEdge(dut.ref)


async def new_plant(dut, params=PLAN, **knobs):
    """A fresh plant (plan values unless params is given); RST_N pulsed, EN low, N = 16."""
    await idle(dut)
    dut.rst_n.value = 0
    dut.en.value = 0
    for sig in (dut.fb, dut.lo, dut.hi, dut.up_late, dut.dn_late):
        sig.value = 0
    temp_c = knobs.pop("temp_c", None)
    plant = Plant(dut, params, temp_c=temp_c)
    for k, v in knobs.items():
        setattr(plant, k, v)
    plant.start()
    await Timer(200, unit="ns")
    dut.rst_n.value = 1
    await wait_ref_cycles(dut, 3)
    return plant


class Watch:
    """Samples the logic after every REF rising edge: closing edges, band moves,
    LOCK's falls, the states the sequencer went through."""

    def __init__(self, dut):
        self.dut = dut
        self.rows = []          # (t, state, band, lock, lol, cp_en, park, mmd_rst, clean)
        self.task = cocotb.start_soon(self._run())

    async def _run(self):
        d = self.dut
        while True:
            await RisingEdge(d.ref)
            await Timer(1, unit="ns")
            self.rows.append((now(), val(d.u_seq.state), val(d.band), val(d.lock), val(d.lol),
                              val(d.cp_en), val(d.park), val(d.mmd_rst),
                              int(not val(d.up_s) and not val(d.dn_s))))

    def stop(self):
        self.task.cancel()

    def closings(self):
        """Times of the REF edges at which cp_en rose."""
        return [r[0] for a, r in zip(self.rows, self.rows[1:]) if not a[5] and r[5]]

    def band_moves(self, t0, t1):
        rows = [r for r in self.rows if t0 <= r[0] <= t1]
        return [(b[0], a[2], b[2]) for a, b in zip(rows, rows[1:]) if a[2] != b[2]]

    def lock_falls(self, t0):
        rows = [r for r in self.rows if r[0] >= t0]
        return [b[0] for a, b in zip(rows, rows[1:]) if a[3] and not b[3]]

    def clean_run_at_lock(self, t0):
        """Consecutive clean cycles of the closed loop, as the lock detector reads them, before
        LOCK's first rise after t0; None if LOCK did not rise."""
        rows = [r for r in self.rows if r[0] >= t0]
        for k, (a, b) in enumerate(zip(rows, rows[1:])):
            if not a[3] and b[3]:
                run = 0
                for r in reversed(rows[:k + 1]):
                    if not (r[5] and r[8]):
                        break
                    run += 1
                return run
        return None

    def first(self, t0, pred):
        for r in self.rows:
            if r[0] >= t0 and pred(r):
                return r[0]
        return None


class Edges:
    """Times of REF's and FB's rising edges as the logic sees them."""

    def __init__(self, dut):
        self.ref, self.fb = [], []
        self.tasks = [cocotb.start_soon(self._mon(dut.ref, self.ref)), cocotb.start_soon(self._mon(dut.fb, self.fb))]

    @staticmethod
    async def _mon(sig, times):
        while True:
            await RisingEdge(sig)
            times.append(now())

    def stop(self):
        for t in self.tasks:
            t.cancel()

    def theta(self, t0, t1):
        """theta_k = t_fb,k - t_ref,k for REF's edges in [t0, t1], paired from the FB edge nearest
        REF's first (t0 where |theta| is small); None with no FB edge."""
        ref = np.array([t for t in self.ref if t0 <= t <= t1])
        fb = np.array(self.fb)
        if ref.size == 0 or fb.size == 0:
            return None
        j0 = int(np.argmin(np.abs(fb - ref[0])))
        k = min(ref.size, fb.size - j0)
        th = fb[j0:j0 + k] - ref[:k]
        if k < ref.size:                    # FB stopped: the unpaired REF edges count as slips
            th = np.concatenate([th, np.full(ref.size - k, np.inf)])
        return th

    def slips(self, t0, t1):
        th = self.theta(t0, t1)
        return None if th is None else int(np.count_nonzero(np.abs(th) >= T_REF))

    def ref_edges_between(self, t0, t1):
        return sum(1 for t in self.ref if t0 < t <= t1)


class Counts:
    """The search's counts as the sequencer reads them: (band, count, M) at each step's end."""

    def __init__(self, dut):
        self.dut = dut
        self.rows = []
        self.task = cocotb.start_soon(self._run())

    async def _run(self):
        d, last = self.dut, None
        while True:
            await FallingEdge(d.ref)
            st = val(d.u_seq.state)
            if last is not None and last[0] == S_WAIT and st != S_WAIT:
                self.rows.append(last[1:])
            last = (st, val(d.band), val(d.u_seq.meas), val(d.u_seq.m))

    def stop(self):
        self.task.cancel()


def check(cond, what, errors):
    """Collect a failed check (a case reports all of them, then fails)."""
    if not cond:
        errors.append(what)


def verdict(dut, errors):
    for e in errors:
        dut._log.error("check failed: %s", e)
    assert not errors, f"{len(errors)} check(s) failed: " + "; ".join(errors)


async def cold_start(dut, n, errors, tag=""):
    """EN rises at N = n (EN low before): the search, the closing, LOCK. Returns
    (t_close, t_lock, band) or None where a step did not come."""
    dut.en.value = 0
    await wait_ref_cycles(dut, 3)
    await write(dut, 0, n)
    t_en = now()
    dut.en.value = 1
    if not await wait_for(lambda: val(dut.cp_en) == 1, SEARCH_S, step_ns=40):
        check(False, f"{tag}N = {n}: the loop did not close within {SEARCH_S * 1e6:.1f} us of EN", errors)
        return None
    t_close = now()
    band = val(dut.band)
    if not await wait_for(lambda: val(dut.lock) == 1, LOCK_AFTER_CLOSE_S, step_ns=40):
        check(False, f"{tag}N = {n}: LOCK did not rise within {LOCK_AFTER_CLOSE_S * 1e6:.0f} us of closing "
              f"(band {band})", errors)
        return t_close, None, band
    t_lock = now()
    dut._log.info("%sN = %d: closed at band %d %.2f us after EN, LOCK %.2f us after EN", tag, n, band,
                  (t_close - t_en) * 1e6, (t_lock - t_en) * 1e6)
    return t_close, t_lock, band


async def quick_start(dut, n, band):
    """EN rises at N = n with the start band register set (bit 7): no search."""
    dut.en.value = 0
    await wait_ref_cycles(dut, 3)
    await write(dut, 0, n)
    await write(dut, 3, 0x80 | band)
    dut.en.value = 1


def nearest_band(n, temp_c=27.0, f_scale=1.0):
    return plan_pair(n, temp_c, f_scale)[0]


# ---------------------------------------------------------------- cases

@cocotb.test(timeout_time=400, timeout_unit="us")
async def cold_start_every_n(dut):
    """Cold start at every N = 16..31: LOCK, the plan's band, no move before LOCK (R3), no slip."""
    errors = []
    plant = await new_plant(dut)
    watch = Watch(dut)
    edges = Edges(dut)
    for n in range(16, 32):
        counts = Counts(dut)
        got = await cold_start(dut, n, errors)
        counts.stop()
        if got is None or got[1] is None:
            continue
        t_close, t_lock, band = got
        run = watch.clean_run_at_lock(t_close - 2 * T_REF)
        check(run == GOOD, f"N = {n}: LOCK rose after {run} consecutive clean cycles, want {GOOD}", errors)
        nearest, allowed = plan_pair(n)
        check(band in allowed, f"N = {n}: band {band}, plan's nearest {nearest}, allowed {allowed}", errors)
        # each count: the FB edges over M REF cycles at the trial band, parked at VM, within one
        for b, c, m in counts.rows:
            x = m * plan_f(b, PLAN.vm) / n / F_REF
            check(abs(c - x) < 1.0 + 1e-9, f"N = {n}: band {b} counted {c} over {m}, plan {x:.2f}", errors)
        # the choice between the last two counts (the straddling pair): the nearer to M
        if len(counts.rows) == 6:
            (b1, c1, _), (b2, c2, _) = counts.rows[4:]
            (blo, clo), (bhi, chi) = sorted([(b1, c1), (b2, c2)])
            want = blo if abs(clo - M_FINE) <= abs(chi - M_FINE) else bhi
            check(band == want, f"N = {n}: counts {clo} at band {blo}, {chi} at {bhi}: closed at {band}", errors)
        else:
            check(band == 31 and len(counts.rows) == 5, f"N = {n}: {len(counts.rows)} counts", errors)
        dut._log.info("N = %d: counts (band, count, M) %s; band %d, plan's nearest %d", n, counts.rows, band,
                      nearest)
        check(not watch.band_moves(t_close, t_lock), f"N = {n}: band moved before LOCK: "
              f"{watch.band_moves(t_close, t_lock)}", errors)
        await Timer(1000, unit="ns")
        check(not watch.lock_falls(t_lock), f"N = {n}: LOCK fell", errors)
        th = edges.theta(t_lock, now())
        check(th is not None and th.size >= 24 and np.all(np.abs(th) < T_REF),
              f"N = {n}: FB's edges do not pair with REF's while LOCK (slips "
              f"{edges.slips(t_lock, now())})", errors)
        check(plant.slips(t_lock) == 0, f"N = {n}: the plant counts {plant.slips(t_lock)} slips with LOCK high",
              errors)
        if th is not None:
            dut._log.info("N = %d: with LOCK, %d REF edges, |theta| <= %.2f ns", n, th.size,
                          float(np.max(np.abs(th))) * 1e9)
    check(val(dut.lol) == 0, "LOL set by cold starts", errors)
    edges.stop()
    watch.stop()
    plant.stop()
    verdict(dut, errors)


@cocotb.test(timeout_time=120, timeout_unit="us")
async def n_write_while_locked(dut):
    """N written while locked, 31 -> 16 -> 31: the loop restarts and relocks, no LOL."""
    errors = []
    plant = await new_plant(dut)
    watch = Watch(dut)
    got = await cold_start(dut, 31, errors)
    if got and got[1]:
        for n in (16, 31):
            t_w = now()
            await write(dut, 0, n)
            ok = await wait_for(lambda: val(dut.park) == 1 and val(dut.cp_en) == 0, 200e-9)
            check(ok, f"write of N = {n}: the loop did not open", errors)
            check(val(dut.lol) == 0, f"write of N = {n}: LOL set", errors)
            if not await wait_for(lambda: val(dut.cp_en) == 1, SEARCH_S, step_ns=40):
                check(False, f"N = {n}: no closing after the write", errors)
                break
            t_close = now()
            if not await wait_for(lambda: val(dut.lock) == 1, LOCK_AFTER_CLOSE_S, step_ns=40):
                check(False, f"N = {n}: no LOCK after the write", errors)
                break
            band = val(dut.band)
            check(band in plan_pair(n)[1], f"N = {n}: band {band}, allowed {plan_pair(n)[1]}", errors)
            check(val(dut.p) == n - 16 and val(dut.n) == n, f"N = {n}: p, n = {val(dut.p)}, {val(dut.n)}", errors)
            dut._log.info("N -> %d: closed %.2f us, LOCK %.2f us after the write, band %d",
                          n, (t_close - t_w) * 1e6, (now() - t_w) * 1e6, band)
            check(val(dut.lol) == 0 and (await status(dut))["lol"] == 0, f"N = {n}: LOL set", errors)
    watch.stop()
    plant.stop()
    verdict(dut, errors)


@cocotb.test(timeout_time=250, timeout_unit="us")
async def en_rst_every_state(dut):
    """EN, then RST_N, dropped in every state of the sequencer, checked with no REF edge; then
    raised: LOCK returns (second review, case 1)."""
    errors = []
    plant = await new_plant(dut)
    edges = Edges(dut)
    n = 31
    band = nearest_band(n)
    targets = [(S_START, 0), (S_PARK, 0), (S_SETTLE, 0), (S_GATE, 0), (S_WAIT, 0),
               (S_PRECLOSE, 0), (S_TRACK, 0), (S_TRACK, 1)]
    for sig in ("en", "rst_n"):
        for state, locked in targets:
            name = f"{sig} low in {STATE_NAMES[state]}{' with LOCK' if locked else ''}"
            # start: with the search for the search's states, else with the start band
            if state in (S_SETTLE, S_GATE, S_WAIT):
                dut.en.value = 0
                await wait_ref_cycles(dut, 3)
                await write(dut, 0, n)
                await write(dut, 3, 0)
                dut.en.value = 1
            else:
                await quick_start(dut, n, band)
            reached = False
            end = now() + 20e-6
            while now() < end:
                await RisingEdge(dut.ref)
                await Timer(2, unit="ns")
                if val(dut.u_seq.state) == state and val(dut.lock) == locked:
                    reached = True
                    break
            if not reached:
                check(False, f"{name}: state not reached", errors)
                continue
            t_drop = now()
            getattr(dut, sig).value = 0
            await Timer(1, unit="ns")
            outs = {k: val(getattr(dut, k)) for k in ("bias_en", "cp_en", "lock", "park", "parkb", "mmd_rst")}
            want = {"bias_en": 0, "cp_en": 0, "lock": 0, "park": 1, "parkb": 0, "mmd_rst": 1}
            check(outs == want, f"{name}: outputs {outs}, want {want}", errors)
            n_read = await read(dut, 0)
            check(n_read == (n if sig == "en" else 16), f"{name}: N reads {n_read}", errors)
            check(edges.ref_edges_between(t_drop, now()) == 0, f"{name}: a REF edge came in the check", errors)
            await wait_ref_cycles(dut, 4)
            check(val(dut.bias_en) == 0 and val(dut.cp_en) == 0, f"{name}: outputs rose while held", errors)
            getattr(dut, sig).value = 1
            await wait_ref_cycles(dut, 3)
            if sig == "rst_n":
                # registers reset: N back to 16
                check(await read(dut, 0) == 16, f"{name}: N not reset", errors)
            t0 = now()
            await quick_start(dut, n, band)
            ok = await wait_for(lambda: val(dut.lock) == 1, 8e-6, step_ns=40)
            check(ok, f"{name}: LOCK did not return", errors)
            check(val(dut.band) == band, f"{name}: band {val(dut.band)} after the restart, want {band}", errors)
            check(val(dut.lol) == 0, f"{name}: LOL set ({sig} sets no LOL)", errors)
            dut._log.info("%s: checked; LOCK back %.2f us after the restart", name, (now() - t0) * 1e6)
    edges.stop()
    plant.stop()
    verdict(dut, errors)


async def drift(dut, t_from, t_to, direction):
    """Lock at t_from at the band nearest the window's edge the ramp drives Vctr to, then ramp to
    t_to: hops one step at a time in the ramp's direction, LOCK held, no slip."""
    errors = []
    n = 31
    target = n * F_REF
    ramp_s = 45e-6
    if direction > 0:   # cooling: Vctr rises towards VH
        cands = [(plan_lock_v(b, target, t_from), b) for b in range(32)]
        band = max((v, b) for v, b in cands if v is not None and v < PLAN.vh_rise - 0.04)[1]
    else:               # heating: Vctr falls towards VL
        cands = [(plan_lock_v(b, target, t_from), b) for b in range(32)]
        band = min((v, b) for v, b in cands if v is not None and v > PLAN.vl_fall + 0.04)[1]
    state = {"t0": None}

    def temp(t):
        if state["t0"] is None or t < state["t0"]:
            return t_from
        return t_from + (t_to - t_from) * min(1.0, (t - state["t0"]) / ramp_s)

    plant = await new_plant(dut, temp_c=temp)
    watch = Watch(dut)
    edges = Edges(dut)
    await quick_start(dut, n, band)
    if not await wait_for(lambda: val(dut.lock) == 1, 10e-6, step_ns=40):
        check(False, f"no LOCK at band {band}, {t_from} C", errors)
    else:
        t_lock = now()
        state["t0"] = now()
        dut._log.info("band %d locked at %.0f C (plan lock voltage %.3f V); ramp to %.0f C over %.0f us",
                      band, t_from, plan_lock_v(band, target, t_from), t_to, ramp_s * 1e6)
        await Timer(round((ramp_s + 6e-6) * 1e9), unit="ns")
        moves = watch.band_moves(t_lock, now())
        dut._log.info("band moves (t us, from, to): %s",
                      [(round(t * 1e6, 2), a, b) for t, a, b in moves])
        check(len(moves) >= 1, "no band hop in the ramp", errors)
        check(all(b - a == direction for _, a, b in moves), f"a move not one step {direction:+d}: {moves}", errors)
        gaps = np.diff([t for t, _, _ in moves])
        check(np.all(gaps >= BLANK * T_REF - 1e-9), f"hops closer than the blanking: {gaps}", errors)
        check(not watch.lock_falls(t_lock), f"LOCK fell at {watch.lock_falls(t_lock)}", errors)
        th = edges.theta(t_lock, now())
        check(th is not None and np.all(np.abs(th) < T_REF), f"{edges.slips(t_lock, now())} slips", errors)
        check(plant.slips(t_lock) == 0, f"the plant counts {plant.slips(t_lock)} slips", errors)
        check(val(dut.lol) == 0, "LOL set", errors)
        if th is not None:
            dut._log.info("peak |theta| through the ramp: %.2f ns", float(np.max(np.abs(th))) * 1e9)
    edges.stop()
    watch.stop()
    plant.stop()
    verdict(dut, errors)


@cocotb.test(timeout_time=120, timeout_unit="us")
async def drift_hops_up(dut):
    """Temperature 85 -> -40 C (the ring slows, Vctr rises past VH): hops up."""
    await drift(dut, 85.0, -40.0, +1)


@cocotb.test(timeout_time=120, timeout_unit="us")
async def drift_hops_down(dut):
    """Temperature -40 -> 85 C (the ring speeds up, Vctr falls past VL): hops down."""
    await drift(dut, -40.0, 85.0, -1)


def plan_holds(n, f_scale=1.0, temp_c=27.0):
    """Plan: the bands whose lock voltage for 25N MHz lies in [vl_fall, vh_rise], f scaled."""
    target = n * F_REF / f_scale
    held = []
    for b in range(32):
        v = plan_lock_v(b, target, temp_c)
        if v is not None and PLAN.vl_fall <= v <= PLAN.vh_rise:
            held.append(b)
    return held


class Trips:
    """Rising edges of the watchdog's trip (dut.wd_trip), with their times."""

    def __init__(self, dut):
        self.times = []
        self.task = cocotb.start_soon(self._run(dut))

    async def _run(self, dut):
        while True:
            await RisingEdge(dut.wd_trip)
            self.times.append(now())

    def stop(self):
        self.task.cancel()


def park_entries(watch, t0):
    """Starts after t0 as the sequencer runs them: its entries into PARK."""
    rows = [r for r in watch.rows if r[0] >= t0]
    return sum(1 for a, b in zip(rows, rows[1:]) if a[1] != S_PARK and b[1] == S_PARK)


@cocotb.test(timeout_time=300, timeout_unit="us")
async def no_band_reaches(dut):
    """Every frequency halved and doubled at N = 16 and 31 (review R8, M13): RANGE_ERR where no band
    holds the target, LOCK where one does; no trip, one start, no LOL."""
    errors = []
    cases = ((31, 0.5, 31), (16, 2.0, 0), (16, 0.5, None), (31, 2.0, None))
    for n, scale, end_band in cases:
        tag = f"N = {n}, f_scale {scale}"
        held = plan_holds(n, scale)
        check((end_band is None) == bool(held), f"{tag}: the plan's bands {held} hold the target, against the "
              f"case's expectation ({'a band' if end_band is None else 'no band'})", errors)
        plant = await new_plant(dut, f_scale=scale)
        watch = Watch(dut)
        edges = Edges(dut)
        trips = Trips(dut)
        await write(dut, 0, n)
        t_en = now()
        dut.en.value = 1
        if not await wait_for(lambda: val(dut.cp_en) == 1, SEARCH_S, step_ns=40):
            check(False, f"{tag}: no closing within {SEARCH_S * 1e6:.0f} us", errors)
        else:
            t_close = now()
            band = val(dut.band)
            if end_band is not None:
                check(band == end_band, f"{tag}: closed at band {band}, want {end_band}", errors)
                await Timer(round((BLANK * T_REF + 3e-6) * 1e9), unit="ns")
                st = await status(dut)
                check(st["range_err"] == 1, f"{tag}: RANGE_ERR not set", errors)
                check(watch.first(t_close, lambda r: r[3] == 1) is None, f"{tag}: LOCK rose", errors)
                check(not watch.band_moves(t_close, now()), f"{tag}: the band moved past {end_band}: "
                      f"{watch.band_moves(t_close, now())}", errors)
            else:
                check(band in plan_pair(n, f_scale=scale)[1], f"{tag}: closed at band {band}, the plan allows "
                      f"{plan_pair(n, f_scale=scale)[1]}", errors)
                locked = await wait_for(lambda: val(dut.lock) == 1, LOCK_AFTER_CLOSE_S, step_ns=40)
                check(locked, f"{tag}: no LOCK within {LOCK_AFTER_CLOSE_S * 1e6:.0f} us of closing", errors)
                await Timer(max(1, round((BLANK * T_REF + 3e-6 - (now() - t_close)) * 1e9)), unit="ns")
                st = await status(dut)
                check(st["range_err"] == 0 and st["lock"] == 1, f"{tag}: status {st} after the blanking", errors)
            check(not trips.times, f"{tag}: the watchdog tripped at "
                  f"{[round((t - t_en) * 1e6, 2) for t in trips.times]} us after EN with REF running", errors)
            check(park_entries(watch, t_en) == 1, f"{tag}: {park_entries(watch, t_en)} starts after EN, want 1",
                  errors)
            check(all(r[4] == 0 for r in watch.rows if r[0] >= t_en) and st["lol"] == 0, f"{tag}: LOL set", errors)
            fb = np.array([t for t in edges.fb if t >= t_en])
            f_fb = 1 / float(np.min(np.diff(fb))) if fb.size > 1 else float("nan")
            dut._log.info("%s: plan bands holding the target %s; closed at band %d, status %s, watchdog trips %d, "
                          "fastest FB %.1f MHz", tag, held, band, st, len(trips.times), f_fb / 1e6)
        trips.stop()
        edges.stop()
        watch.stop()
        plant.stop()
    verdict(dut, errors)


def lock_v(params, band, target, f_scale=1.0):
    """Vctr at which a band runs at the target at the params' own temperature (None outside the grid)."""
    k = int(np.argmin(np.abs(params.temps - params.temp_nominal)))
    f = f_scale * params.f_table[k, band]
    if not f[0] <= target <= f[-1]:
        return None
    return float(np.interp(target, f, params.v_grid))


def clean_runs(watch, t0):
    """(first edge's time, length) of each run of consecutive clean cycles of the closed loop after
    t0, as the lock detector reads them."""
    runs, run, t_run = [], 0, None
    for r in watch.rows:
        if r[0] < t0:
            continue
        if r[5] and r[8]:
            if not run:
                t_run = r[0]
            run += 1
        elif run:
            runs.append((t_run, run))
            run = 0
    return runs + ([(t_run, run)] if run else [])


@cocotb.test(timeout_time=400, timeout_unit="us")
async def range_err_locked_band0(dut):
    """Band 0 at tt with every frequency doubled, N = 16: the loop locks inside the low
    comparator's hysteresis, lo held; RANGE_ERR rises and LOCK stays. A 5 ns standing error then
    clears LOCK on the first bad cycle with LOL, and LOCK returns after GOOD_RANGE clean cycles."""
    errors = []
    n, scale = 16, 2.0
    params = corner_params("tt")
    target = n * F_REF
    v_lock = lock_v(params, 0, target, scale)
    check(v_lock is not None and params.vl_fall < v_lock < params.vl_rise,
          f"band 0's lock point {v_lock} V not inside the low comparator's hysteresis "
          f"({params.vl_fall}..{params.vl_rise} V)", errors)
    plant = await new_plant(dut, params=params, f_scale=scale)
    watch = Watch(dut)
    edges = Edges(dut)
    lol = Levels(dut.lol)
    range_err = Levels(dut.u_regs.range_err)
    await write(dut, 0, n)
    dut.en.value = 1
    if not await wait_for(lambda: val(dut.cp_en) == 1, SEARCH_S, step_ns=40):
        check(False, f"no closing within {SEARCH_S * 1e6:.0f} us", errors)
    else:
        t_close = now()
        check(val(dut.band) == 0, f"closed at band {val(dut.band)}, not 0", errors)
        await Timer(round((BLANK * T_REF + 3e-6) * 1e9), unit="ns")
        st = await status(dut)
        check(st["range_err"] == 1 and st["lock"] == 1 and st["lol"] == 0,
              f"status {st} {(now() - t_close) * 1e6:.2f} us after the closing, want LOCK and RANGE_ERR, no LOL",
              errors)
        t_rise = watch.first(t_close, lambda r: r[3] == 1)
        await Timer(20000, unit="ns")
        st = await status(dut)
        v = plant.rec["vctr"][-1]
        th = edges.theta(now() - 10e-6, now())
        check(st["range_err"] == 1 and st["lock"] == 1 and st["lol"] == 0, f"status {st} 20 us later", errors)
        check(t_rise is not None and all(r[3] for r in watch.rows if r[0] > t_rise),
              "LOCK not high at every REF edge from its rise", errors)
        check(val(dut.lo) == 1 and val(dut.band) == 0, f"lo {val(dut.lo)}, band {val(dut.band)}: want lo held "
              "at band 0", errors)
        check(params.vl_fall < v < params.vl_rise, f"Vctr {v:.4f} V outside the hysteresis", errors)
        check(th is not None and np.all(np.abs(th) < 2e-9), "theta not within 2 ns over the last 10 us", errors)
        t_range = next(iter(after(range_err.rises, t_close)), None)
        dut._log.info("closed at band 0; LOCK %.2f us and RANGE_ERR %.2f us after the closing; "
                      "Vctr %.4f V (lock point %.4f V), lo %d, theta %.1f to %.1f ps over the last 10 us",
                      ((t_rise - t_close) * 1e6) if t_rise else float("nan"),
                      ((t_range - t_close) * 1e6) if t_range else float("nan"),
                      v, v_lock, val(dut.lo), float(np.min(th)) * 1e12, float(np.max(th)) * 1e12)
    if val(dut.cp_en) == 1 and val(dut.lock) == 1:
        # a standing error of 5 ns for 1 us
        i_pump = float(np.interp(v, params.cp_v, params.i_up[n - N_MIN]))
        t_leak = now()
        leak = 5e-9 / T_REF * i_pump
        plant.i_leak = leak
        await Timer(1000, unit="ns")
        plant.i_leak = 0.0
        t_bad = watch.first(t_leak, lambda r: r[8] == 0)
        t_fall = watch.first(t_leak, lambda r: r[3] == 0)
        check(t_bad is not None and t_fall is not None and 0 < t_fall - t_bad < 1.5 * T_REF,
              f"LOCK fell {((t_fall - t_bad) / T_REF) if t_bad and t_fall else None} cycles after the first "
              "bad cycle, want 1", errors)
        check(after(lol.rises, t_leak) and val(dut.lol) == 1, "LOL not set when LOCK fell", errors)
        rose = await wait_for(lambda: val(dut.lock) == 1, (GOOD_RANGE + 250) * T_REF, step_ns=40)
        check(rose, f"LOCK did not return within {GOOD_RANGE + 250} cycles of the leak's end", errors)
        run = watch.clean_run_at_lock(t_leak)
        check(run == GOOD_RANGE, f"LOCK rose after {run} clean cycles, want {GOOD_RANGE}", errors)
        st = await status(dut)
        check(st["range_err"] == 1 and st["lock"] == 1 and st["lol"] == 1, f"status {st} at the end, want LOCK, "
              "RANGE_ERR, LOL kept", errors)
        check(not watch.band_moves(t_close, now()), f"the band moved: {watch.band_moves(t_close, now())}", errors)
        check(edges.slips(t_close + 10e-6, now()) == 0, "a slip", errors)
        dut._log.info("leak %.1f nA: first bad cycle %.2f us after its start, LOCK fell %.0f ns later; LOCK "
                      "back after %s clean cycles, %.2f us after the leak's end; status %s", leak * 1e9,
                      ((t_bad - t_leak) * 1e6) if t_bad else float("nan"),
                      ((t_fall - t_bad) * 1e9) if t_bad and t_fall else float("nan"), run,
                      (now() - t_leak - 1e-6) * 1e6, st)
    range_err.stop()
    lol.stop()
    edges.stop()
    watch.stop()
    plant.stop()
    verdict(dut, errors)


@cocotb.test(timeout_time=400, timeout_unit="us")
async def range_err_rail_short(dut):
    """Band 31 reaching 0.05 % short of 775 MHz at Vctr = VDD, N = 31: the loop closes at
    band 31 and is pinned at the rail; RANGE_ERR; theta drifts about 20 ps a cycle, with clean runs
    longer than GOOD but never GOOD_RANGE; LOCK never high, no LOL."""
    errors = []
    n = 31
    scale = 0.9995 * n * F_REF / plan_f(31, PLAN.vdd)
    plant = await new_plant(dut, f_scale=scale)
    watch = Watch(dut)
    edges = Edges(dut)
    trips = Trips(dut)
    watch_range = Levels(dut.u_regs.range_err)
    await write(dut, 0, n)
    t_en = now()
    dut.en.value = 1
    if not await wait_for(lambda: val(dut.cp_en) == 1, SEARCH_S, step_ns=40):
        check(False, f"no closing within {SEARCH_S * 1e6:.0f} us", errors)
    else:
        t_close = now()
        check(val(dut.band) == 31, f"closed at band {val(dut.band)}, not 31", errors)
        await Timer(round(3 * 2000 * T_REF * 1e9), unit="ns")       # three of theta's wraps at 20 ps a cycle
        st = await status(dut)
        fb = np.array([t for t in edges.fb if t >= now() - 100e-6])
        ref = np.array([t for t in edges.ref if t >= now() - 100e-6])
        short = 1 - ((fb.size - 1) / (fb[-1] - fb[0])) / ((ref.size - 1) / (ref[-1] - ref[0]))
        runs = clean_runs(watch, t_close)
        longest = max((k for _, k in runs), default=0)
        t_range = next(iter(after(watch_range.rises, t_close)), None)
        first_long = next((t for t, k in runs if k >= GOOD), None)
        check(st["range_err"] == 1, "RANGE_ERR not set", errors)
        check(watch.first(t_en, lambda r: r[3] == 1) is None, "LOCK rose", errors)
        check(st["lol"] == 0 and all(r[4] == 0 for r in watch.rows if r[0] >= t_en), "LOL set", errors)
        check(not watch.band_moves(t_close, now()), f"the band moved: {watch.band_moves(t_close, now())}", errors)
        check(not trips.times and park_entries(watch, t_en) == 1, "a watchdog trip or a second start", errors)
        check(0.0004 <= short <= 0.001, f"FB {short * 100:.4f} % short over the last 100 us, want about 0.05 %",
              errors)
        check(GOOD <= longest < GOOD_RANGE, f"the longest clean run {longest} cycles: the case wants runs "
              f"that pass {GOOD} and never {GOOD_RANGE}", errors)
        dut._log.info("closed at band 31; RANGE_ERR %.2f us after the closing; Vctr %.4f V; FB %.4f %% short "
                      "(%.1f ps a cycle); clean runs (us after the closing, cycles) %s; the first of %d or more "
                      "began %.2f us after the closing; status %s",
                      ((t_range - t_close) * 1e6) if t_range else float("nan"), plant.rec["vctr"][-1], short * 100,
                      short * T_REF * 1e12, [(round((t - t_close) * 1e6, 2), k) for t, k in runs], GOOD,
                      ((first_long - t_close) * 1e6) if first_long else float("nan"), st)
    watch_range.stop()
    trips.stop()
    edges.stop()
    watch.stop()
    plant.stop()
    verdict(dut, errors)


# the watchdog's latency bound (review M11): this case's worst on the plan's values with
# LIMIT = 16, 941 ns at N = 16 (829 ns at N = 31; python3 bench/logic.py by hand,
# 2026-12-21), with 25 % margin; it holds the plan's ceiling, 20 FB periods at the
# locked band's speed at Vctr = 0, 20 x 16 / 285 MHz = 1.12 us at N = 16
WD_LIMIT = 16                               # zarin_watchdog's LIMIT
WD_WORST_S = 941e-9                         # measured, N = 16 (above)
WD_LATENCY_S = 1.25 * WD_WORST_S            # 1.18 us


class Levels:
    """Times of a signal's rises and falls."""

    def __init__(self, sig):
        self.rises, self.falls = [], []
        self.tasks = [cocotb.start_soon(self._mon(RisingEdge(sig), self.rises)),
                      cocotb.start_soon(self._mon(FallingEdge(sig), self.falls))]

    @staticmethod
    async def _mon(trigger, times):
        while True:
            await trigger
            times.append(now())

    def stop(self):
        for t in self.tasks:
            t.cancel()


def after(times, t0):
    return [t for t in times if t > t0]


@cocotb.test(timeout_time=120, timeout_unit="us")
async def ref_loss_in_lock(dut):
    """REF stops in lock at N = 16 and 31 (R9, M11, N2): LOCK and LOL at once; the watchdog trips
    within WD_LATENCY_S and holds the sequencer."""
    errors = []
    for n in (16, 31):
        plant = await new_plant(dut)
        edges = Edges(dut)
        ref = Levels(dut.ref)
        lock = Levels(dut.lock)
        lol = Levels(dut.lol)
        trips = Trips(dut)
        await quick_start(dut, n, nearest_band(n))
        if not await wait_for(lambda: val(dut.lock) == 1, 10e-6, step_ns=40):
            check(False, f"N = {n}: no LOCK before the loss", errors)
        else:
            await Timer(500, unit="ns")
            plant.ref_on = False
            ok = await wait_for(lambda: val(dut.cp_en) == 0 and val(dut.park) == 1, 5e-6, step_ns=1)
            t_hold = now()
            last_ref = edges.ref[-1]
            last_edge = max(edges.ref[-1], ref.falls[-1])
            check(ok and trips.times, f"N = {n}: the watchdog did not trip (pump off, park closed) within 5 us of "
                  "the loss", errors)
            latency = (trips.times[0] if trips.times else t_hold) - last_ref
            check(latency > T_REF, f"N = {n}: the watchdog tripped {latency * 1e9:.0f} ns after REF's last edge, "
                  "not after REF had stopped", errors)
            # FB slows only after the loss: no trip before LIMIT FB cycles at REF's rate
            check(latency >= WD_LIMIT * T_REF, f"N = {n}: the watchdog tripped {latency * 1e9:.0f} ns after REF's "
                  f"last edge, before {WD_LIMIT} FB cycles at REF's rate", errors)
            check(latency <= WD_LATENCY_S, f"N = {n}: the watchdog took {latency * 1e9:.0f} ns after REF's last "
                  f"edge, over the bound {WD_LATENCY_S * 1e9:.0f} ns", errors)
            fb = np.array([t for t in edges.fb if last_ref < t <= last_ref + latency])
            fb_last = float(fb[-1] - fb[-2]) if fb.size > 1 else float("nan")
            fb_gap = after(edges.fb, last_edge)
            t_low = after(lock.falls, last_ref - T_REF)
            t_lol = after(lol.rises, last_ref - T_REF)
            check(t_low and t_lol and len(fb_gap) >= 2 and last_edge < t_low[0] <= fb_gap[1]
                  and last_edge < t_lol[0] <= fb_gap[1],
                  f"N = {n}: LOCK low at {[round((t - last_edge) * 1e9, 1) for t in t_low]} ns and LOL high at "
                  f"{[round((t - last_edge) * 1e9, 1) for t in t_lol]} ns after REF's last edge, not by the second "
                  f"FB edge after it ({[round((t - last_edge) * 1e9, 1) for t in fb_gap[:2]]} ns)", errors)
            await Timer(1000, unit="ns")
            check(edges.ref_edges_between(last_ref, now()) == 0, f"N = {n}: a REF edge came", errors)
            check(val(dut.lock) == 0 and val(dut.lol) == 1, f"N = {n}: LOCK or LOL did not hold with REF stopped",
                  errors)
            check(val(dut.cp_en) == 0 and val(dut.park) == 1, f"N = {n}: pump on or park open while REF is lost",
                  errors)
            dut._log.info("N = %d: the watchdog tripped %.0f ns after REF's last rising edge (bound %.0f ns), %d FB "
                          "edges between; FB's last period %.1f ns (40 ns in lock); FB edges after REF's last "
                          "edge %s ns", n, latency * 1e9, WD_LATENCY_S * 1e9, fb.size, fb_last * 1e9,
                          [round((t - last_edge) * 1e9, 1) for t in fb_gap[:2]])
        for mon in (trips, ref, lock, lol, edges):
            mon.stop()
        plant.stop()
    verdict(dut, errors)


@cocotb.test(timeout_time=120, timeout_unit="us")
async def search_fb_24_25_26(dut):
    """FB held at 24, 25 and 26 MHz through the search (R1): the counts within one, ends at
    31, 31 (a band that counts no more than M is kept) and 0."""
    errors = []
    for f_fb, end_band in ((24e6, 31), (25e6, 31), (26e6, 0)):
        plant = await new_plant(dut, fb_override_hz=f_fb)
        monitor = Counts(dut)
        await write(dut, 0, 31)
        dut.en.value = 1
        ok = await wait_for(lambda: val(dut.cp_en) == 1, SEARCH_S, step_ns=40)
        monitor.stop()
        counts = [(c, m) for _, c, m in monitor.rows]
        check(ok, f"FB {f_fb / 1e6:.0f} MHz: no closing", errors)
        check(len(counts) in (5, 6), f"FB {f_fb / 1e6:.0f} MHz: {len(counts)} counts, want 5 or 6", errors)
        for c, m in counts:
            x = m * f_fb / F_REF
            check(abs(c - x) < 1.0 + 1e-9, f"FB {f_fb / 1e6:.0f} MHz: counted {c} over {m}, want {x:.2f} +- 1",
                  errors)
        check(val(dut.band) == end_band, f"FB {f_fb / 1e6:.0f} MHz: ended at band {val(dut.band)}, want {end_band}",
              errors)
        dut._log.info("FB %.0f MHz: counts (count, M) %s, band %d", f_fb / 1e6, counts, val(dut.band))
        plant.stop()
    verdict(dut, errors)


@cocotb.test(timeout_time=120, timeout_unit="us")
async def standing_error_5ns(dut):
    """A 5 ns standing phase error (R2: plant.i_leak = 5/40 x N x Iu) keeps LOCK low: the lock
    window is about 2 ns."""
    errors = []
    n = 31
    plant = await new_plant(dut, i_leak=5e-9 / T_REF * n * IU)
    edges = Edges(dut)
    await quick_start(dut, n, nearest_band(n))
    ok = await wait_for(lambda: val(dut.cp_en) == 1, 5e-6, step_ns=40)
    check(ok, "no closing", errors)
    t_close = now()
    rose = await wait_for(lambda: val(dut.lock) == 1, 10e-6, step_ns=20)
    check(not rose, "LOCK rose with a 5 ns standing error", errors)
    th = edges.theta(t_close + 5e-6, now())
    mean = float(np.mean(th)) if th is not None and np.all(np.isfinite(th)) else float("nan")
    check(4e-9 <= abs(mean) <= 6e-9, f"the plant's standing error is {mean * 1e9:.2f} ns, not 5",
          errors)
    dut._log.info("standing error %.2f ns; LOCK %s", mean * 1e9, "rose" if rose else "stayed low")
    edges.stop()
    plant.stop()
    verdict(dut, errors)


@cocotb.test(timeout_time=120, timeout_unit="us")
async def lock_loss_bad_cycles(dut):
    """A 5 ns standing error appearing in lock: LOCK falls after 256 bad cycles (within 2 us
    more), LOL set, theta far from a slip."""
    errors = []
    n = 31
    plant = await new_plant(dut)
    edges = Edges(dut)
    await quick_start(dut, n, nearest_band(n))
    if not await wait_for(lambda: val(dut.lock) == 1, 10e-6, step_ns=40):
        check(False, "no LOCK", errors)
    else:
        await Timer(1000, unit="ns")
        plant.i_leak = 5e-9 / T_REF * n * IU
        t_leak = now()
        fell = await wait_for(lambda: val(dut.lock) == 0, 256 * T_REF + 4e-6, step_ns=20)
        t_fall = now()
        check(fell, "LOCK did not fall with a 5 ns standing error", errors)
        check(t_fall - t_leak >= 256 * T_REF, f"LOCK fell {(t_fall - t_leak) * 1e6:.2f} us after the leak began, "
              "before 256 cycles", errors)
        check(t_fall - t_leak <= 256 * T_REF + 2e-6, f"LOCK fell {(t_fall - t_leak) * 1e6:.2f} us after the leak "
              "began: more than 256 bad cycles", errors)
        check(val(dut.lol) == 1, "LOL not set when LOCK fell", errors)
        th = edges.theta(t_leak, now())
        check(th is not None and np.all(np.abs(th) < T_REF / 2), "theta came near a slip", errors)
        dut._log.info("LOCK fell %.2f us after the leak began; theta %.2f ns at the end", (t_fall - t_leak) * 1e6,
                      float(th[-1]) * 1e9 if th is not None else float("nan"))
    edges.stop()
    plant.stop()
    verdict(dut, errors)


@cocotb.test(timeout_time=120, timeout_unit="us")
async def closure_no_hop(dut):
    """The closing (R3) on one REF edge, the blanking from it; a start band locking above VH holds
    hi, and the band must not move before LOCK or inside the blanking."""
    errors = []
    n = 31
    target = n * F_REF
    cands = [(plan_lock_v(b, target), b) for b in range(32)]
    v_lock, band = min((v, b) for v, b in cands if v is not None and v > PLAN.vh_rise + 0.02)
    plant = await new_plant(dut)
    watch = Watch(dut)
    hi_run = {"now": 0, "max_in_blank": 0}

    async def hi_monitor():
        while True:
            await RisingEdge(dut.ref)
            await Timer(1, unit="ns")
            if val(dut.cp_en) and val(dut.u_seq.blank) > 0:
                hi_run["now"] = hi_run["now"] + 1 if val(dut.hi_s) else 0
                hi_run["max_in_blank"] = max(hi_run["max_in_blank"], hi_run["now"])
    task = cocotb.start_soon(hi_monitor())
    await quick_start(dut, n, band)
    ok = await wait_for(lambda: val(dut.cp_en) == 1, 5e-6, step_ns=5)
    check(ok, "no closing", errors)
    await RisingEdge(dut.ref)          # the edge after the closing one
    await Timer(1, unit="ns")
    check(val(dut.u_seq.blank) == BLANK - 1, f"blanking not started at the closing: {val(dut.u_seq.blank)} left",
          errors)
    check(val(dut.u_seq.hi_n_cnt) == 0 and val(dut.u_seq.lo_n_cnt) == 0, "tracking counters not clear", errors)
    locked = await wait_for(lambda: val(dut.lock) == 1, 10e-6, step_ns=40)
    check(locked, "no LOCK", errors)
    t_lock = now()
    await Timer(round((BLANK * T_REF + 1e-6) * 1e9), unit="ns")
    task.cancel()
    rows = watch.rows
    close = [(a, b) for a, b in zip(rows, rows[1:]) if not a[5] and b[5]]
    check(len(close) == 1, f"{len(close)} closings", errors)
    if close:
        a, b = close[0]
        check(a[6] == 1 and b[6] == 0 and a[7] == 1 and b[7] == 0,
              f"park/mmd_rst did not fall on the closing edge: before {a}, after {b}", errors)
        t_close = b[0]
        check(not watch.band_moves(t_close, t_lock), f"band moved before LOCK: {watch.band_moves(t_close, t_lock)}",
              errors)
        early = [m for m in watch.band_moves(t_close, now()) if m[0] < t_close + (BLANK - 1) * T_REF]
        check(not early, f"band moved inside the blanking: {early}", errors)
        check(hi_run["max_in_blank"] >= 8, f"hi held only {hi_run['max_in_blank']} cycles in the blanking: "
              "the case did not test it", errors)
        dut._log.info("band %d (plan lock voltage %.3f V > VH %.3f V): hi held %d cycles inside the blanking; LOCK "
                      "%.2f us after closing; moves %s", band, v_lock, PLAN.vh_rise, hi_run["max_in_blank"],
                      (t_lock - t_close) * 1e6,
                      [(round((t - t_close) * 1e6, 2), x, y) for t, x, y in watch.band_moves(t_close, now())])
    watch.stop()
    plant.stop()
    verdict(dut, errors)


@cocotb.test(timeout_time=120, timeout_unit="us")
async def register_block(dut):
    """The registers: N refused outside 16..31, status bits cleared by writing 1, band read back,
    start band bit 7 cleared by a start."""
    errors = []
    plant = await new_plant(dut)
    check(await read(dut, 0) == 16, "N does not reset to 16", errors)
    await write(dut, 0, 20)
    check(await read(dut, 0) == 20 and val(dut.p) == 4 and val(dut.n) == 20, "N = 20 not taken", errors)
    for bad in (15, 32, 0, 0x90):
        await write(dut, 0, bad)
        check(await read(dut, 0) == 20, f"a write of {bad} changed N", errors)
        check((await status(dut))["nerr"] == 1, f"a write of {bad} did not set NERR", errors)
        await write(dut, 1, 0x04)
        check((await status(dut))["nerr"] == 0, "writing 1 to NERR did not clear it", errors)
    await write(dut, 3, 0x80 | 5)
    check(await read(dut, 3) == 0x85, f"start band reads {await read(dut, 3):#x}", errors)
    dut.en.value = 1
    ok = await wait_for(lambda: val(dut.cp_en) == 1, 3e-6, step_ns=20)
    check(ok and val(dut.band) == 5, f"no closing at the start band: band {val(dut.band)}", errors)
    check(await read(dut, 2) == val(dut.band), "register 2 does not read the band", errors)
    check(await read(dut, 3) == 0x05, f"bit 7 not cleared after the start: {await read(dut, 3):#x}", errors)
    # a refused write while running does not restart the sequencer
    await write(dut, 0, 40)
    await wait_ref_cycles(dut, 2)
    check(val(dut.cp_en) == 1, "a refused write of N opened the loop", errors)
    plant.stop()
    verdict(dut, errors)


@cocotb.test(timeout_time=120, timeout_unit="us")
async def en_without_ref(dut):
    """Second review, case 1: (a) REF stops, then EN falls; (b) EN falls, then REF stops; EN
    raised with REF stopped keeps bias_en low until REF returns."""
    errors = []
    n = 31
    band = nearest_band(n)
    plant = await new_plant(dut)
    edges = Edges(dut)
    await quick_start(dut, n, band)
    if not await wait_for(lambda: val(dut.lock) == 1, 10e-6, step_ns=40):
        check(False, "(a) no LOCK", errors)
    else:
        plant.ref_on = False
        # REF stopped (1.5 periods with no edge): EN falls before the watchdog acts
        await wait_for(lambda: now() - edges.ref[-1] > 1.5 * T_REF, 1e-6, step_ns=2)
        last_ref = edges.ref[-1]
        check(val(dut.lock) == 1 and val(dut.wd_trip) == 0,
              "(a) LOCK already low or the watchdog already tripped when EN fell: the case shows nothing", errors)
        dut.en.value = 0
        await Timer(1, unit="ns")
        outs = {k: val(getattr(dut, k)) for k in ("bias_en", "cp_en", "lock")}
        check(outs == {"bias_en": 0, "cp_en": 0, "lock": 0}, f"(a) after EN fell: {outs}", errors)
        check(edges.ref_edges_between(last_ref, now()) == 0, "(a) a REF edge came", errors)
        check(await read(dut, 0) == n, "(a) N not kept", errors)
        plant.ref_on = True
        await wait_ref_cycles(dut, 4)
    await quick_start(dut, n, band)
    if not await wait_for(lambda: val(dut.lock) == 1, 10e-6, step_ns=40):
        check(False, "(b) no LOCK", errors)
    else:
        await FallingEdge(dut.ref)
        dut.en.value = 0
        await Timer(1, unit="ns")
        outs = {k: val(getattr(dut, k)) for k in ("bias_en", "cp_en", "lock")}
        check(outs == {"bias_en": 0, "cp_en": 0, "lock": 0}, f"(b) after EN fell: {outs}", errors)
        await wait_ref_cycles(dut, 2)
        await Timer(5, unit="ns")
        plant.ref_on = False
        await Timer(1000, unit="ns")
        outs = {k: val(getattr(dut, k)) for k in ("bias_en", "cp_en", "lock")}
        check(outs == {"bias_en": 0, "cp_en": 0, "lock": 0}, f"(b) with REF stopped: {outs}", errors)
        dut.en.value = 1
        await Timer(500, unit="ns")
        check(val(dut.bias_en) == 0, "(b) bias_en rose with REF stopped (EN's release needs REF)", errors)
        plant.ref_on = True
        ok = await wait_for(lambda: val(dut.bias_en) == 1, 200e-9, step_ns=5)
        check(ok, "(b) bias_en did not rise when REF returned", errors)
        check(await read(dut, 0) == n, "(b) N not kept", errors)
    edges.stop()
    plant.stop()
    verdict(dut, errors)


@cocotb.test(timeout_time=150, timeout_unit="us")
async def ref_loss_in_band0(dut):
    """Second review, case 2: N = 16 locked in band 0 (f_scale 1.1), REF lost 10 us after the
    blanking: LOCK returns, RANGE_ERR clear, with no EN change and no write."""
    errors = []
    n, scale = 16, 1.1
    check(plan_pair(n, f_scale=scale)[0] == 0, "the plan's scaled table does not put N = 16 in band 0", errors)
    v0 = plan_lock_v(0, n * F_REF / scale)
    check(v0 is not None and PLAN.vl_rise < v0 < PLAN.vh_fall, f"400 MHz outside band 0's window: {v0}", errors)
    plant = await new_plant(dut, f_scale=scale)
    watch = Watch(dut)
    got = await cold_start(dut, n, errors)
    if got and got[1]:
        t_close, t_lock, band = got
        check(band == 0, f"locked at band {band}, not 0", errors)
        t_blank_end = t_close + BLANK * T_REF
        if now() < t_blank_end + 1e-6:
            await Timer(round((t_blank_end + 1e-6 - now()) * 1e9), unit="ns")
        check(val(dut.lock) == 1, "LOCK not high after the blanking", errors)
        plant.ref_on = False
        await Timer(10000, unit="ns")
        check(val(dut.lock) == 0 and val(dut.lol) == 1, "REF lost 10 us: LOCK not cleared or LOL not set", errors)
        plant.ref_on = True
        t_back = now()
        ok = await wait_for(lambda: val(dut.lock) == 1, SEARCH_S + LOCK_AFTER_CLOSE_S, step_ns=40)
        check(ok, "LOCK did not return after REF came back", errors)
        st = await status(dut)
        check(st["range_err"] == 0, "RANGE_ERR set after the reference loss", errors)
        check(val(dut.band) == 0, f"band {val(dut.band)} after the return, not 0", errors)
        dut._log.info("LOCK back %.2f us after REF returned; status %s", (now() - t_back) * 1e6, st)
        await Timer(2000, unit="ns")
        st = await status(dut)
        check(st["range_err"] == 0 and st["lock"] == 1, f"2 us later: status {st}", errors)
        check(st["lol"] == 1, "LOL (sticky) not kept after the loss", errors)
        await write(dut, 1, 0x02)
        await wait_ref_cycles(dut, 1)
        check(val(dut.lol) == 0 and (await status(dut))["lol"] == 0, "writing 1 to LOL did not clear it", errors)
    watch.stop()
    plant.stop()
    verdict(dut, errors)


async def edge_read(dut):
    """LOCK, cp_en, park and status bit 0 read 1 ns after a REF rising edge (the write strobe
    dropped first, so the status read writes nothing)."""
    await RisingEdge(dut.ref)
    await Timer(1, unit="ns")
    port = {k: val(getattr(dut, k)) for k in ("lock", "cp_en", "park")}
    dut.we.value = 0
    bit = (await read(dut, 1)) & 1
    return port, bit


@cocotb.test(timeout_time=150, timeout_unit="us")
async def lock_falls_with_the_loop(dut):
    """Review M10: LOCK (port and status bit 0) falls on the REF edge that takes a write of N,
    at once on EN low; a refused write leaves it high."""
    errors = []
    n = 31
    plant = await new_plant(dut)
    for what, data in (("write of N = 16", 16), ("write of N = 31 (same N)", 31), ("refused write of 40", 40),
                       ("refused write of 15", 15), ("EN low", None)):
        await quick_start(dut, n, nearest_band(n))
        if not await wait_for(lambda: val(dut.lock) == 1, 10e-6, step_ns=40):
            check(False, f"{what}: no LOCK before it", errors)
            continue
        await wait_ref_cycles(dut, 4)
        await FallingEdge(dut.ref)
        before = (val(dut.lock), (await read(dut, 1)) & 1)
        check(before == (1, 1), f"{what}: LOCK (port, status) {before} before it", errors)
        if data is None:
            dut.en.value = 0
            await Timer(1, unit="ns")
            port = {k: val(getattr(dut, k)) for k in ("lock", "cp_en", "park")}
            bit = (await read(dut, 1)) & 1
            check(port == {"lock": 0, "cp_en": 0, "park": 1} and bit == 0,
                  f"{what}: 1 ns after, with no REF edge: {port}, status bit 0 = {bit}", errors)
            dut._log.info("%s: 1 ns after, no REF edge: %s, status bit 0 = %d", what, port, bit)
            continue
        dut.we.value, dut.addr.value, dut.wdata.value = 1, 0, data
        port, bit = await edge_read(dut)
        if 16 <= data <= 31:
            check(port == {"lock": 0, "cp_en": 0, "park": 1} and bit == 0,
                  f"{what}: on the edge that takes it: {port}, status bit 0 = {bit}; want LOCK 0 with the "
                  "loop open", errors)
            check(await read(dut, 0) == data, f"{what}: N reads {await read(dut, 0)}", errors)
            await wait_ref_cycles(dut, 2)
            check(val(dut.lol) == 0, f"{what}: LOL set by a write of N", errors)
        else:
            check(port == {"lock": 1, "cp_en": 1, "park": 0} and bit == 1,
                  f"{what}: on the edge that takes it: {port}, status bit 0 = {bit}; want LOCK 1, loop closed",
                  errors)
            await wait_ref_cycles(dut, 8)
            st = await status(dut)
            check(val(dut.lock) == 1 and st["lock"] == 1 and st["nerr"] == 1 and st["lol"] == 0,
                  f"{what}: 8 REF cycles later: LOCK {val(dut.lock)}, status {st}", errors)
            check(await read(dut, 0) == n, f"{what}: N reads {await read(dut, 0)}, want {n} kept", errors)
            await write(dut, 1, 0x04)
        dut._log.info("%s: on the edge that takes it: %s, status bit 0 = %d", what, port, bit)
    plant.stop()
    verdict(dut, errors)


F_FB_FASTEST = 2 * 1.86e9 / 16              # band 31 at VDD, ff, -40 C, doubled, N = 16 (review M13)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def fast_fb_no_trip(dut):
    """Review M13: FB held at 233 MHz, the fastest the search or a no-band case can make, through
    park, the search and the closing: no watchdog trip, one start, LOL clear."""
    errors = []
    plant = await new_plant(dut, fb_override_hz=F_FB_FASTEST)
    watch = Watch(dut)
    edges = Edges(dut)
    trips = Trips(dut)
    await write(dut, 0, 16)
    t_en = now()
    dut.en.value = 1
    ok = await wait_for(lambda: val(dut.cp_en) == 1, SEARCH_S, step_ns=40)
    check(ok, "no closing", errors)
    await Timer(1000, unit="ns")
    check(val(dut.band) == 0, f"the search ended at band {val(dut.band)}, want 0", errors)
    check(not trips.times, f"the watchdog tripped at {[round((t - t_en) * 1e6, 2) for t in trips.times]} us "
          "after EN with REF running", errors)
    check(park_entries(watch, t_en) == 1, f"{park_entries(watch, t_en)} starts after EN, want 1", errors)
    check(all(r[4] == 0 for r in watch.rows if r[0] >= t_en), "LOL set", errors)
    fb = np.array([t for t in edges.fb if t >= t_en])
    f_fb = (fb.size - 1) / float(fb[-1] - fb[0]) if fb.size > 1 else float("nan")
    check(abs(f_fb - F_FB_FASTEST) < 0.01 * F_FB_FASTEST, f"FB ran at {f_fb / 1e6:.1f} MHz, not "
          f"{F_FB_FASTEST / 1e6:.1f}", errors)
    dut._log.info("FB %.1f MHz (%.2f edges a REF period): closed at band %d, watchdog trips %d, starts %d, "
                  "LOL %d", f_fb / 1e6, f_fb * T_REF, val(dut.band), len(trips.times), park_entries(watch, t_en),
                  val(dut.lol))
    trips.stop()
    edges.stop()
    watch.stop()
    plant.stop()
    verdict(dut, errors)


# ---------------------------------------------------------------- a short loss of REF (review N2)

GAPS_S = (0.2e-6, 1e-6, 10e-6)              # REF lost this long after its last rising edge
RELOCK_S = SEARCH_S + LOCK_AFTER_CLOSE_S    # the longest return: a restart, its search and acquisition


async def ref_gap(dut, params, tag):
    """REF lost 0.2, 1 and 10 us in lock at N = 16 and 31 after a cold start (review N2): LOCK and
    LOL by the second FB edge, LOCK back after GOOD clean cycles with no slip, LOL kept."""
    errors = []
    for n in (16, 31):
        for gap in GAPS_S:
            name = f"{tag}, N = {n}, REF lost {gap * 1e6:g} us"
            plant = await new_plant(dut, params=params)
            watch = Watch(dut)
            edges = Edges(dut)
            ref = Levels(dut.ref)
            lock = Levels(dut.lock)
            lol = Levels(dut.lol)
            trips = Trips(dut)
            monitors = (watch, edges, ref, lock, lol, trips)
            got = await cold_start(dut, n, errors, tag=f"{tag}: ")
            if got is None or got[1] is None:
                for mon in monitors:
                    mon.stop()
                plant.stop()
                continue
            band = got[2]
            name = f"{tag}, N = {n}, band {band}, REF lost {gap * 1e6:g} us"
            await Timer(1000, unit="ns")
            await wait_for(lambda: val(dut.u_seq.blank) == 0, BLANK * T_REF, step_ns=40)
            t_off = now()
            plant.ref_on = False
            await wait_for(lambda: now() - edges.ref[-1] > 1.5 * T_REF, 1e-6, step_ns=1)
            last_rise = edges.ref[-1]
            last_edge = max(last_rise, ref.falls[-1])
            wait_ns = round((last_rise + gap - now()) * 1e9)
            if wait_ns > 0:
                await Timer(wait_ns, unit="ns")
            plant.ref_on = True
            await wait_for(lambda: edges.ref[-1] > last_rise, 1e-6, step_ns=1)
            t_back = after(edges.ref, last_rise)[0]
            relocked = await wait_for(lambda: val(dut.lock) == 1, RELOCK_S, step_ns=40)
            await Timer(2000, unit="ns")
            st = await status(dut)

            fb_gap = after(edges.fb, last_edge)
            t_low, t_lol = after(lock.falls, t_off), after(lol.rises, t_off)
            check(t_low and t_lol and len(fb_gap) >= 2 and last_edge < t_low[0] <= fb_gap[1]
                  and last_edge < t_lol[0] <= fb_gap[1],
                  f"{name}: LOCK low at {[round((t - last_edge) * 1e9, 1) for t in t_low[:1]]} ns and LOL high at "
                  f"{[round((t - last_edge) * 1e9, 1) for t in t_lol[:1]]} ns after REF's last edge, not by the "
                  f"second FB edge after it ({[round((t - last_edge) * 1e9, 1) for t in fb_gap[:2]]} ns)", errors)
            check(edges.ref_edges_between(last_rise, t_low[0] if t_low else now()) == 0,
                  f"{name}: a REF edge came before LOCK fell", errors)
            rises = after(lock.rises, t_off)
            check(relocked and len(rises) == 1 and not after(lock.falls, rises[0]),
                  f"{name}: LOCK rose at {[round((t - t_back) * 1e6, 2) for t in rises]} us and fell at "
                  f"{[round((t - t_back) * 1e6, 2) for t in after(lock.falls, t_low[0] if t_low else t_off)]} us "
                  f"after REF's return: want one rise and no fall", errors)
            t_up = rises[0] if rises else now()
            high_back = [r[0] for r in watch.rows if t_back <= r[0] < t_up - 1e-9 and r[3]]
            check(not high_back, f"{name}: LOCK high at {len(high_back)} REF edges before its rise", errors)
            if rises:
                run = watch.clean_run_at_lock(t_back)
                check(run == GOOD, f"{name}: LOCK rose after {run} clean cycles, want {GOOD}", errors)
                th = edges.theta(rises[0], now())
                check(th is not None and th.size >= 40 and np.all(np.abs(th) < T_REF),
                      f"{name}: REF edges with LOCK high not paired within a REF period (slips "
                      f"{edges.slips(rises[0], now())})", errors)
            check(st["lock"] == 1 and st["range_err"] == 0 and st["lol"] == 1,
                  f"{name}: status {st} at the end, want LOCK, LOL kept, no RANGE_ERR", errors)
            starts = park_entries(watch, t_off)
            if gap >= 10e-6:
                check(trips.times and starts == 1, f"{name}: the watchdog tripped {len(trips.times)} times and "
                      f"the sequencer started {starts} times, want a trip and one start", errors)
            if gap * 1e9 < WD_LIMIT * T_REF * 1e9:
                check(not trips.times and starts == 0, f"{name}: the watchdog tripped within {WD_LIMIT} REF "
                      "periods", errors)
            if not trips.times:
                moves = watch.band_moves(t_off, now())
                check(not moves and val(dut.band) == band, f"{name}: the band moved with no restart: {moves}",
                      errors)
            wd = (trips.times[0] - last_rise) * 1e9 if trips.times else float("nan")
            dut._log.info("%s: LOCK low and LOL high %.1f ns after REF's last edge (%.1f after its last rise), "
                          "the FB edges after it at %s ns; watchdog %s; REF back after %.2f us, LOCK again "
                          "%.2f us later at band %d, %d start(s); status %s", name,
                          ((t_low[0] - last_edge) * 1e9) if t_low else float("nan"),
                          ((t_low[0] - last_rise) * 1e9) if t_low else float("nan"),
                          [round((t - last_edge) * 1e9, 1) for t in fb_gap[:2]],
                          f"tripped {wd:.0f} ns after REF's last rise" if trips.times else "not tripped",
                          (t_back - last_rise) * 1e6, ((t_up - t_back) * 1e6) if rises else float("nan"),
                          val(dut.band), starts, st)
            for mon in monitors:
                mon.stop()
            plant.stop()
    verdict(dut, errors)


@cocotb.test(timeout_time=600, timeout_unit="us")
async def ref_gap_plan(dut):
    """Review N2 on the plan's values."""
    await ref_gap(dut, PLAN, "plan")


@cocotb.test(timeout_time=600, timeout_unit="us")
async def ref_gap_tt(dut):
    """Review N2 on tt's measured figures (tests/logic/corner_figures.py)."""
    await ref_gap(dut, corner_params("tt"), "tt")


@cocotb.test(timeout_time=600, timeout_unit="us")
async def ref_gap_ss(dut):
    """Review N2 on ss's measured figures."""
    await ref_gap(dut, corner_params("ss"), "ss")


@cocotb.test(timeout_time=600, timeout_unit="us")
async def ref_gap_ff(dut):
    """Review N2 on ff's measured figures."""
    await ref_gap(dut, corner_params("ff"), "ff")


@cocotb.test(timeout_time=120, timeout_unit="us")
async def ref_step_25ns(dut):
    """REF's edges 25 ns late in lock at N = 16 and 31, the ramp row's peak phase error: REF still
    moves in every FB period, so no missing edge (review N2), LOCK held, LOL clear."""
    errors = []
    for n in (16, 31):
        plant = await new_plant(dut)
        edges = Edges(dut)
        lock = Levels(dut.lock)
        miss = Levels(dut.miss)
        await quick_start(dut, n, nearest_band(n))
        if not await wait_for(lambda: val(dut.lock) == 1, 10e-6, step_ns=40):
            check(False, f"N = {n}: no LOCK before the step", errors)
        else:
            await Timer(1000, unit="ns")
            t_step = now() + 100e-9
            plant.phase_step(t_step, 25e-9)
            await Timer(6000, unit="ns")
            th = edges.theta(t_step - 200e-9, now())
            peak = float(np.max(np.abs(th))) if th is not None else float("nan")
            check(peak >= 20e-9, f"N = {n}: |theta| reached only {peak * 1e9:.1f} ns: the step did not come", errors)
            check(peak < T_REF, f"N = {n}: |theta| reached {peak * 1e9:.1f} ns, a slip", errors)
            check(not after(lock.falls, t_step) and not miss.rises and val(dut.lol) == 0,
                  f"N = {n}: LOCK fell at {[round((t - t_step) * 1e9) for t in after(lock.falls, t_step)]} ns, "
                  f"missing edge at {[round((t - t_step) * 1e9) for t in miss.rises]} ns after the step; "
                  f"LOL {val(dut.lol)}", errors)
            dut._log.info("N = %d: REF 25 ns late: peak |theta| %.1f ns, theta %.2f ns 6 us later; LOCK falls %d, "
                          "missing edges %d, LOL %d", n, peak * 1e9, float(th[-1]) * 1e9,
                          len(after(lock.falls, t_step)), len(miss.rises), val(dut.lol))
        for mon in (edges, lock, miss):
            mon.stop()
        plant.stop()
    verdict(dut, errors)


@cocotb.test(timeout_time=10, timeout_unit="ms")
async def reset_no_unknown(dut):
    """Review M9: the requirement's reset test, the reset case's 360 combinations from every flop
    of the RTL at x (reset_case.py)."""
    n, reads, failed, failures = await reset_case.run(dut, dut._log, rtl=True)
    dut._log.info("reset case: %d combinations, %d reads of the %d outputs, %d combinations failed", n, reads,
                  len(reset_case.OUTPUTS), failed)
    verdict(dut, failures)
