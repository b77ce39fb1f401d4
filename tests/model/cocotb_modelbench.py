"""The model bench's cocotb run: the RTL against the loop model with this run's LoopParams
($ZARIN_MODEL_PARAMS), results as JSON in $ZARIN_MODEL_OUT for bench/modelbench.py to print.
Cold starts ($ZARIN_MODEL_COLD, default 16..31); a start at $ZARIN_MODEL_SKIP_BAND with no
search at N = 31, as the loop bench's lock deck starts (skipped if unset); the no-band cases
of review M13 ($ZARIN_MODEL_NOBAND, default 16 31; datasheet, The loop model); the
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
from model.store import load_params

COLD_LIMIT_S = 60e-6      # a cold start's run: LOCK must rise within it
HOLD_S = 4e-6             # run on after LOCK, for slips
RAMP_S = 2e-3             # each way (specification, Figures, model)
SEARCH_LIMIT_S = 25e-6    # EN to the closing: W + 3 x 40 + 3 x 72 cycles and the handshakes are about 15.5 us
BLANK_S = 128 * 40e-9     # zarin_seq's BLANK: RANGE_ERR can be set only after it
NOBAND_AFTER_S = BLANK_S + 3e-6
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


async def _count_rises(signal, box):
    while True:
        await RisingEdge(signal)
        box[0] += 1


async def _noband(dut, params, n, scale):
    """One no-band case (review M13): the outcome and whether it is right."""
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
        await plant.until(t_close + NOBAND_AFTER_S)
    dut.addr.value = 1
    await Timer(1, unit="ns")
    status = int(dut.rdata.value)
    for task in tasks:
        task.cancel()
    rec = plant.rec
    after = [k for k, t in enumerate(rec["t"]) if t_close is not None and t >= t_close]
    entry = dict(
        n=n, f_scale=scale, bands_holding=held, want_range_err=0 if held else 1,
        closed=t_close is not None, band=int(dut.band.value),
        range_err=status >> 3 & 1, lock=status & 1,
        lol=int(any(l for t, l in zip(rec["t"], rec["lol"]) if t >= t_en)) | (status >> 1 & 1),
        lock_rose=int(any(rec["lock"][k] for k in after)), wd_trips=trips[0], starts=starts[0],
        cycles=len(rec["t"]), triggers_per_cycle=plant.triggers_per_cycle())
    # a band that holds the target locks; at band 0 or 31 RANGE_ERR may stand beside LOCK
    # (lo or hi held inside the comparator's hysteresis). With no band, the loop may lock
    # inside the blanking and LOCK then falls with LOL on its first bad cycle after RANGE_ERR
    # (architecture, Logic, Sequencer): LOL is right exactly when LOCK rose
    if held:
        range_ok = entry["range_err"] == 0 or entry["band"] in (0, 31)      # want_range_err 0 or, at an end band, 1
        right = entry["closed"] and entry["lock"] == 1 and range_ok and entry["lol"] == 0
    else:
        right = (entry["closed"] and entry["range_err"] == 1 and entry["lock"] == 0
                 and entry["lol"] == entry["lock_rose"])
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
