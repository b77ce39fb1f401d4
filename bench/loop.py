"""Mode loop of ZARIN's command bench: the whole transistor loop at N = 31
(specification, section Figures, loop), in two decks run side by side
(architecture, section Benches and sign-off):

(a) the lock deck: the logic (rtl/, top zarin_logic) in the deck through
    d_cosim with Icarus, wrapped by bench/cosim/zarin_cosim.sv, which writes
    N and the start band (register 3, bit 7) and raises EN. The sequencer
    parks Vctr and vc at VM and closes; the loop acquires from VM (review L5)
    and LOCK rises by itself. The last 2 us of the deck, with LOCK high, are
    judged: locked, lock_flag, count_errors, spur_dbc, static_phase_ps,
    power_mw. theta and Vctr from closing on go to lock.csv.
(b) the step deck: closed at the band's lock voltage, a 2 ns reference phase
    step once the closing transient has settled; the step response against
    the loop model's (step_* and model_* figures).

The start band and the lock voltage come from direct oscillator runs at the
corner (review L10). The bench exits 0 when its decks ran, whatever rows the
figures meet, and non-zero when a simulation or a measurement fails (review
L12).
"""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from deck import (BenchError, F_REF, N_LOOP, ROOT, VL, VM, VH, C_LOAD, crossings, ngspice,
                  pair_edges, read_raw)

# The lock deck's length until the model predicts LOCK's time: EN at 0.37 us,
# W = 32 cycles of bias and park (1.28 us), acquisition from VM at most half a
# band step off (about 1.5 us at fc 1 MHz), 64 clean cycles (2.56 us), the
# judged 2 us and a margin: 9 us. The deck stops earlier once LOCK has been
# high for JUDGED + 0.2 us (the wrapper's done bit), so a quick lock costs less.
LOCK_DECK_US = 10.0
JUDGED = 2e-6
# The step deck: closed at the band's lock voltage at 0.05 us, the 2 ns step
# once the closing transient has settled, then run a fixed time. Both from
# design runs at tt and ss: the closing transient (the lock voltage from the
# 250 ns oscillator decks is 20-40 mV off the closed loop's, and the ring's
# off legs creep over 0.4-1.5 us) was 0.15-0.26 ns off its end at 2.5 us at
# tt (CI run of 170d39f), so the step comes at 3.5 us; the model predicts
# 1.75 us of settling at tt, so 3.5 us after the step hold 1.5 x it with
# room at the slower corners. The deck starts with the lock deck, right after
# the band pick, and does not wait for the model: its length is checked
# against 1.5 x the model's predicted settling after the run (review L9), and
# a run that ends unsettled gives no settling time (review L2).
STEP_AT_US, STEP_AFTER_US = 3.5, 3.5
SETTLE_BAND = 100e-12   # settled within 100 ps of the loop's own static phase error
SLIP = 1 / F_REF        # a cycle slip: |theta| >= one reference period


def add_arguments(parser):
    parser.add_argument("--band", type=int, help="skip the band search and close at this band (0..31)")
    parser.add_argument("--phase-step", type=float, default=2.0, help="reference phase step, ns")
    parser.add_argument("--lock-stop", type=float, help="cap on the lock deck's end, us (default "
                        f"{LOCK_DECK_US}; the deck ends by itself 2.2 us after LOCK rises)")
    parser.add_argument("--step-at", type=float, default=STEP_AT_US, help="time of the phase step in the step deck, us")
    parser.add_argument("--step-stop", type=float, help="end of the step deck, us (default: the step + "
                        f"{STEP_AFTER_US} us)")
    parser.add_argument("--corners", help="corners at which the decks run (a list such as tt); at any other "
                        "corner the bench stops at once with an error, so that its rows fail there")
    parser.add_argument("--decks", default="lock,step", help="which decks to run: lock, step or both (design runs)")
    parser.add_argument("--model", choices=["measured", "plan", "none"], default="measured",
                        help="the model beside the decks: fed by this run's block figures (the bench), "
                        "or on the architecture's plan values, or none (both design runs, no sign-off figure)")
    parser.add_argument("--rtl", help="folder of the logic's .sv files (default rtl/; another is a design run)")


def check_arguments(parser, args):
    if args.band is not None and not 0 <= args.band <= 31:
        parser.error(f"--band {args.band} is outside 0..31")
    decks = set(args.decks.split(","))
    if not decks or decks - {"lock", "step"}:
        parser.error(f"--decks {args.decks}: give lock, step or lock,step")
    if args.step_at < 1.0:
        parser.error("--step-at: the closing transient needs at least 1 us before the step")
    if args.step_stop is not None and args.step_stop <= args.step_at + 0.5:
        parser.error("--step-stop must leave at least 0.5 us after the step")
    if args.lock_stop is not None and args.lock_stop < 0.5:
        parser.error("--lock-stop below 0.5 us holds no reference edges to judge")


# ---------------------------------------------------------------- oscillator decks

