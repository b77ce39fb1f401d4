"""The model bench's cocotb run: the RTL against the loop model with this run's LoopParams
($ZARIN_MODEL_PARAMS), results as JSON in $ZARIN_MODEL_OUT for bench/modelbench.py to print.
Cold starts ($ZARIN_MODEL_COLD, default 16..31); a start at $ZARIN_MODEL_SKIP_BAND with no
search at N = 31, as the loop bench's lock deck starts (skipped if unset); the no-band cases
of review M13 ($ZARIN_MODEL_NOBAND, default 16 31; datasheet, The loop model), each judged by
what the pins promise (review Q2), not by a band's window; the
temperature ramps ($ZARIN_MODEL_RAMP, default 16 24 31).
"""

import json
import os
import time

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge, Timer

from model.cosim import Plant
from model.osc import Osc
from model.params import F_REF
from model.store import load_params

COLD_LIMIT_S = 60e-6      # a cold start's run: LOCK must rise within it
HOLD_S = 4e-6             # run on after LOCK, for slips
RAMP_S = 2e-3             # each way (specification, Figures, model)
SEARCH_LIMIT_S = 25e-6    # EN to the closing: W + 3 x 40 + 3 x 72 cycles and the handshakes are about 15.5 us
BLANK_S = 128 * 40e-9     # zarin_seq's BLANK: RANGE_ERR can be set only after it
# what LOCK promises while RANGE_ERR stands (architecture, Logic, Lock detector and
# Sequencer): no slip over the last 4096 REF cycles; the read comes after the blanking, 3 us
# for the loop to settle, 4096 clean cycles and 2 us to spare, so a loop that holds 25N MHz
# has raised LOCK by the 4096-cycle rule and the window is wholly closed-loop
LOCK_RANGE_CYCLES = 4096
NOBAND_READ_S = BLANK_S + 3e-6 + LOCK_RANGE_CYCLES / F_REF + 2e-6
TRACK_P = 8               # zarin_seq's P: cycles of lo or hi at the end band that set RANGE_ERR
T_HOT, T_COLD = 85.0, -40.0


def _ints(name, default):
    text = os.environ.get(name, default)
    return [int(x) for x in text.split()] if text.strip() else []


async def _write(dut, addr, data):
    dut.addr.value = addr
    dut.wdata.value = data
    dut.we.value = 1
    await Timer(120, unit="ns")
    dut.we.value = 0
    await Timer(120, unit="ns")


async def _fresh(dut, params, n, temp_c=None):
    """Reset the logic, start a new plant, write N; returns the plant, EN still low."""
    dut.rst_n.value = 0
    dut.en.value = 0
    dut.we.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    plant = Plant(dut, params, temp_c=temp_c)
    plant.start()
    await Timer(200, unit="ns")
    dut.rst_n.value = 1
    await Timer(200, unit="ns")
    await _write(dut, 0, n)
    return plant


def _now():
    from cocotb.simtime import get_sim_time
    return get_sim_time("ps") * 1e-12


def _bands_holding(params, n, scale):
    """The bands whose window [vl_fall, vh_rise] holds 25N MHz at the corner's temperature,
    every frequency scaled by scale (the model's own interpolation of the table)."""
    osc = Osc(params, f_scale=scale)
    v = np.linspace(params.vl_fall, params.vh_rise, 401)
    row = osc.at_temp(params.temp_nominal)
    target = 25e6 * n
    held = []
    for band in range(32):
        f = np.interp(v, osc.v, row[band])
        if f.min() <= target <= f.max():
            held.append(band)
    return held


def _reach(params, n, scale, band):
    """Whether some Vctr in [0, VDD] brings band to 25N MHz at the corner's temperature,
    every frequency scaled by scale (the table over the whole range, as the plant runs it):
    (reached, Vctr or None, f at 0 V, f at VDD)."""
    osc = Osc(params, f_scale=scale)
    temp = params.temp_nominal
    v = np.linspace(0.0, params.vdd, 1801)
    f = np.interp(v, osc.v, osc.at_temp(temp)[band])
    target = 25e6 * n
    reached = bool(f.min() <= target <= f.max())
    return reached, (osc.lock_voltage(band, target, temp, 0.0, params.vdd) if reached else None), \
        float(f[0]), float(f[-1])


def _longest_run(flags):
    """The longest run of consecutive ones."""
    best = run = 0
    for x in flags:
        run = run + 1 if x else 0
        best = max(best, run)
    return best


