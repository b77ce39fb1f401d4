#!/usr/bin/env python3
"""The lock transient of the loop bench's lock deck (review L5): the detector
phase error theta and Vctr from the loop's closing at VM until LOCK and the
judged part after it, with LOCK's rise marked.

    plot_lock.py LOCK_CSV RUN_LOG OUT_PNG

LOCK_CSV is the lock.csv that the loop bench writes in its run folder
(t_ref_s, theta_s, vctr_v, lock); RUN_LOG is that run's printed figures
(`name = number` lines), from which the title takes the corner's figures.
"""

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py LOCK_CSV RUN_LOG OUT_PNG")
    csv, log, png = (Path(a) for a in sys.argv[1:])
    for path in (csv, log):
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
    fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(7.5, 5.2))
    a1.plot(t * 1e6, theta * 1e9, ".-", ms=2, lw=0.6)
    a1.axhline(0, color="0.6", lw=0.5)
    for y in (-1, 1):
        a1.axhline(y, color="0.6", lw=0.5, ls="--")   # the locked row's +-1 ns
    a1.set_ylim(max(theta.min() * 1e9, -45) - 1, min(theta.max() * 1e9, 45) + 1)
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