def osc_frequency(corner, band, vctr_fraction, tag):
    """Output frequency of the VCO with the real bias at one band and Vctr, from a short deck."""
    v = corner.vdd
    bits = "\n".join(f"vb{k} b{k} 0 {v if band >> k & 1 else 0}" for k in range(5))
    deck = f"""* ZARIN band pick: VCO at band {band}, Vctr = {vctr_fraction} VDD
{corner.includes()}
.options method=trap
vdd vdd 0 {v}
ven en 0 {v}
* park high: the band iDAC's gate-line filter is bypassed, as during the search
vpark park 0 {v}
vctr vctr 0 {vctr_fraction * v}
{bits}
xbias vdd 0 en park ib_v2i ib_amp ib_cmp ib_d2s iu idac zarin_bias
rload_amp vdd ib_amp 10k
rload_cmp vdd ib_cmp 10k
riu vdd iu 100k
xvco vdd 0 en vctr ib_v2i idac ib_d2s b0 b1 b2 b3 b4 ck zarin_vco
cck ck 0 20f
* The ring's operating point is a symmetric balance: a kick starts it.
{"" if "vco" in corner.behavioural else ".ic v(xvco.op)=0.8 v(xvco.on)=0"}
* The ring's frequency settles over its first 50 to 80 cycles (2.6 % at ss):
* thirty cycles after sixty, which 250 ns holds down to about 360 MHz.
.tran 20p 250n
.control
set num_threads=1
run
meas tran ta when v(ck)={v / 2} rise=60
meas tran tb when v(ck)={v / 2} rise=90
let fosc = 30 / (tb - ta)
print fosc
.endc
.end
"""
    text = ngspice(corner, deck, f"osc_{tag}")
    m = re.search(r"^fosc\s*=\s*(\S+)", text, re.M)
    if not m:
        raise BenchError(f"the oscillator deck osc_{tag} printed no frequency")
    return float(m.group(1))


def pick_band(corner, target):
    """The band the sequencer's search would pick: successive approximation on f(VM)
    against the target, then the nearer of the found band and the one above it."""
    cache = {}

    def f_vm(band):
        if band not in cache:
            cache[band] = osc_frequency(corner, band, VM, f"b{band}_vm")
        return cache[band]

    band = 0
    for bit in (16, 8, 4, 2, 1):
        if f_vm(band | bit) <= target:
            band |= bit
    if band < 31 and abs(f_vm(band + 1) - target) < abs(f_vm(band) - target):
        band += 1
    return band, f_vm(band)


def lock_voltage(corner, band, f_vm, target):
    """Vctr at which the band runs at the target, from the band's frequency at
    VL, VM and VH (a parabola through the three points), and those frequencies.
    The VL and VH decks run side by side."""
    taps = np.array([VL, VM, VH]) * corner.vdd
    with ThreadPoolExecutor(2) as pool:
        f_vl = pool.submit(osc_frequency, corner, band, VL, f"b{band}_vl")
        f_vh = pool.submit(osc_frequency, corner, band, VH, f"b{band}_vh")
        f = np.array([f_vl.result(), f_vm, f_vh.result()])
    if not f[0] <= target <= f[2]:
        return None, f
    fine = np.linspace(taps[0], taps[2], 2001)
    curve = np.polyval(np.polyfit(taps, f, 2), fine)
    return float(fine[np.argmin(np.abs(curve - target))]), f


# ---------------------------------------------------------------- the logic through d_cosim

# The wrapper's vectors, most significant bit first (tool notes: d_cosim with
# Icarus); the deck's port lists follow these orders.
COSIM_IN = ["ref", "fb", "lo", "hi", "up_late", "dn_late"]
COSIM_OUT = ["b4", "b3", "b2", "b1", "b0", "p3", "p2", "p1", "p0", "n4", "n3", "n2", "n1", "n0",
             "mmd_rst", "cp_en", "park", "parkb", "bias_en", "lock", "lol", "done"]


def build_logic(corner, band, rtl_dir):
    """Compile the wrapper and the RTL into the run folder (Icarus), in this run."""
    sources = sorted(Path(rtl_dir).glob("*.sv"))
    if not any(s.name == "zarin_logic.sv" for s in sources):
        raise BenchError(f"{rtl_dir} holds no zarin_logic.sv: the lock deck needs the logic")
    vvp = corner.dir / "zarin_cosim.vvp"
    if vvp.exists():
        vvp.unlink()
    cmd = ["iverilog", "-g2012", f"-DSTART_BAND={band}", f"-DN_DIV={N_LOOP}",
           f"-DJUDGED_CYCLES={round((JUDGED + 0.2e-6) * F_REF)}", "-o", str(vvp),
           str(ROOT / "bench/cosim/zarin_cosim.sv")] + [str(s) for s in sources]
    try:
        done = subprocess.run(cmd, capture_output=True, text=True, cwd=corner.dir)
    except FileNotFoundError:
        raise BenchError("iverilog is not on PATH: the lock deck needs Icarus Verilog")
    (corner.dir / "iverilog.log").write_text(" ".join(cmd) + "\n" + done.stdout + done.stderr)
    if done.returncode or not vvp.exists():
        raise BenchError(f"iverilog failed on the logic (exit {done.returncode}): {(done.stderr or done.stdout).strip()[:400]}")
    return vvp