def _window(rec, t_read, cycles):
    """theta over the last `cycles` REF edges before t_read, taken from the whole number of
    periods it held at the window's first edge (cycles lost before the window are not the
    pins' business): (edges with theta, slips = edges at or past one period, peak |theta| s,
    whole periods at the first edge)."""
    t = np.asarray(rec["t"])
    th = np.asarray(rec["theta"])[t < t_read][-cycles:]
    finite = th[np.isfinite(th)]
    if finite.size == 0:
        return 0, 0, None, 0
    whole = int(round(finite[0] * F_REF))
    rel = finite - whole / F_REF
    return int(finite.size), int(np.count_nonzero(np.abs(rel) >= 1.0 / F_REF)), float(np.max(np.abs(rel))), whole


async def _count_rises(signal, box):
    while True:
        await RisingEdge(signal)
        box[0] += 1


async def _noband(dut, params, n, scale):
    """One no-band case (review M13), judged by what the pins promise (review Q2): RANGE_ERR
    exactly as lo or hi held at the end band after the blanking; LOCK high only with no slip
    over the last LOCK_RANGE_CYCLES REF cycles before the read; LOCK low where no Vctr in
    [0, VDD] brings the band to 25N MHz, high where one does; LOL exactly when LOCK fell."""
    held = _bands_holding(params, n, scale)
    plant = await _fresh(dut, params, n)
    plant.f_scale = scale
    trips, starts = [0], [0]
    tasks = [cocotb.start_soon(_count_rises(dut.wd_trip, trips)),
             cocotb.start_soon(_count_rises(dut.u_seq.start, starts))]
    t_en = _now()
    dut.en.value = 1
    t_close = None
    while _now() < t_en + SEARCH_LIMIT_S:
        await plant.until(_now() + 0.5e-6)
        if int(dut.cp_en.value):
            t_close = _now()
            break
    if t_close is not None:
        await plant.until(t_close + NOBAND_READ_S)
    t_read = _now()
    dut.addr.value = 1
    await Timer(1, unit="ns")
    status = int(dut.rdata.value)
    for task in tasks:
        task.cancel()
    rec = plant.rec
    t = np.asarray(rec["t"])
    lock = np.asarray(rec["lock"], dtype=int)
    since_en = t >= t_en
    band = int(dut.band.value)
    reached, v_reach, f_0v, f_vdd = _reach(params, n, scale, band)
    # the end band's comparator after the blanking (its two-flop synchroniser: 2 cycles more)
    tracked = (t >= t_close + BLANK_S + 2 / F_REF) if t_close is not None else np.zeros_like(since_en)
    comparator = {0: rec["lo"], 31: rec["hi"]}.get(band)
    run = _longest_run(np.asarray(comparator)[tracked]) if comparator is not None else 0
    edges, slips, peak, whole = _window(rec, t_read, LOCK_RANGE_CYCLES)
    entry = dict(
        n=n, f_scale=scale, bands_holding=held, closed=t_close is not None, band=band,
        reach=int(reached), vctr_reach=v_reach, f_0v=f_0v, f_vdd=f_vdd,
        comparator_run=run, want_range_err=int(band in (0, 31) and run >= TRACK_P), want_lock=int(reached),
        range_err=status >> 3 & 1, lock=status & 1,
        lol=int(any(l for tk, l in zip(rec["t"], rec["lol"]) if tk >= t_en)) | (status >> 1 & 1),
        lock_rose=int(np.any(lock[since_en] == 1)), lock_fell=int(np.any(np.diff(lock[since_en]) < 0)),
        window_edges=edges, window_slips=slips, window_theta_peak_s=peak, window_whole_periods=whole,
        vctr_read=float(rec["vctr"][-1]), lo_read=int(rec["lo"][-1]), hi_read=int(rec["hi"][-1]),
        read_after_close_s=None if t_close is None else t_read - t_close,
        wd_trips=trips[0], starts=starts[0], cycles=len(rec["t"]), triggers_per_cycle=plant.triggers_per_cycle())
    exact = edges == LOCK_RANGE_CYCLES and slips == 0
    right = (entry["closed"] and entry["range_err"] == entry["want_range_err"]
             and entry["lock"] == entry["want_lock"] and (entry["lock"] == 0 or exact)
             and entry["lol"] == entry["lock_fell"])
    entry["right"] = int(right and entry["wd_trips"] == 0 and entry["starts"] == 1)
    plant.stop()
    dut._log.info(f"no band N = {n}, f_scale {scale}: {entry}")
    return entry


