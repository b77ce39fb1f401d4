"""One cold start of the RTL against the loop model, recorded edge by edge for the
datasheet's cold-start plot (doc/plots/plot_cold_start.py builds and runs it; no sign-off
figure). $ZARIN_TRACE_PARAMS (a LoopParams file), $ZARIN_TRACE_N and $ZARIN_TRACE_OUT (.npz).
"""

import os

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from model.cosim import Plant
from model.store import load_params

COLD_LIMIT_S = 60e-6      # as the model bench: LOCK must rise within it
HOLD_S = 2e-6             # the record runs on this long after LOCK's rise
KEYS = ("t", "theta", "vctr", "band", "lock", "cp_en", "park", "bias_en")


async def _write(dut, addr, data):
    dut.addr.value = addr
    dut.wdata.value = data
    dut.we.value = 1
    await Timer(120, unit="ns")
    dut.we.value = 0
    await Timer(120, unit="ns")


def _now():
    return get_sim_time("ps") * 1e-12


@cocotb.test()
async def cold_trace(dut):
    params = load_params(os.environ["ZARIN_TRACE_PARAMS"])
    n = int(os.environ["ZARIN_TRACE_N"])
    if not 16 <= n <= 31:
        raise ValueError(f"ZARIN_TRACE_N = {n} is outside 16..31")
    dut.rst_n.value = 0
    dut.en.value = 0
    dut.we.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    plant = Plant(dut, params)
    plant.start()
    await Timer(200, unit="ns")
    dut.rst_n.value = 1
    await Timer(200, unit="ns")
    await _write(dut, 0, n)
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
    plant.stop()
    rec = {k: np.asarray(plant.rec[k], dtype=float) for k in KEYS}
    np.savez(os.environ["ZARIN_TRACE_OUT"], n=n, t_en=t_en, t_lock=np.nan if t_lock is None else t_lock,
             temp_c=float(params.temp_nominal), source=str(params.source), vl=float(params.vl_fall),
             vh=float(params.vh_rise), vm=float(params.vm), **rec)
    dut._log.info(f"cold start N = {n}: LOCK "
                  + (f"at {(t_lock - t_en) * 1e6:.2f} us after EN" if t_lock is not None else "never rose")
                  + f", {len(rec['t'])} REF edges recorded")