def lock_deck(corner, band, vvp, t_stop):
    """Deck (a): the loop with the logic in it, from EN to LOCK and 2 us beyond."""
    v = corner.vdd
    target = F_REF * N_LOOP
    step = 1 / (target * 50)
    dig_in = " ".join("d_" + s for s in COSIM_IN)
    dig_out = " ".join("d_" + s for s in COSIM_OUT)
    ana_out = " ".join(COSIM_OUT)
    return f"""* ZARIN lock deck: N = {N_LOOP}, start band {band} in register 3, corner {corner.name}
{corner.includes()}
* KLU: a quarter less time a step than the default solver on this deck.
.options method=trap klu
vdd vdd 0 {v}
vref ref 0 {ref_pwl(v, t_stop, None, 0)}
* The logic (rtl/, top zarin_logic) with the bench's host wrapper, through
* d_cosim with Icarus: one input vector, one output vector, MSB first.
.model logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"]
acosim [{dig_in}] [{dig_out}] logic
* Into the logic: a clock's bridge has in_low = in_high (tool notes: an X
* between them counts every edge twice); the delays are set, not the 1 ns
* default. The levels are the logic's 1.8 V CMOS at VDD / 2.
.model to_logic adc_bridge(in_low={v / 2} in_high={v / 2} rise_delay=1p fall_delay=1p)
aadc [{" ".join(COSIM_IN)}] [{dig_in}] to_logic
* Out of the logic: rail-to-rail controls with 50 ps edges.
.model from_logic dac_bridge(out_low=0 out_high={v} out_undef={v / 2} input_load=1f t_rise=50p t_fall=50p)
adac [{dig_out}] [{ana_out}] from_logic
xtop vdd 0 bias_en ref clk_out fb up_late dn_late lo hi b0 b1 b2 b3 b4 p0 p1 p2 p3
+ n0 n1 n2 n3 n4 mmd_rst cp_en park parkb vctr vc zarin_top
cload clk_out 0 {C_LOAD}
* The ring's operating point is a symmetric balance: a kick starts it.
{"" if "vco" in corner.behavioural else ".ic v(xtop.xvco.op)=0.8 v(xtop.xvco.on)=0"}
* The deck starts from the supply with every node at 0 V but the ring's kick
* (uic), as the chip powers up, EN low for the first 0.37 us. Its operating
* point with EN low does not converge at ff, -40 C: gmin and source stepping
* fail (likely on nodes held only by leakage), and XSPICE's event iteration solves it
* again, by the slow transient operating point, after each change of the
* logic's outputs at DC: a design run's log showed four such solves over its
* first 68 minutes (docs/failures/loop-bench-over-budget.md).
.tran {step:.4e} {t_stop:.6e} 0 {step:.4e} uic
.control
set num_threads=1
set filetype=binary
* With XSPICE devices in a deck ngspice lowers trtol to 1 (its log: "Reducing
* trtol to 1 for xspice 'A' devices"): 60 time points a ns closed against 40
* with xtrtol 7, and 1.6 times the CPU (tt). This deck's A devices are the
* bridges and d_cosim, event-driven, with no state integrated in time; xtrtol puts the
* analog truncation control back at ngspice's default of 7, which the step deck
* and every other deck of the project run at (docs/failures/loop-bench-over-budget.md).
set xtrtol=7
* The deck ends once LOCK has been high for the judged 2 us and 0.2 us more
* (the wrapper's done bit), or at the end of the transient.
stop when v(done) > {v / 2}
* Only what the bench reads is kept: every node of the deck over 350,000
* time points took 6 GB of memory.
save v(ref) v(fb) v(clk_out) v(vctr) v(vc) i(vdd) v(lo) v(hi) v(up_late) v(dn_late)
+ v(lock) v(lol) v(cp_en) v(park) v(mmd_rst) v(bias_en) v(done) v(b0) v(b1) v(b2) v(b3) v(b4)
run
write lock.raw v(ref) v(fb) v(clk_out) v(vctr) v(vc) i(vdd) v(lo) v(hi) v(up_late) v(dn_late)
+ v(lock) v(lol) v(cp_en) v(park) v(mmd_rst) v(bias_en) v(done) v(b0) v(b1) v(b2) v(b3) v(b4)
.endc
.end
"""


# Before the first REF edges the logic's outputs may be X, which the bridge
# puts at VDD / 2: edges of the controls count from here on.
T_DEFINED = 20e-9


def logic_edges(t, x, v, rising=True):
    """Edges of one of the logic's outputs, once its values are defined."""
    e = crossings(t, x, v / 2, rising)
    return e[e > T_DEFINED]


