#!/usr/bin/env python3
"""The model's step response over the settling run's (review L1, L2, L9; generator of
the datasheet's step plot, e.g. doc/plots/step_tt.png).

    plot_step.py STEP_CSV FIGURES_TXT OUT_PNG [CORNER]

STEP_CSV is the loop bench's step.csv, FIGURES_TXT that run's command.log, whose
static_settle_ps is required; a title figure the run did not print shows as "not
printed". CORNER names the corner where the CSV's header does not (the loop bench of
f74d5ea wrote none).
"""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SETTLE_BAND_PS = 100.0   # specification, Figures, loop: settled within 100 ps of the static phase error


def main():
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: plot_step.py STEP_CSV FIGURES_TXT OUT_PNG [CORNER]")
    csv, log, png = (Path(a) for a in sys.argv[1:4])
    for path in (csv, log):
        if not path.is_file():
            sys.exit(f"plot_step: {path} does not exist")
    head = csv.read_text().splitlines()[0]
    m = re.search(r"band (\d+)(?:, corner (\w+))?;.* t_step = (\S+) s", head)
    corner = m.group(2) if m and m.group(2) else (sys.argv[4] if len(sys.argv) == 5 else None)
    if not m or not corner:
        sys.exit(f"plot_step: the first line of {csv} names no band, corner (or CORNER given) and t_step: {head!r}")
    band, t_step = m.group(1), float(m.group(3))
    data = np.loadtxt(csv, delimiter=",", ndmin=2)
    if data.shape[1] != 3 or len(data) < 3:
        sys.exit(f"plot_step: {csv} does not hold the three columns t_ref_s, theta_settling_s, theta_model_s")
    data = data[data[:, 0] >= t_step - 0.5e-6]
    t, th_x, th_m = data.T
    figures = dict(re.findall(r"^([\w.]+)\s*=\s*(\S+)\s*$", log.read_text(errors="replace"), re.M))
    # A signoff log may prefix its names with the bench's: take either.
    get = lambda name: figures.get(name) or figures.get("loop." + name)
    if get("static_settle_ps") is None:
        sys.exit(f"plot_step: {log} holds no static_settle_ps")
    try:
        static = float(get("static_settle_ps")) * 1e-3
        model_static = float(get("model_static_phase_ps")) * 1e-3 if get("model_static_phase_ps") else None
    except ValueError as e:
        sys.exit(f"plot_step: {log}: {e}")
    jump = int(np.argmax(t >= t_step - 1e-12))

    us = t * 1e6
    fig, ax = plt.subplots(figsize=(7, 4.5))
    band_ns = SETTLE_BAND_PS * 1e-3
    ax.axhspan(static - band_ns, static + band_ns, color="C0", alpha=0.15, lw=0,
               label=f"+-{SETTLE_BAND_PS:g} ps about the static phase error ({static * 1e3:.1f} ps)")
    if model_static is not None:
        for y in (model_static - band_ns, model_static + band_ns):
            ax.axhline(y, color="C1", lw=0.6, ls=":")
    ax.plot(us, th_x * 1e9, ".-", ms=3, lw=0.8, color="C0", label="settling run (ngspice)")
    ax.plot(us, th_m * 1e9, ".-", ms=3, lw=0.8, color="C1", label="model"
            + (f" (its +-100 ps band dotted, static {model_static * 1e3:.1f} ps)" if model_static is not None else ""))
    ax.axvline(us[jump], color="0.4", lw=0.8, ls="--")
    ax.text(us[jump], ax.get_ylim()[1], " step", va="top", fontsize=8, color="0.3")
    for name, colour in (("settle_step_settle_us", "C0"), ("model_step_settle_us", "C1")):
        if get(name):
            ax.axvline(t_step * 1e6 + float(get(name)), color=colour, lw=0.7, ls="-.")
    ax.set_xlabel("reference edge time (us)")
    ax.set_ylabel("theta = t_fb - t_ref (ns)")
    show = lambda name, unit: f"{get(name)} {unit}" if get(name) else "not printed"
    ax.set_title(f"Phase step, band {band}, corner {corner}: model against the settling run\n"
                 f"settle {show('settle_step_settle_us', 'us')} (model {show('model_step_settle_us', 'us')}); "
                 f"model error: peak {show('model_peak_err_pct', '%')}, "
                 f"overshoot {show('model_overshoot_err_pct', '%')}, settle {show('model_settle_err_pct', '%')}",
                 fontsize=8.5)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7.5, loc="lower right")
    fig.tight_layout()
    fig.savefig(png, dpi=110)
    print(f"plot_step: wrote {png}")


if __name__ == "__main__":
    main()
