"""Phase noise of ZARIN's output by source, through the loop (doc/plots/phase_noise_ss.png),
from the jitter_spectra.csv that bench/jitter.py writes; each source's rms jitter in
the legend is integrated here from the same file (10 kHz to 100 MHz).

    python3 doc/plots/plot_phase_noise.py RUN_FOLDER [--out doc/plots/phase_noise_ss.png] [--title TEXT]
"""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model.jitter import integrate_jitter, l_dbc  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("run", help="run folder holding jitter_spectra.csv")
    ap.add_argument("--out", default=str(Path(__file__).with_name("phase_noise_ss.png")))
    ap.add_argument("--title", default="ZARIN phase noise by source at 775 MHz")
    ap.add_argument("--f0", type=float, default=775e6)
    args = ap.parse_args()
    path = Path(args.run) / "jitter_spectra.csv"
    if not path.is_file():
        print(f"plot_phase_noise: no {path}", file=sys.stderr)
        return 1
    head = path.read_text().splitlines()[0].split(",")
    data = np.loadtxt(path, delimiter=",", skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(head) or head[0] != "f_hz":
        print(f"plot_phase_noise: {path} is not a spectra file", file=sys.stderr)
        return 1
    f = data[:, 0]
    fig, ax = plt.subplots(figsize=(7, 4.5), dpi=100)
    total = np.zeros_like(f)
    for k, name in enumerate(head[2:], start=2):
        s = data[:, k]
        total += s
        ps = integrate_jitter(f, s, args.f0) * 1e12
        ax.semilogx(f, l_dbc(np.maximum(s, 1e-30)), label=f"{name}: {ps:.2f} ps")
    ax.semilogx(f, l_dbc(total), "k", lw=2, label=f"total: {integrate_jitter(f, total, args.f0) * 1e12:.2f} ps")
    ax.semilogx(f, l_dbc(data[:, 1]), "k:", label="ring free-running")
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(-170, -40)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8, loc="upper right")
    ax.set_title(args.title, fontsize=10)
    fig.tight_layout()
    fig.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