def judge_lock(corner, w, band):
    """The lock deck's figures (specification, Figures, loop)."""
    v = corner.vdd
    target = F_REF * N_LOOP
    t = w["time"]
    t_end = t[-1]
    ref = crossings(t, w["v(ref)"], v / 2)
    fb = crossings(t, w["v(fb)"], v / 2)
    out = crossings(t, w["v(clk_out)"], v / 2)
    lock_hi = w["v(lock)"] > v / 2
    rises, falls, close = (logic_edges(t, w[name], v, rising) for name, rising in
                           (("v(lock)", True), ("v(lock)", False), ("v(cp_en)", True)))
    bits = [w[f"v(b{k})"][-1] > v / 2 for k in range(5)]
    print(f"lock_deck_us = {t_end * 1e6:.4f}")
    print(f"lock_band_end = {sum(b << k for k, b in enumerate(bits))}")
    if len(close):
        print(f"close_us = {close[0] * 1e6:.4f}")
    else:
        print("# the logic never raised cp_en: the loop never closed")
    if len(rises):
        print(f"lock_rise_us = {rises[0] * 1e6:.4f}")
    print(f"lock_falls = {len(falls)}")
    win = (t_end - JUDGED, t_end)
    sel = (t >= win[0]) & (t <= win[1])
    lock_flag = int(t_end >= JUDGED + 1e-6 and bool(np.all(lock_hi[sel])))
    r, theta = pair_edges(ref, fb, *win)
    o = out[(out >= win[0]) & (out <= win[1])]
    f_out = (len(o) - 1) / (o[-1] - o[0]) if len(o) > 2 else 0.0
    locked = int(abs(f_out / target - 1) <= 1e-3 and np.all(np.abs(theta) <= 1e-9))
    print(f"freq_mhz = {f_out / 1e6:.4f}")
    print(f"phase_err_max_ns = {np.max(np.abs(theta)) * 1e9:.4f}")
    print(f"locked = {locked}")
    print(f"lock_flag = {lock_flag}")
    # With LOCK high: cycle slips, and FB periods that hold other than N output cycles.
    errors, fb_periods = 0, 0
    if len(rises):
        spans = list(zip(rises, list(falls[falls > rises[0]]) + [t_end]))
        for a, b in spans:
            fb_in = fb[(fb >= a) & (fb <= b)]
            if len(fb_in) >= 2:
                counts = np.histogram(out, bins=fb_in)[0]
                errors += int(np.sum(counts != N_LOOP))
                fb_periods += len(counts)
            ref_in = ref[(ref >= a) & (ref <= b)]
            if len(ref_in) >= 2:
                _, th = pair_edges(ref, fb, a, b)
                errors += int(np.sum(np.abs(th) >= SLIP))
    print(f"fb_periods_judged = {fb_periods}")
    if len(rises):
        print(f"count_errors = {errors}")
    else:
        print("# LOCK never rose: nothing is counted with LOCK high, so count_errors is not printed and its row fails as missing")
    print(f"static_phase_ps = {abs(np.mean(theta)) * 1e12:.3f}")
    print(f"spur_dbc = {spur(t, w['v(clk_out)'], win, target):.2f}")
    power = -np.trapezoid(w["i(vdd)"][sel], t[sel]) / (win[1] - win[0]) * v
    print(f"power_mw = {power * 1e3:.3f}")
    # Plot data: theta, Vctr and LOCK from closing on (review L5).
    t0 = close[0] if len(close) else 0.0
    r_all, theta_all = pair_edges(ref, fb, t0, t_end)
    np.savetxt(corner.dir / "lock.csv",
               np.column_stack([r_all, theta_all, np.interp(r_all, t, w["v(vctr)"]),
                                np.interp(r_all, t, w["v(lock)"]) > v / 2]),
               delimiter=",", fmt="%.6e",
               header=f"lock deck, start band {band}, corner {corner.name}, closed at {t0:.6e} s; "
                      "t_ref_s, theta_s, vctr_v, lock")


# ---------------------------------------------------------------- the step deck

def ref_pwl(v, t_stop, t_step, step, rise=50e-12):
    """A 25 MHz reference whose edges move late by `step` from t_step on (none if t_step is None)."""
    points, period, k = ["0 0"], 1 / F_REF, 0
    while True:
        t0 = 5e-9 + k * period
        if t0 > t_stop:
            break
        if t_step is not None and t0 >= t_step:
            t0 += step
        points += [f"{t0:.6e} 0", f"{t0 + rise:.6e} {v}", f"{t0 + period / 2:.6e} {v}", f"{t0 + period / 2 + rise:.6e} 0"]
        k += 1
    return "pwl(" + " ".join(points) + ")"


def closing_time(t=0.05e-6):
    """A closing instant 0.3 ns after a reference rising edge, as the logic's flops would."""
    return 5e-9 + round((t - 5e-9) * F_REF) / F_REF + 0.3e-9


def step_deck(corner, band, v_start, t_step, t_stop, phase_step):
    """Deck (b): closed at the band's lock voltage, a reference phase step at t_step."""
    v = corner.vdd
    target = F_REF * N_LOOP
    t_close = closing_time()
    p = N_LOOP - 16
    bits = "\n".join([f"vb{k} b{k} 0 {v if band >> k & 1 else 0}" for k in range(5)]
                     + [f"vp{k} p{k} 0 {v if p >> k & 1 else 0}" for k in range(4)]
                     + [f"vn{k} n{k} 0 {v if N_LOOP >> k & 1 else 0}" for k in range(5)])
    rise = t_close + 50e-12
    return f"""* ZARIN step deck: N = {N_LOOP}, band {band}, corner {corner.name}
{corner.includes()}
* KLU: a quarter less time a step than the default solver on this deck.
.options method=trap klu
vdd vdd 0 {v}
ven bias_en 0 {v}
vref ref 0 {ref_pwl(v, t_stop, t_step, phase_step)}
* Fixed controls, as the logic holds them in lock: the start band from this
* bench's direct oscillator runs, p = N - 16, n = N, and the closing of the
* loop on a reference edge (mmd_rst and park fall, cp_en rises).
{bits}
vrst mmd_rst 0 pwl(0 {v} {t_close:.6e} {v} {rise:.6e} 0)
vcpen cp_en 0 pwl(0 0 {t_close:.6e} 0 {rise:.6e} {v})
vpark park 0 pwl(0 {v} {t_close:.6e} {v} {rise:.6e} 0)
vparkb parkb 0 pwl(0 0 {t_close:.6e} 0 {rise:.6e} {v})
xtop vdd 0 bias_en ref clk_out fb up_late dn_late lo hi b0 b1 b2 b3 b4 p0 p1 p2 p3
+ n0 n1 n2 n3 n4 mmd_rst cp_en park parkb vctr vc zarin_top
cload clk_out 0 {C_LOAD}
* The ring's operating point is a symmetric balance: a kick starts it.
.ic v(vctr)={v_start:.4f} v(vc)={v_start:.4f} {"" if "vco" in corner.behavioural else "v(xtop.xvco.op)=0.8 v(xtop.xvco.on)=0"}
.tran {1 / (target * 50):.4e} {t_stop:.6e} 0 {1 / (target * 50):.4e}
.control
set num_threads=1
set filetype=binary
* Only what the bench reads is kept (memory).
save v(ref) v(fb) v(vctr) v(vc)
run
write step.raw v(ref) v(fb) v(vctr) v(vc)
.endc
.end
"""


