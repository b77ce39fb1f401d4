#!/usr/bin/env python3
"""Plots the tuning curves (generator of doc/plots/tuning_tt.png).

    plot_tuning.py RUN_LOG OUT_PNG

RUN_LOG is the run.log of `signoff sim signoff/zarin.toml tuning`.
"""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

TAPS = {"vl": 0.35, "vm": 0.48, "vh": 0.62}


def main(figures, out):
    got = {(int(k), tap): float(f) for k, tap, f in re.findall(r"f_b(\d+)_(vl|vm|vh)_mhz\s*=\s*([-+.\deE]+)", open(figures).read())}
    bands = sorted({k for k, _ in got})
    if not bands:
        sys.exit(f"{figures} holds no band frequencies")
    fig, ax = plt.subplots(figsize=(6, 4.4))
    for k in bands:
        taps = [tap for tap in TAPS if (k, tap) in got]
        ax.plot([TAPS[tap] for tap in taps], [got[k, tap] for tap in taps], lw=0.8, marker=".", ms=3)
    ax.axhline(775, color="grey", lw=0.5, ls="--")
    ax.axhline(400, color="grey", lw=0.5, ls="--")
    ax.set_xlabel("Vctr / VDD (VL, VM, VH)")
    ax.set_ylabel("output frequency (MHz)")
    ax.set_title("ZARIN tuning curves, 32 bands, typical corner", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
