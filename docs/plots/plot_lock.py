#!/usr/bin/env python3
"""Plots the lock transient of one loop run (generator of docs/plots/lock_tt.png).

    plot_lock.py LOCK_CSV FIGURES_TXT OUT_PNG

LOCK_CSV is the lock.csv that bench/zarin_bench.py writes in its run folder
(reference edge time, detector phase error, Vctr at each reference edge);
FIGURES_TXT is the printed output of the same run (or its command.log), whose
figures the title quotes.
"""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(csv, figures, out):
    data = np.loadtxt(csv, delimiter=",")
    head = open(csv).readline().lstrip("# ").strip()
    text = open(figures).read()
    got = dict(re.findall(r"(\w+)\s*=\s*([-+.\deE]+)", text))
    t, theta, vctr = data[:, 0] * 1e6, data[:, 1] * 1e9, data[:, 2]
    fig, (a, b) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True)
    a.plot(t, theta, lw=0.8)
    a.axhline(1, color="grey", lw=0.5, ls="--")
    a.axhline(-1, color="grey", lw=0.5, ls="--")
    a.set_ylabel("phase error (ns)")
    a.set_ylim(max(theta.min(), -20) - 1, min(theta.max(), 20) + 1)
    b.plot(t, vctr, lw=0.8, color="C1")
    b.set_ylabel("Vctr (V)")
    b.set_xlabel("time (us)")
    fig.suptitle(f"ZARIN transistor loop, N = 31, {head.split(';')[0]}: locked = {got.get('locked', '?')}, "
                 f"static phase {got.get('static_phase_ps', '?')} ps, spur {got.get('spur_dbc', '?')} dBc", fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