def locked_part(t_step, t_close):
    """The locked part before the step whose mean theta is the loop's own static
    phase error: from 1 us after closing, the last 1.5 us before the step. The
    same span for the step deck, the model at its edges, and the model's own
    predicted settling."""
    return max(t_close + 1e-6, t_step - 1.5e-6), t_step


def step_figures(r, theta, t_step, t_end, static):
    """Peak, overshoot and settling of theta after the step (specification,
    Figures, loop; review L1, L2, L9). `static` is the loop's own static phase
    error, the mean theta over the locked part before the step. Settled only
    if the run holds, after the last edge outside the band, at least 0.5 us and
    a quarter of the settling time inside it; else settle is None."""
    after = r >= t_step
    ra, ta = r[after], theta[after]
    if len(ra) < 2:
        raise BenchError("no edges after the phase step")
    dev = ta - static
    peak = float(np.max(np.abs(ta)))
    sign = np.sign(dev[0])
    overshoot = float(max(0.0, np.max(-sign * dev)))
    outside = np.nonzero(np.abs(dev) > SETTLE_BAND)[0]
    settle = float(ra[outside[-1]] - t_step) if len(outside) else 0.0
    tail = t_end - (ra[outside[-1]] if len(outside) else t_step)
    settled = tail >= max(0.5e-6, 0.25 * settle)
    return dict(peak=peak, overshoot=overshoot, settle=settle if settled else None, tail=tail)


def judge_step(corner, w, t_step, phase_step):
    v = corner.vdd
    t = w["time"]
    ref = crossings(t, w["v(ref)"], v / 2)
    fb = crossings(t, w["v(fb)"], v / 2)
    lo, hi = locked_part(t_step, closing_time())
    rb, thb = pair_edges(ref, fb, lo, hi - 1e-12)
    static = float(np.mean(thb))
    step_locked = int(np.all(np.abs(thb) <= 1e-9))
    print(f"step_locked_before = {step_locked}")
    print(f"step_static_phase_ps = {static * 1e12:.3f}")
    r, theta = pair_edges(ref, fb, lo, t[-1])
    fig = step_figures(r, theta, t_step, t[-1], static)
    print(f"step_peak_ns = {fig['peak'] * 1e9:.4f}")
    print(f"step_overshoot_ns = {fig['overshoot'] * 1e9:.4f}")
    print(f"step_tail_us = {fig['tail'] * 1e6:.4f}")
    print(f"step_settled = {int(fig['settle'] is not None)}")
    if fig["settle"] is not None:
        print(f"step_settle_us = {fig['settle'] * 1e6:.4f}")
    else:
        print("# the step deck ended before theta settled within 100 ps of its static phase error: no settling time")
    return r, theta, static, fig, step_locked


# ---------------------------------------------------------------- the model beside it

def model_available():
    """The model's parts this bench needs: model/loop.py (MODEL), bench/blocks.py
    (BLOCKS) and bench/osc.py's osc_table and trip_points (OSC). Returns the
    reason it cannot run, or None."""
    sys.path.insert(0, str(ROOT))
    missing = []
    for name, where in (("model.loop", ROOT / "model/loop.py"), ("blocks", ROOT / "bench/blocks.py"),
                        ("osc", ROOT / "bench/osc.py")):
        if not where.exists():
            missing.append(str(where.relative_to(ROOT)))
    return ("not built yet: " + ", ".join(missing)) if missing else None


# The start band's curve for the model: Vctr points (fractions of VDD) from
# below VL to above VH, a step of at most 0.07 VDD (about 30-40 MHz of the
# band at 775 MHz) through the window, where the step and the acquisition from
# VM run. Each point is a direct oscillator run of about 1.6 us (2 minutes of
# CPU): seven points in two runs side by side.
MODEL_V = [0.28, 0.35, 0.42, 0.48, 0.55, 0.62, 0.68]


