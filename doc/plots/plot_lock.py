#!/usr/bin/env python3
"""The lock transient of the loop bench's settling run (review L5), with the transistor
runs' theta beside it (generator of doc/plots/lock_tt.png).

    plot_lock.py LOCK_CSV RUN_LOG OUT_PNG [TRAN_CSV]

LOCK_CSV is the loop bench's lock.csv (or the lock deck's lockdeck.csv), RUN_LOG that
run's printed figures, TRAN_CSV its tran.csv.
"""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: plot_lock.py LOCK_CSV RUN_LOG OUT_PNG [TRAN_CSV]")
    csv, log, png = (Path(a) for a in sys.argv[1:4])
    tran = Path(sys.argv[4]) if len(sys.argv) == 5 else None
    for path in (csv, log) + ((tran,) if tran else ()):
        if not path.is_file():
            sys.exit(f"plot_lock: {path} does not exist")
    head = csv.read_text().splitlines()[0]
    data = np.loadtxt(csv, delimiter=",", ndmin=2)
    if data.shape[1] != 4 or len(data) < 2:
        sys.exit(f"plot_lock: {csv} does not hold the four columns t_ref_s, theta_s, vctr_v, lock")
    t, theta, vctr, lock = data.T
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log.read_text(errors="replace"), re.M))
    # A signoff log prefixes its names with the bench's: take either.
    get = lambda name: figures.get(name) or figures.get("loop." + name)
    if tran:
        fig = plt.figure(figsize=(10, 5.2))
        grid = fig.add_gridspec(2, 2, width_ratios=[3, 1])
        a1 = fig.add_subplot(grid[0, 0])
        a2 = fig.add_subplot(grid[1, 0], sharex=a1)
        a3 = fig.add_subplot(grid[:, 1])
        cyc, th_a, th_b = np.loadtxt(tran, delimiter=",", ndmin=2).T
        a3.plot(cyc, th_a * 1e9, "o-", ms=3, lw=0.8, label="run A")
        a3.plot(cyc, th_b * 1e9, "s-", ms=3, lw=0.8, label="run B (1 ns off)")
        a3.axhline(0, color="0.6", lw=0.5)
        a3.set_xlabel("reference cycle")
        a3.set_ylabel("theta (ns)")
        a3.set_title("transistor runs, started in lock", fontsize=9)
        a3.legend(fontsize=8)
        a3.grid(alpha=0.3)
    else:
        fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(7.5, 5.2))
    a1.plot(t * 1e6, theta * 1e9, ".-", ms=2, lw=0.6)
    a1.axhline(0, color="0.6", lw=0.5)
    for y in (-1, 1):
        a1.axhline(y, color="0.6", lw=0.5, ls="--")   # the locked row's +-1 ns
    a1.set_ylim(max(theta.min() * 1e9, -45) - 1, min(theta.max() * 1e9, 45) + 1)
    step = re.search(r"step at (\S+) s", head)
    if step:
        a1.axvline(float(step.group(1)) * 1e6, color="C3", lw=0.8, ls=":")
        a1.text(float(step.group(1)) * 1e6, a1.get_ylim()[0], " 2 ns step", color="C3", va="bottom")
    a1.set_ylabel("theta = t_fb - t_ref (ns)")
    a2.plot(t * 1e6, vctr, ".-", ms=2, lw=0.6, color="C1")
    a2.set_ylabel("Vctr (V)")
    a2.set_xlabel("time (us)")
    rise = np.nonzero(lock > 0.5)[0]
    if len(rise):
        for a in (a1, a2):
            a.axvline(t[rise[0]] * 1e6, color="C2", lw=0.8, ls="--")
        a1.text(t[rise[0]] * 1e6, a1.get_ylim()[1], " LOCK", color="C2", va="top")
    title = head.lstrip("# ").split(";")[0]
    extra = ", ".join(f"{k} {get(k)}" for k in ("locked", "lock_flag", "static_phase_ps", "spur_dbc") if get(k))
    a1.set_title(f"{title}\n{extra}", fontsize=9)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    print(f"plot_lock: wrote {png}")


if __name__ == "__main__":
    main()