@cocotb.test()
async def model_bench(dut):
    params = load_params(os.environ["ZARIN_MODEL_PARAMS"])
    out = {"cold": [], "ramp": [], "noband": []}
    wall = time.time()
    for n in _ints("ZARIN_MODEL_COLD", " ".join(str(n) for n in range(16, 32))):
        plant = await _fresh(dut, params, n)
        t_en = _now()
        dut.en.value = 1
        t_lock = None
        while _now() < t_en + COLD_LIMIT_S:
            await plant.until(_now() + 1e-6)
            t_lock = plant.lock_time()
            if t_lock is not None:
                break
        if t_lock is not None:
            await plant.until(t_lock + HOLD_S)
        rec = plant.rec
        out["cold"].append(dict(
            n=n, lock_s=None if t_lock is None else t_lock - t_en,
            slips_after_lock=None if t_lock is None else plant.slips(t_lock),
            band=rec["band"][-1], cycles=len(rec["t"]), triggers_per_cycle=plant.triggers_per_cycle(),
            bands_seen_after_close=sorted(set(b for b, c in zip(rec["band"], rec["cp_en"]) if c))))
        plant.stop()
        dut._log.info(f"cold start N = {n}: {out['cold'][-1]}")
    if os.environ.get("ZARIN_MODEL_SKIP_BAND", "").strip():
        band = int(os.environ["ZARIN_MODEL_SKIP_BAND"])
        plant = await _fresh(dut, params, 31)
        await _write(dut, 3, 0x80 | band)
        t_en = _now()
        dut.en.value = 1
        t_lock = None
        while _now() < t_en + COLD_LIMIT_S:
            await plant.until(_now() + 1e-6)
            t_lock = plant.lock_time()
            if t_lock is not None:
                break
        if t_lock is not None:
            await plant.until(t_lock + HOLD_S)
        out["skip"] = dict(band=band, lock_s=None if t_lock is None else t_lock - t_en,
                           slips_after_lock=None if t_lock is None else plant.slips(t_lock),
                           bands=sorted(set(plant.rec["band"])))
        plant.stop()
        dut._log.info(f"start band {band} at N = 31: {out['skip']}")
    out["noband"] = [await _noband(dut, params, n, scale)
                     for n in _ints("ZARIN_MODEL_NOBAND", "16 31") for scale in (0.5, 2.0)]
    for n in _ints("ZARIN_MODEL_RAMP", "16 24 31"):
        ramp = {"t0": None}

        def temp(t):
            if ramp["t0"] is None or t <= ramp["t0"]:
                return T_HOT
            x = (t - ramp["t0"]) / RAMP_S
            return T_HOT + (T_COLD - T_HOT) * x if x <= 1 else T_COLD + (T_HOT - T_COLD) * min(x - 1, 1.0)

        plant = await _fresh(dut, params, n, temp_c=temp)
        t_en = _now()
        dut.en.value = 1
        t_lock = None
        while _now() < t_en + COLD_LIMIT_S:
            await plant.until(_now() + 1e-6)
            t_lock = plant.lock_time()
            if t_lock is not None:
                break
        entry = dict(n=n, locked_at_start=t_lock is not None)
        if t_lock is not None:
            ramp["t0"] = t_lock + 2e-6
            t_end = ramp["t0"] + 2 * RAMP_S
            await plant.until(t_end)
            t = np.asarray(plant.rec["t"])
            th = np.asarray(plant.rec["theta"])
            lock = np.asarray(plant.rec["lock"])
            band = np.asarray(plant.rec["band"])
            sel = (t >= ramp["t0"]) & (t <= t_end)
            finite = sel & np.isfinite(th)
            hits = [h for h in plant.model.hops if ramp["t0"] <= h[0] <= t_end]
            entry.update(
                err_s=float(np.max(np.abs(th[finite]))) if finite.any() else None,
                open_edges=int(np.count_nonzero(sel & ~np.isfinite(th))),
                slips=plant.slips(ramp["t0"]),
                lock_drops=int(np.count_nonzero(np.diff(lock[sel]) < 0)),
                hops=int(np.count_nonzero(np.diff(band[sel]) != 0)),
                hop_hits=len(hits), hop_lost_max_s=max((abs(h[3]) for h in hits), default=0.0),
                band_start=int(band[sel][0]), band_min=int(band[sel].min()), band_max=int(band[sel].max()),
                cycles=int(sel.sum()), triggers_per_cycle=plant.triggers_per_cycle())
        plant.stop()
        out["ramp"].append(entry)
        dut._log.info(f"ramp N = {n}: {entry}")
    out["wall_s"] = time.time() - wall
    with open(os.environ["ZARIN_MODEL_OUT"], "w") as f:
        json.dump(out, f, indent=1)