def model_params(corner, band):
    """The model's LoopParams from this run's transistor figures (interfaces:
    BLOCKS' measure, OSC's trip_points and direct_f).

    The step and the lock-from-VM runs hold the start band fixed, so only its
    curve f(Vctr) is measured here, by direct oscillator runs at the corner
    (two ngspice runs of the MODEL_V points, where OSC's osc_table runs all 32
    bands): every row of f_table holds that band's measured curve, and the
    notes say so. A run that hopped bands would need osc_table."""
    import blocks
    import osc
    from model.params import LoopParams
    v_grid = np.array(MODEL_V) * corner.vdd
    halves = [list(v_grid[0::2]), list(v_grid[1::2])]

    def curve(k):
        # OSC's direct runs, shortened to 40 cycles at 50 points a cycle
        # (tool notes) after its settling time.
        return osc.direct_f(corner, corner.temp, [(band, float(vc)) for vc in halves[k]], cycles=40, steps=50,
                            tag=f"direct_{k}")

    # Two at a time: the decks run beside these, and the model's figures are
    # only compared after the decks end.
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(curve, k) for k in (0, 1)]
        trips = pool.submit(osc.trip_points, corner, corner.temp, tag="model_trip")
        measured = pool.submit(blocks.measure, corner)
        f_half = [r.result() for r in runs]
        trips, fig = trips.result(), measured.result()
    f_band = np.empty(len(v_grid))
    f_band[0::2], f_band[1::2] = f_half
    for vc, f in zip(v_grid, f_band):
        print(f"model_f_b{band}_{vc:.3f}v_mhz = {f / 1e6:.3f}")
    notes = dict(fig.pop("notes", {}))
    notes["f_table"] = (f"band {band} measured at {corner.name}, {corner.temp:g} C by OSC's direct_f (40 cycles, "
                        f"50 points a cycle) in this run; every row holds that curve, read only at band {band}")
    notes["trip"] = "trip_points at the corner, this run (model_trip.log)"
    fields = {k: fig[k] for k in ("cp_v", "i_up", "i_dn", "q_lock", "i_leak", "t_rst", "skew", "t_dead",
                                  "tau_late", "t_div", "r", "c", "cx", "vm", "t_park", "t_bias")}
    return LoopParams(source=f"measured: corner {corner.name}, loop bench run {corner.dir}", vdd=corner.vdd,
                      temps=np.array([corner.temp]), v_grid=v_grid,
                      f_table=np.tile(f_band, (1, 32, 1)), temp_nominal=corner.temp,
                      vl_fall=trips["vl_fall"], vl_rise=trips["vl_rise"], vh_rise=trips["vh_rise"],
                      vh_fall=trips["vh_fall"], t_cmp=trips["t_cmp"], notes=notes, **fields)


# The transistor step deck closes 0.3 ns after the REF edge at 45 ns and its
# divider's first FB edge pairs with the REF edge at 85 ns; the model's
# step_response starts its divider at 0 and pairs its first FB edge with the
# REF edge at 40 ns. Model time = deck time - MODEL_OFFSET.
MODEL_OFFSET = 45e-9
LOCK_CYCLES = 64


def model_step(params, band, v_start, r, t_step, t_end, phase_step):
    """theta_k of the model closed at v_start in the same band, at the same
    closing instant and with the same 2 ns step, at the transistor deck's REF
    edges r."""
    from model import loop as model_loop
    rec = model_loop.step_response(params, N_LOOP, band, v_start, step_s=phase_step,
                                   t_step=t_step - MODEL_OFFSET, t_after=t_end - t_step)
    t_m = np.asarray(rec["t_ref"]) + MODEL_OFFSET
    th_m = np.asarray(rec["theta"])
    k = np.rint((r - t_m[0]) * F_REF).astype(int)
    if k.min() < 0 or k.max() >= len(t_m) or np.max(np.abs(t_m[k] - r)) > 1e-9 + abs(phase_step):
        raise BenchError("the model's REF edges do not line up with the step deck's")
    return th_m[k]


# The model's own prediction of the settling: closed at its lock voltage, the
# step 8 us later, when its closing transient is long over (the model costs
# little), and 12 us after it.
MODEL_PRED_STEP, MODEL_PRED_AFTER = 8e-6, 12e-6


def model_predictions(params, band):
    """The model's predicted settling after the 2 ns step (its own step response,
    closed at its lock voltage, the step once settled, run long), and its
    predicted LOCK time in the lock deck: the loop closed at VM in the start
    band (the park's end), until 64 consecutive REF cycles with up_late and
    dn_late both low. lock_s counts from the closing."""
    from model import loop as model_loop
    from model.state import EV_UPL, EV_DNL
    period = 1 / F_REF
    rec = model_loop.step_response(params, N_LOOP, band, lock_voltage_model(params, band),
                                   step_s=2e-9, t_step=MODEL_PRED_STEP, t_after=MODEL_PRED_AFTER)
    t_ref, th = np.asarray(rec["t_ref"]), np.asarray(rec["theta"])
    lo, hi = locked_part(MODEL_PRED_STEP, 0.0)
    static = float(np.mean(th[(t_ref >= lo) & (t_ref < hi)]))
    fig = step_figures(t_ref, th, MODEL_PRED_STEP, t_ref[-1], static)
    if fig["settle"] is None:
        raise BenchError(f"the model does not settle within {MODEL_PRED_AFTER * 1e6:g} us of the step "
                         f"(static phase error before it {static * 1e12:.1f} ps, theta at the end "
                         f"{th[-1] * 1e12:.1f} ps)")
    loop = model_loop.EdgeLoop(params, N_LOOP, band, params.vm, params.vm)
    clean, t_acq = 0, None
    for k in range(1, round(20e-6 / period)):
        events = loop.run(k * period + 0.9 * period, k * period)
        late = events[(events[:, 0] == EV_UPL) | (events[:, 0] == EV_DNL), 2]
        clean = clean + 1 if not np.any(late > 0.5) else 0
        if clean >= LOCK_CYCLES:
            t_acq = k * period
            break
    if t_acq is None:
        raise BenchError("the model does not lock from VM within 20 us: no LOCK time to compare with the deck's")
    return dict(settle_s=fig["settle"], lock_s=t_acq)


