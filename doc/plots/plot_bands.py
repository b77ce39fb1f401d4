#!/usr/bin/env python3
"""The tuning range of every band at the three corners (generator of the datasheet's
band plot, e.g. doc/plots/bands.png), from three osc bench command.logs.

    plot_bands.py OSC_LOG_TT OSC_LOG_SS OSC_LOG_FF OUT_PNG

The corner and temperature come from the run folder's name (CORNER_temp_T), else from
bands.sp beside the log. A log that lacks a band, or whose run stopped early, is an
error: nothing is plotted from part of a run.
"""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

BANDS = 32
CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "C0", "ss": "C3", "ff": "C2"}
OFFSET = {"tt": 0.0, "ss": -0.27, "ff": 0.27}


def corner_of(log):
    """(corner, temperature in C) of the run whose command.log this is."""
    m = re.fullmatch(r"(tt|ss|ff|sf|fs)_temp_(-?[\d.]+)", log.parent.name)
    if m:
        return m.group(1), float(m.group(2))
    deck = log.parent / "bands.sp"
    if deck.is_file():
        m = re.search(r"corner (\w+), (-?[\d.]+) C", deck.read_text(errors="replace").splitlines()[0])
        if m:
            return m.group(1), float(m.group(2))
    sys.exit(f"plot_bands: cannot tell the corner and temperature of {log}: its folder is not "
             f"named CORNER_temp_T and it has no bands.sp beside it")


def read(log, want):
    if not log.is_file():
        sys.exit(f"plot_bands: {log} does not exist")
    corner, temp = corner_of(log)
    if corner != want:
        sys.exit(f"plot_bands: {log} is a run at corner {corner}, given as the {want} log")
    text = log.read_text(errors="replace")
    fig = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            fig[name] = float(value)
        except ValueError:
            sys.exit(f"plot_bands: {log}: {name} = {value} is not a number")
    missing = [n for n in ("vl_v", "vh_v") if n not in fig]
    missing += [f"f_b{k}_{tap}_mhz" for k in range(BANDS) for tap in ("vl", "vh") if f"f_b{k}_{tap}_mhz" not in fig]
    if missing:
        last = [ln for ln in text.splitlines() if ln.strip()][-1:] or ["(empty)"]
        sys.exit(f"plot_bands: {log} lacks {len(missing)} figures ({', '.join(missing[:4])}"
                 f"{', ...' if len(missing) > 4 else ''}); its last line: {last[0]}")
    vl = [fig[f"f_b{k}_vl_mhz"] for k in range(BANDS)]
    vh = [fig[f"f_b{k}_vh_mhz"] for k in range(BANDS)]
    return dict(temp=temp, vl_v=fig["vl_v"], vh_v=fig["vh_v"], f_vl=vl, f_vh=vh)


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: plot_bands.py OSC_LOG_TT OSC_LOG_SS OSC_LOG_FF OUT_PNG")
    runs = {c: read(Path(a), c) for c, a in zip(CORNERS, sys.argv[1:4])}
    png = Path(sys.argv[4])
    fig, ax = plt.subplots(figsize=(7, 4.5))
    for c, r in runs.items():
        x = [k + OFFSET[c] for k in range(BANDS)]
        ax.vlines(x, r["f_vl"], r["f_vh"], color=COLOURS[c], lw=1.6,
                  label=f"{c}, {r['temp']:g} C: VL {r['vl_v']:.3f} V, VH {r['vh_v']:.3f} V")
        ax.plot(x, r["f_vl"], "_", color=COLOURS[c], ms=4)
        ax.plot(x, r["f_vh"], "_", color=COLOURS[c], ms=4)
    for f in (400, 775):
        ax.axhline(f, color="0.3", lw=0.7, ls="--")
        ax.text(BANDS - 0.4, f, f" {f} MHz", va="center", ha="left", fontsize=8)
    ax.set_xlim(-1, BANDS + 2.5)
    ax.set_xlabel("band code")
    ax.set_ylabel("output frequency (MHz), from Vctr = VL to VH")
    ax.set_title("ZARIN ring oscillator: every band across the window at tt, ss and ff", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7.5, loc="upper left")
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    print(f"plot_bands: wrote {png}")


if __name__ == "__main__":
    main()
