"""Mode lockdeck: the whole transistor lock deck with the logic, a design run.

Never a CI row: it costs about an hour a corner, and bench loop's runs stand in for it
(architecture, Benches and sign-off). The loop acquires from VM (review L5); the last
2 us, up to 2.2 us after LOCK rises, are judged, with Vctr's slope there, the drift
that the static phase error rides on (review M1, M7).
"""

import time

import numpy as np

from deck import BenchError, C_LOAD, F_REF, N_LOOP, crossings, logic_drivers, ngspice, pair_edges, read_raw
from loop import (CONTROLS, JUDGED, SLIP, build_logic, logic_edges, pick_band, ref_pwl, spur)

LOCK_DECK_US = 12.0      # caps a loop that never locks; the deck ends by itself 2.2 us after LOCK rises
COSIM_IN = ["ref", "fb", "lo", "hi", "up_late", "dn_late"]
COSIM_OUT = ["b4", "b3", "b2", "b1", "b0", "p3", "p2", "p1", "p0", "n4", "n3", "n2", "n1", "n0",
             "mmd_rst", "cp_en", "park", "parkb", "bias_en", "lock", "lol", "done"]


def add_arguments(parser):
    parser.add_argument("--band", type=int, help="skip the band pick and close at this band (0..31)")
    parser.add_argument("--lock-stop", type=float, default=LOCK_DECK_US, help="cap on the deck's end, us")


def check_arguments(parser, args):
    if args.band is not None and not 0 <= args.band <= 31:
        parser.error(f"--band {args.band} is outside 0..31")


def lock_deck(corner, band, vvp, t_stop):
    """The whole loop with the logic in it, from EN to LOCK and 2.2 us beyond."""
    v = corner.vdd
    step = 1 / (F_REF * N_LOOP * 50)
    dig_in = " ".join("d_" + s for s in COSIM_IN)
    dig_out = " ".join("d_" + s for s in COSIM_OUT)
    ana_out = " ".join(s + "_l" if s in CONTROLS else s for s in COSIM_OUT)
    return f"""* ZARIN whole transistor lock deck: N = {N_LOOP}, start band {band} in register 3, corner {corner.name}
{corner.includes()}
* KLU: a quarter less time a step than the default solver on this deck.
.options method=trap klu
vdd vdd 0 {v}
* REF: the crystal oscillator's squarer into zarin_top's input buffer (review M4)
vref ref 0 {ref_pwl(v, [5e-9 + k / F_REF for k in range(int(t_stop * F_REF) + 1)])}
* The logic with the bench's host wrapper, through d_cosim with Icarus.
.model logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"]
acosim [{dig_in}] [{dig_out}] logic
* Into the logic: a clock's bridge has in_low = in_high (tool notes).
.model to_logic adc_bridge(in_low={v / 2} in_high={v / 2} rise_delay=1p fall_delay=1p)
aadc [{" ".join(COSIM_IN)}] [{dig_in}] to_logic
.model from_logic dac_bridge(out_low=0 out_high={v} out_undef={v / 2} input_load=1f t_rise=50p t_fall=50p)
adac [{dig_out}] [{ana_out}] from_logic
* The logic's outputs reach the blocks through kit output cells (review M4).
{logic_drivers(CONTROLS, v)}
xtop vdd 0 bias_en ref clk_out fb up_late dn_late lo hi b0 b1 b2 b3 b4 p0 p1 p2 p3
+ n0 n1 n2 n3 n4 mmd_rst cp_en park parkb vctr vc zarin_top
cload clk_out 0 {C_LOAD}
{"" if "vco" in corner.behavioural else ".ic v(xtop.xvco.op)=0.8 v(xtop.xvco.on)=0"}
* From the supply with every node at 0 V but the ring's kick (uic), EN low for
* the first 0.37 us: the operating point with EN low does not converge at ff,
* -40 C (doc/failures/loop-bench-over-budget.md).
.tran {step:.4e} {t_stop:.6e} 0 {step:.4e} uic
.control
set num_threads=1
set filetype=binary
* XSPICE would lower trtol to 1; its A devices here hold no state integrated in time.
set xtrtol=7
stop when v(done) > {v / 2}
save v(ref) v(xtop.refi) v(fb) v(clk_out) v(vctr) v(vc) i(vdd) v(lock) v(cp_en) v(done)
run
write lockdeck.raw v(ref) v(xtop.refi) v(fb) v(clk_out) v(vctr) v(vc) i(vdd) v(lock) v(cp_en) v(done)
.endc
.end
"""


