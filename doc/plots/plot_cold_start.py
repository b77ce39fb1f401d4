#!/usr/bin/env python3
"""A cold start of the model with the band search (generator of the datasheet's
cold-start plot, e.g. doc/plots/cold_start_tt.png).

    plot_cold_start.py PARAMS_NPZ OUT_PNG [--n 31]

PARAMS_NPZ is the model bench's model_cocotb/params.npz; this script runs the RTL
against model.cosim.Plant with it through cocotb itself. A run that fails, or a cold
start whose LOCK does not rise, is an error (exit 1; the latter's plot is still
written, titled so).
"""
import argparse
import shutil
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]


def run_trace(params, n):
    """Build the RTL and run the cold-start trace; returns the record (dict of arrays)."""
    from cocotb_tools.runner import get_runner
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(p.name == "zarin_logic.sv" for p in sources):
        sys.exit(f"plot_cold_start: {ROOT / 'rtl' / 'zarin_logic.sv'} is not there")
    (ROOT / "build").mkdir(exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="cold_trace_", dir=ROOT / "build"))
    out = work / "trace.npz"
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="zarin_logic", build_dir=work / "build",
                 timescale=("1ns", "1ps"), always=True, log_file=work / "build.log")
    env = {"PYTHONPATH": ":".join([str(ROOT), str(ROOT / "tests" / "model")]),
           "ZARIN_TRACE_PARAMS": str(params), "ZARIN_TRACE_N": str(n), "ZARIN_TRACE_OUT": str(out)}
    xml = runner.test(hdl_toplevel="zarin_logic", test_module="cocotb_cold_trace", build_dir=work / "build",
                      test_dir=ROOT / "tests" / "model", extra_env=env, log_file=work / "cocotb.log",
                      results_xml=str(work / "results.xml"))
    text = Path(xml).read_text() if xml and Path(xml).exists() else ""
    if not text or "<failure" in text or "<error" in text or not out.exists():
        sys.exit(f"plot_cold_start: the cocotb run failed or wrote no record: see {work / 'cocotb.log'}")
    with np.load(out, allow_pickle=False) as data:
        rec = {k: data[k] for k in data.files}
    shutil.rmtree(work)
    return rec


def main():
    ap = argparse.ArgumentParser(description="A cold start of the RTL against the model, plotted.")
    ap.add_argument("params", type=Path, help="model_cocotb/params.npz of a model bench run")
    ap.add_argument("png", type=Path, help="the PNG to write")
    ap.add_argument("--n", type=int, default=31, help="divide ratio N, 16..31 (default 31)")
    args = ap.parse_args()
    if not 16 <= args.n <= 31:
        ap.error(f"--n {args.n} is outside 16..31")
    if not args.params.is_file():
        sys.exit(f"plot_cold_start: {args.params} does not exist")
    from model.store import load_params
    try:
        load_params(args.params)          # a bad file fails here, before the build
    except (ValueError, KeyError, OSError) as e:
        sys.exit(f"plot_cold_start: {args.params} is not a LoopParams file: {e}")

    rec = run_trace(args.params.resolve(), args.n)
    t_en, t_lock = float(rec["t_en"]), float(rec["t_lock"])
    t = (rec["t"] - t_en) * 1e6
    keep = t >= -0.2
    t, vctr, band, theta = t[keep], rec["vctr"][keep], rec["band"][keep], rec["theta"][keep]
    cp_en, park = rec["cp_en"][keep], rec["park"][keep]
    closed = np.nonzero((cp_en > 0.5) & (park < 0.5))[0]
    t_close = t[closed[0]] if len(closed) else None
    steps = [i for i in range(1, len(band)) if band[i] != band[i - 1]]
    search = [i for i in steps if t_close is None or t[i] <= t_close]
    locked = np.isfinite(t_lock)
    lock_us = (t_lock - t_en) * 1e6 if locked else None

    fig, (a1, a2, a3) = plt.subplots(3, 1, sharex=True, figsize=(7, 5.6),
                                     gridspec_kw=dict(height_ratios=[1.2, 0.9, 1.2]))
    a1.plot(t, vctr, lw=0.8, color="C1")
    for v, name in ((float(rec["vl"]), "VL"), (float(rec["vm"]), "VM"), (float(rec["vh"]), "VH")):
        a1.axhline(v, color="0.5", lw=0.5, ls="--")
        a1.text(t[-1], v, f" {name}", va="center", fontsize=7)
    a1.set_ylabel("Vctr (V)")
    a2.step(t, band, where="post", lw=0.9, color="C0")
    for i in search:
        a2.plot(t[i], band[i], "o", ms=3, color="C0")
        a2.annotate(f"{int(band[i])}", (t[i], band[i]), textcoords="offset points", xytext=(2, 3), fontsize=7)
    a2.set_ylabel("band code")
    a3.plot(t, theta * 1e9, ".-", ms=1.5, lw=0.6, color="C3")
    a3.axhline(0, color="0.6", lw=0.5)
    for y in (-1, 1):
        a3.axhline(y, color="0.6", lw=0.5, ls="--")     # the locked row's +-1 ns
    a3.set_ylabel("theta (ns)")
    a3.set_xlabel("time from EN's rise (us)")
    fin = np.isfinite(theta)
    if fin.any():
        lim = min(max(np.abs(theta[fin]).max() * 1e9, 2.0), 45.0)
        a3.set_ylim(-lim * 1.1, lim * 1.1)
    marks = [(ts, c, s) for ts, c, s in ((t_close, "C2", "closed"), (lock_us, "C4", "LOCK")) if ts is not None]
    for a in (a1, a2, a3):
        a.grid(alpha=0.3)
        for ts, colour, _ in marks:
            a.axvline(ts, color=colour, lw=0.8, ls="--")
    for ts, colour, label in marks:
        a1.text(ts, a1.get_ylim()[1], f" {label}", color=colour, va="top", fontsize=8)
    corner = str(rec["source"]).split(",")[0]
    what = (f"LOCK {lock_us:.2f} us after EN, band {int(band[-1])}" if locked
            else "LOCK did not rise within 60 us")
    a1.set_title(f"Cold start, RTL against the model ({corner}, {float(rec['temp_c']):g} C), "
                 f"N = {int(rec['n'])} ({25 * int(rec['n'])} MHz)\n"
                 f"search {' > '.join(str(int(band[i])) for i in [0] + search)}; {what}", fontsize=8.5)
    fig.tight_layout()
    fig.savefig(args.png, dpi=110)
    print(f"plot_cold_start: wrote {args.png}; " + (f"LOCK at {lock_us:.2f} us" if locked else "no LOCK"))
    if not locked:
        sys.exit("plot_cold_start: LOCK did not rise")


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    main()