def lock_voltage_model(params, band):
    """Vctr at which the model's table puts the band at 775 MHz, where the model
    closes for its predicted settling and for the step beside the step deck
    (the decks close at the transistor ring's); VM if the band does not reach it."""
    from model.osc import Osc
    v = Osc(params).lock_voltage(band, F_REF * N_LOOP, params.temp_nominal)
    return params.vm if v is None else v


# ---------------------------------------------------------------- the bench

def run(corner, args):
    v = corner.vdd
    target = F_REF * N_LOOP
    decks = set(args.decks.split(","))
    if args.corners and corner.name not in args.corners.split(","):
        # An explicit failure, never a skip: the rows of this bench fail at
        # this corner and stand in signoff/pending with the reason.
        raise BenchError(f"the loop bench was told to run at {args.corners} only (its --corners, for design "
                         f"runs): at {corner.name} its decks are not run")
    began = time.time()
    if args.band is None:
        band, f_vm = pick_band(corner, target)
    else:
        band, f_vm = args.band, osc_frequency(corner, args.band, VM, f"b{args.band}_vm")
    v_start, f_taps = lock_voltage(corner, band, f_vm, target)
    print(f"band = {band}")
    for tap, f in zip(("vl", "vm", "vh"), f_taps):
        print(f"band_f_{tap}_mhz = {f / 1e6:.3f}")
    if v_start is None:
        # The band's window does not hold the target: the step deck starts at
        # VM, as a sequencer would close it, and the figures say what follows.
        v_start = VM * v
    print(f"v_start = {v_start:.4f}")
    print(f"band_pick_s = {time.time() - began:.1f}")

    # Both decks start now, side by side, beside the model's measurement. The
    # lock deck ends by itself once LOCK has been high for the judged 2 us and
    # 0.2 us more (the wrapper's done bit), so its length needs no prediction;
    # LOCK_DECK_US only caps a loop that never locks. The step deck runs a
    # fixed length (STEP_AT_US, STEP_AFTER_US). The model's LOCK time and
    # settling are compared with the decks' after the run.
    phase_step = args.phase_step * 1e-9
    t_step = args.step_at * 1e-6
    step_stop = (args.step_stop if args.step_stop is not None else args.step_at + STEP_AFTER_US) * 1e-6
    timing = {}

    def one(deck, name):
        start = time.time()
        text = ngspice(corner, deck, name)
        timing[name] = time.time() - start
        return text

    cpu0 = os.times()
    t_decks = time.time()
    pool = ThreadPoolExecutor(2)
    futures = {}
    if "lock" in decks:
        lock_stop = (args.lock_stop or LOCK_DECK_US) * 1e-6
        vvp = build_logic(corner, band, args.rtl or ROOT / "rtl")
        futures["lock"] = pool.submit(one, lock_deck(corner, band, vvp, lock_stop), "lock")
    if "step" in decks:
        futures["step"] = pool.submit(one, step_deck(corner, band, v_start, t_step, step_stop, phase_step), "step")

    # The model, fed by this run's block figures, beside the decks.
    reason = model_available()
    params, predicted, model_error = None, None, None
    if args.model == "plan":
        from model.params import plan_params
        params = plan_params(corner.vdd)
        print("# the model runs on the architecture's plan values (--model plan): a design run, no sign-off figure")
    elif args.model == "none":
        reason = "left out (--model none: a design run)"
    elif reason is None:
        t0 = time.time()
        # The model's inputs (ngspice runs started from this thread) yield to
        # the decks, the bench's longest runs: on Linux the nice value is a
        # thread's own, and the threads and processes started from here on
        # inherit it; the decks' two threads were started above at the
        # bench's own priority. Only the scheduling changes, no figure.
        os.nice(5)
        try:
            params = model_params(corner, band)
        except Exception as error:       # the decks still run; the bench fails at its end
            model_error = f"the model's inputs could not be measured: {type(error).__name__}: {error}"
        print(f"model_params_s = {time.time() - t0:.1f}")
    if params is not None:
        t0 = time.time()
        try:
            predicted = model_predictions(params, band)
        except Exception as error:
            model_error = f"the model's predictions failed: {type(error).__name__}: {error}"
            params = None
        print(f"model_predict_s = {time.time() - t0:.1f}")
    if predicted:
        print(f"model_lock_from_close_pred_us = {predicted['lock_s'] * 1e6:.4f}")
        print(f"model_settle_pred_us = {predicted['settle_s'] * 1e6:.4f}")
    elif model_error:
        print(f"# {model_error}: the comparison is not made, and the bench fails at its end")
    else:
        print(f"# model {reason}: no comparison")

    failures = []
    for name, fut in futures.items():
        try:
            fut.result()
        except BenchError as error:
            failures.append(str(error))
    pool.shutdown()
    cpu1 = os.times()
    if failures:
        raise BenchError("; ".join(failures))
    child_cpu = (cpu1.children_user + cpu1.children_system) - (cpu0.children_user + cpu0.children_system)
    print(f"decks_wall_s = {time.time() - t_decks:.1f}")
    print(f"decks_cpu_s = {child_cpu:.1f}")
    for name in futures:
        print(f"{name}_deck_wall_s = {timing[name]:.1f}")

    if "lock" in futures:
        w = read_raw(corner.dir / "lock.raw")
        print(f"lock_deck_s_per_ns = {timing['lock'] / (w['time'][-1] * 1e9):.4f}")
        judge_lock(corner, w, band)
        if predicted:
            rises = logic_edges(w["time"], w["v(lock)"], v)
            close = logic_edges(w["time"], w["v(cp_en)"], v)
            if len(rises) and len(close):
                print(f"lock_vs_model_us = {(rises[0] - close[0] - predicted['lock_s']) * 1e6:.4f}")
    if "step" in futures:
        w = read_raw(corner.dir / "step.raw")
        print(f"step_deck_s_per_ns = {timing['step'] / (w['time'][-1] * 1e9):.4f}")
        r, theta, static, fig, step_locked = judge_step(corner, w, t_step, phase_step)
        if params is not None:
            try:
                compare_model(corner, params, band, v_start, r, theta, t_step, w["time"][-1], phase_step, fig,
                              predicted["settle_s"] if predicted else None)
            except Exception as error:
                model_error = f"the model's step response failed: {type(error).__name__}: {error}"
    print(f"bench_wall_s = {time.time() - began:.1f}")
    if model_error:
        # The transistor figures above stand; the model's part could not run,
        # and a check that can't run fails (exit 1).
        raise BenchError(model_error)


