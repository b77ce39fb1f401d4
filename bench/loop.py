"""Mode loop of ZARIN's command bench: the whole transistor loop at N = 31
(specification, section Figures, loop)."""

import re

import numpy as np

from deck import (BenchError, F_REF, N_LOOP, VL, VM, VH, C_LOAD, crossings, ngspice,
                  pair_edges, read_raw)


def add_arguments(parser):
    parser.add_argument("--band", type=int, help="skip the band search and close at this band (0..31)")
    parser.add_argument("--close", type=float, default=0.05, help="loop closing time, us")
    parser.add_argument("--step", type=float, default=3.5, help="time of the reference phase step, us")
    parser.add_argument("--phase-step", type=float, default=2.0, help="reference phase step, ns")
    parser.add_argument("--stop", type=float, default=5.0, help="end of the transient, us")


def check_arguments(parser, args):
    if args.band is not None and not 0 <= args.band <= 31:
        parser.error(f"--band {args.band} is outside 0..31")
    if not args.close + 2 <= args.step < args.stop:
        parser.error("the loop needs close + 2 us <= step < stop")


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


# ---------------------------------------------------------------- the loop

def ref_pwl(v, t_stop, t_step, step, rise=50e-12):
    """A 25 MHz reference whose edges move late by `step` from t_step on."""
    points, period, k = ["0 0"], 1 / F_REF, 0
    while True:
        t0 = 5e-9 + k * period
        if t0 > t_stop:
            break
        if t0 >= t_step:
            t0 += step
        points += [f"{t0:.6e} 0", f"{t0 + rise:.6e} {v}", f"{t0 + period / 2:.6e} {v}", f"{t0 + period / 2 + rise:.6e} 0"]
        k += 1
    return "pwl(" + " ".join(points) + ")"


def lock_voltage(corner, band, f_vm, target):
    """Vctr at which the band runs at the target, from the band's frequency at
    VL, VM and VH (a parabola through the three points), and those frequencies."""
    taps = np.array([VL, VM, VH]) * corner.vdd
    f = np.array([osc_frequency(corner, band, VL, f"b{band}_vl"), f_vm, osc_frequency(corner, band, VH, f"b{band}_vh")])
    if not f[0] <= target <= f[2]:
        return None, f
    fine = np.linspace(taps[0], taps[2], 2001)
    curve = np.polyval(np.polyfit(taps, f, 2), fine)
    return float(fine[np.argmin(np.abs(curve - target))]), f


def run(corner, args):
    v = corner.vdd
    target = F_REF * N_LOOP
    if args.band is None:
        band, f_vm = pick_band(corner, target)
    else:
        band, f_vm = args.band, osc_frequency(corner, args.band, VM, f"b{args.band}_vm")
    v_start, f_taps = lock_voltage(corner, band, f_vm, target)
    print(f"band = {band}")
    for tap, f in zip(("vl", "vm", "vh"), f_taps):
        print(f"band_f_{tap}_mhz = {f / 1e6:.3f}")
    if v_start is None:
        # The band's window does not hold the target: the loop starts at VM,
        # as a sequencer would close it, and the figures say what follows.
        v_start = VM * v
    print(f"v_start = {v_start:.4f}")
    t_close, t_step, t_stop = args.close * 1e-6, args.step * 1e-6, args.stop * 1e-6
    # The closing instant follows a reference rising edge by 0.3 ns, as the
    # logic's flops would (reference edges at 5 ns + k / 25 MHz).
    t_close = 5e-9 + round((t_close - 5e-9) * F_REF) / F_REF + 0.3e-9
    p = N_LOOP - 16
    bits = "\n".join([f"vb{k} b{k} 0 {v if band >> k & 1 else 0}" for k in range(5)]
                     + [f"vp{k} p{k} 0 {v if p >> k & 1 else 0}" for k in range(4)]
                     + [f"vn{k} n{k} 0 {v if N_LOOP >> k & 1 else 0}" for k in range(5)])
    rise = t_close + 50e-12
    deck = f"""* ZARIN loop deck: N = {N_LOOP}, band {band}, corner {corner.name}
{corner.includes()}
* KLU: a quarter less time a step than the default solver on this deck.
.options method=trap klu
vdd vdd 0 {v}
ven bias_en 0 {v}
vref ref 0 {ref_pwl(v, t_stop, t_step, args.phase_step * 1e-9)}
* Until the logic exists, these sources stand in for its outputs: the band
* that this bench's own search picked, p = N - 16, n = N, and the closing of
* the loop on a reference edge (mmd_rst and park fall, cp_en rises).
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
run
write loop.raw v(ref) v(fb) v(clk_out) v(vctr) v(vc) i(vdd) v(lo) v(hi) v(up_late) v(dn_late)
.endc
.end
"""
    ngspice(corner, deck, "loop")
    w = read_raw(corner.dir / "loop.raw")
    t = w["time"]
    ref = crossings(t, w["v(ref)"], v / 2)
    fb = crossings(t, w["v(fb)"], v / 2)
    out = crossings(t, w["v(clk_out)"], v / 2)
    win = (t_step - 2e-6, t_step)
    r, theta = pair_edges(ref, fb, *win)
    o = out[(out >= win[0]) & (out <= win[1])]
    f_out = (len(o) - 1) / (o[-1] - o[0]) if len(o) > 2 else 0.0
    locked = int(abs(f_out / target - 1) <= 1e-3 and np.all(np.abs(theta) <= 1e-9))
    print(f"freq_mhz = {f_out / 1e6:.4f}")
    print(f"phase_err_max_ns = {np.max(np.abs(theta)) * 1e9:.4f}")
    print(f"locked = {locked}")
    print(f"static_phase_ps = {abs(np.mean(theta)) * 1e12:.3f}")
    print(f"spur_dbc = {spur(t, w['v(clk_out)'], win, target):.2f}")
    sel = (t >= win[0]) & (t <= win[1])
    power = -np.trapezoid(w["i(vdd)"][sel], t[sel]) / (win[1] - win[0]) * v
    print(f"power_mw = {power * 1e3:.3f}")
    # After the step: the transistor loop's own step response, for the model's
    # comparison once the model exists.
    r2, theta2 = pair_edges(ref, fb, t_step - 1 / F_REF, t_stop)
    after = r2 >= t_step
    peak = np.max(np.abs(theta2[after]))
    outside = np.nonzero(np.abs(theta2[after]) > 100e-12)[0]
    settle = (r2[after][outside[-1]] - t_step) if len(outside) else 0.0
    print(f"step_peak_ns = {peak * 1e9:.4f}")
    print(f"step_settle_us = {settle * 1e6:.4f}")
    r_all, theta_all = pair_edges(ref, fb, t_close, t_stop)
    np.savetxt(corner.dir / "lock.csv", np.column_stack([r_all, theta_all, np.interp(r_all, t, w["v(vctr)"])]),
               delimiter=",", header=f"band {band}, corner {corner.name}; t_ref_s, theta_s, vctr_v", fmt="%.6e")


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