def judge(corner, w, band):
    """The deck's figures over its last 2 us (specification, Figures, loop, read on the whole deck)."""
    v = corner.vdd
    target = F_REF * N_LOOP
    t = w["time"]
    t_end = t[-1]
    ref = crossings(t, w["v(xtop.refi)"], v / 2)
    fb = crossings(t, w["v(fb)"], v / 2)
    out = crossings(t, w["v(clk_out)"], v / 2)
    rises = logic_edges(t, w["v(lock)"], v)
    falls = logic_edges(t, w["v(lock)"], v, False)
    close = logic_edges(t, w["v(cp_en)"], v)
    print(f"whole_deck_us = {t_end * 1e6:.4f}")
    if len(close):
        print(f"whole_close_us = {close[0] * 1e6:.4f}")
    if len(rises):
        print(f"whole_lock_rise_us = {rises[0] * 1e6:.4f}")
    print(f"whole_lock_falls = {len(falls)}")
    win = (t_end - JUDGED, t_end)
    sel = (t >= win[0]) & (t <= win[1])
    lock_flag = int(t_end >= JUDGED + 1e-6 and bool(np.all(w["v(lock)"][sel] > v / 2)))
    r, theta = pair_edges(ref, fb, *win)
    o = out[(out >= win[0]) & (out <= win[1])]
    f_out = (len(o) - 1) / (o[-1] - o[0]) if len(o) > 2 else 0.0
    fb_in = fb[(fb >= win[0]) & (fb <= win[1])]
    counts = np.histogram(out, bins=fb_in)[0] if len(fb_in) >= 2 else np.array([])
    errors = int(np.sum(counts != N_LOOP)) + int(np.sum(np.abs(theta) >= SLIP))
    print(f"whole_freq_mhz = {f_out / 1e6:.4f}")
    print(f"whole_phase_err_max_ns = {np.max(np.abs(theta)) * 1e9:.4f}")
    print(f"whole_locked = {int(abs(f_out / target - 1) <= 1e-3 and np.all(np.abs(theta) <= 1e-9))}")
    print(f"whole_lock_flag = {lock_flag}")
    print(f"whole_count_errors = {errors}")
    print(f"whole_static_phase_ps = {np.mean(theta) * 1e12:.3f}")
    slope = np.polyfit(t[sel], w["v(vctr)"][sel], 1)[0]
    print(f"whole_vctr_slope_mv_per_us = {slope * 1e-3:.4f}")
    print(f"whole_spur_dbc = {spur(t, w['v(clk_out)'], win, target):.2f}")
    power = -np.trapezoid(w["i(vdd)"][sel], t[sel]) / (win[1] - win[0]) * v
    print(f"whole_power_mw = {power * 1e3:.3f}")
    t0 = close[0] if len(close) else 0.0
    r_all, theta_all = pair_edges(ref, fb, t0, t_end)
    np.savetxt(corner.dir / "lockdeck.csv",
               np.column_stack([r_all, theta_all, np.interp(r_all, t, w["v(vctr)"]),
                                np.interp(r_all, t, w["v(lock)"]) > v / 2]),
               delimiter=",", fmt="%.6e",
               header=f"whole transistor lock deck, start band {band}, corner {corner.name}, closed at "
                      f"{t0:.6e} s; t_ref_s, theta_s, vctr_v, lock")


def run(corner, args):
    began = time.time()
    band = args.band if args.band is not None else pick_band(corner, F_REF * N_LOOP)[0]
    print(f"band = {band}")
    vvp = build_logic(corner, "zarin_cosim", [f"-DSTART_BAND={band}", f"-DN_DIV={N_LOOP}",
                                              f"-DJUDGED_CYCLES={round((JUDGED + 0.2e-6) * F_REF)}"])
    t0 = time.time()
    ngspice(corner, lock_deck(corner, band, vvp, args.lock_stop * 1e-6), "lockdeck")
    w = read_raw(corner.dir / "lockdeck.raw")
    print(f"whole_deck_wall_s = {time.time() - t0:.1f}")
    print(f"whole_deck_s_per_ns = {(time.time() - t0) / (w['time'][-1] * 1e9):.4f}")
    if w["time"][-1] < JUDGED + 1e-6:
        raise BenchError("the lock deck ended before it held 2 us to judge")
    judge(corner, w, band)
    print(f"bench_wall_s = {time.time() - began:.1f}")
