"""The model bench's cocotb run: the RTL (rtl/, top zarin_logic) against the loop
model (model/cosim.py) with this run's LoopParams, read from the file that the
model bench wrote in its run folder ($ZARIN_MODEL_PARAMS). Results go to
$ZARIN_MODEL_OUT (JSON) for the bench to print (specification, Figures, model):

    cold   a cold start at each N of $ZARIN_MODEL_COLD (default 16..31): reset, N
           written, EN rises; the time from EN to LOCK, and the cycle slips after
           LOCK over HOLD_S (a slip after LOCK: not locked)
    skip   at N = 31, the start band $ZARIN_MODEL_SKIP_BAND written to register 3
           with bit 7 (no search), EN rises: the time to LOCK, as the loop bench's
           lock deck starts (its deck length follows it); skipped if unset
    ramp   at each N of $ZARIN_MODEL_RAMP (default 16 24 31): a cold start at 85 C,
           locked, then 85 to -40 C over 2 ms and back over 2 ms; the peak |theta|,
           the slips and the falls of LOCK over the ramps
"""

import json
import os
import time

import cocotb
import numpy as np
from cocotb.triggers import Timer

from model.cosim import Plant
from model.store import load_params

COLD_LIMIT_S = 60e-6      # a cold start's run: LOCK must rise within it
HOLD_S = 4e-6             # run on after LOCK, for slips
RAMP_S = 2e-3             # each way (specification, Figures, model)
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
    """Reset the logic, start a new plant, write N; returns (plant, t_en) with EN still low."""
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


@cocotb.test()
async def model_bench(dut):
    params = load_params(os.environ["ZARIN_MODEL_PARAMS"])
    out = {"cold": [], "ramp": []}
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
            entry.update(
                err_s=float(np.max(np.abs(th[finite]))) if finite.any() else None,
                open_edges=int(np.count_nonzero(sel & ~np.isfinite(th))),
                slips=plant.slips(ramp["t0"]),
                lock_drops=int(np.count_nonzero(np.diff(lock[sel]) < 0)),
                hops=int(np.count_nonzero(np.diff(band[sel]) != 0)),
                band_start=int(band[sel][0]), band_min=int(band[sel].min()), band_max=int(band[sel].max()),
                cycles=int(sel.sum()), triggers_per_cycle=plant.triggers_per_cycle())
        plant.stop()
        out["ramp"].append(entry)
        dut._log.info(f"ramp N = {n}: {entry}")
    out["wall_s"] = time.time() - wall
    with open(os.environ["ZARIN_MODEL_OUT"], "w") as f:
        json.dump(out, f, indent=1)