def compare_model(corner, params, band, v_start, r, theta, t_step, t_end, phase_step, fig, settle_pred=None):
    """The model's step response beside the transistor loop's (review L1, L2, L9).
    settle_pred is the model's predicted settling: the settling is compared only
    if the deck held at least 1.5 x it after the step (review L9).

    The step is one "in the locked loop" (specification, Figures, loop), so
    each loop closes at its own lock voltage: the deck at v_start, where the
    direct oscillator runs put the band at 775 MHz, the model where its table
    does. Closed at the deck's v_start instead, the model starts up to 43 mV
    off its own lock (ss, design run of 2026-12-21) and is still acquiring in
    the locked part before the step, which its static phase error is taken
    over (docs/failures/loop-step-before-settled.md)."""
    v_model = lock_voltage_model(params, band)
    print(f"model_v_close = {v_model:.4f}")
    th_m = model_step(params, band, v_model, r, t_step, t_end, phase_step)
    lo, hi = locked_part(t_step, closing_time())
    static_m = float(np.mean(th_m[(r >= lo) & (r < hi)]))
    print(f"model_static_phase_ps = {static_m * 1e12:.3f}")
    mfig = step_figures(r, th_m, t_step, t_end, static_m)
    print(f"model_step_peak_ns = {mfig['peak'] * 1e9:.4f}")
    print(f"model_step_overshoot_ns = {mfig['overshoot'] * 1e9:.4f}")
    if mfig["settle"] is not None:
        print(f"model_step_settle_us = {mfig['settle'] * 1e6:.4f}")
    print("# theta after the step, ns: t_ref_us transistor model")
    for tk, a, b in zip(r[r >= t_step - 2 / F_REF], theta[r >= t_step - 2 / F_REF], th_m[r >= t_step - 2 / F_REF]):
        print(f"#   {tk * 1e6:9.4f} {a * 1e9:9.4f} {b * 1e9:9.4f}")
    np.savetxt(corner.dir / "step.csv", np.column_stack([r, theta, th_m]), delimiter=",", fmt="%.6e",
               header=f"step deck, band {band}, corner {corner.name}, {phase_step * 1e9:g} ns step at "
                      f"t_step = {t_step:.6e} s, the deck closed at {v_start:.4f} V and the model at "
                      f"{v_model:.4f} V; t_ref_s, theta_transistor_s, theta_model_s")
    pct = lambda m, x: 100 * abs(m - x) / x
    print(f"model_peak_err_pct = {pct(mfig['peak'], fig['peak']):.2f}")
    if fig["overshoot"] > 0:
        print(f"model_overshoot_err_pct = {pct(mfig['overshoot'], fig['overshoot']):.2f}")
    else:
        print("# the transistor loop shows no overshoot: model_overshoot_err_pct has no reference")
    held = t_end - t_step
    if settle_pred is not None and held < 1.5 * settle_pred:
        print(f"# the step deck held {held * 1e6:.3f} us after the step, less than 1.5 x the model's "
              f"predicted settling ({settle_pred * 1e6:.3f} us): model_settle_err_pct is not "
              "printed and its row fails as missing")
    elif fig["settle"] is not None and mfig["settle"] is not None and fig["settle"] > 0:
        print(f"model_settle_err_pct = {pct(mfig['settle'], fig['settle']):.2f}")
    else:
        print("# no settling time on one side: model_settle_err_pct is not printed and its row fails as missing")


def spur(t, v, win, carrier):
    """The larger reference sideband against the carrier, dBc, from the output's
    spectrum over the window (uniformly resampled, Blackman-Harris window)."""
    dt = 1 / (carrier * 64)
    tu = np.arange(win[0], win[1], dt)
    x = np.interp(tu, t, v)
    x = x - x.mean()
    n = len(x)
    k = np.arange(n)
    w = 0.35875 - 0.48829 * np.cos(2 * np.pi * k / n) + 0.14128 * np.cos(4 * np.pi * k / n) - 0.01168 * np.cos(6 * np.pi * k / n)
    spectrum = np.abs(np.fft.rfft(x * w))
    freq = np.fft.rfftfreq(n, dt)

    def peak(f):
        sel = np.abs(freq - f) <= 4 / (win[1] - win[0])
        return spectrum[sel].max()

    return 20 * np.log10(max(peak(carrier - F_REF), peak(carrier + F_REF)) / peak(carrier))
