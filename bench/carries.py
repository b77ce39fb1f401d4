"""Mode carries: the overlap at the band iDAC's main carries, 7 <-> 8, 15 <-> 16 and
23 <-> 24 (architecture, Benches and sign-off, Mismatch), for the rows with samples.

Bands 7, 8, 15, 16, 23 and 24 at the window's taps VL and VH (fractions of vdd), in one
oscillator run of bench osc's (osc_run, its period reading and settling checks), so that
every point of a sample sees the same devices. The overlap is the specification's
(Figures, osc): 100 (f_k(VH) - f_k+1(VL)) / max(span_k, span_k+1). The taps lie inside
the comparators' trip points by half their hysteresis, so this window is the narrower.
"""

import time

from deck import VH, VL
from osc import _checked, osc_run, pair_overlap

CARRIES = [(7, 8), (15, 16), (23, 24)]
CYCLES = 8    # periods in a window, as the model bench's table reads them: 49 s against 86 s at 16,
              # the overlaps within 0.05 of theirs (tt)


def add_arguments(parser):
    pass


def carry_overlaps(f, carries=CARRIES):
    """The overlap (%) at each carry (a, b) from f[band, "vl" or "vh"] (Hz), and the least:
    ([((a, b), overlap)], least)."""
    out, worst = [], None
    for a, b in carries:
        ov = pair_overlap(f[a, "vl"], f[a, "vh"], f[b, "vl"], f[b, "vh"])
        worst = ov if worst is None else min(worst, ov)
        out.append(((a, b), ov))
    return out, worst


def run(corner, args):
    start = time.time()
    v = corner.vdd
    vl, vh = VL * v, VH * v
    bands = sorted({k for pair in CARRIES for k in pair})
    # each key's points ascend in frequency (osc_run's time step follows the last period)
    points = [dict(band=k, vctr=vl, key="vl") for k in bands] + [dict(band=k, vctr=vh, key="vh") for k in bands]
    res = osc_run(corner, None, points, "carries", meas_cycles=CYCLES)
    f = {}
    for p, r in zip(points, res):
        f[p["band"], p["key"]] = _checked(r, f"band {p['band']} at {p['key'].upper()}")
    print(f"vl_v = {vl:.5f}")
    print(f"vh_v = {vh:.5f}")
    overlaps, worst = carry_overlaps(f)
    for (a, b), ov in overlaps:
        print(f"overlap_{a}_{b}_pct = {ov:.3f}")
    print(f"carries_overlap_min_pct = {worst:.3f}")
    for k in bands:
        print(f"f_b{k}_vl_mhz = {f[k, 'vl'] / 1e6:.3f}")
        print(f"f_b{k}_vh_mhz = {f[k, 'vh'] / 1e6:.3f}")
    print(f"settle_drift_max_pct = {max(abs(r[1]) for r in res):.4f}")
    print(f"window_cycles_min = {min(r[2] for r in res)}")
    print(f"time_s = {time.time() - start:.1f}")
