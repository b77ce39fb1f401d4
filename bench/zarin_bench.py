#!/usr/bin/env python3
"""ZARIN's command bench: builds its own ngspice decks from the corner's header
and the blocks' netlist, runs them, and prints `name = number` figures.

    zarin_bench.py loop      the whole transistor loop at N = 31 (specification,
                             section Figures, loop)

Under signoff the corner comes from $SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_DIR and $SIGNOFF_VDD. Run by hand (`--standalone`), it writes a
typical-corner header from the kit under $PDK_ROOT and reads the blocks from
analog/. `--behavioural pfd,cp,...` (or `all`) swaps the named blocks for their
stand-ins in bench/behavioural/, for closing the loop before the transistor
blocks exist; a run with stand-ins is a design run, never a sign-off figure.

Every figure is computed in this run from this run's simulations; nothing is
cached or read from another bench.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["analog/zarin_vco.spice", "analog/zarin_mmd.spice", "analog/zarin_top.spice"]
STAND_INS = ["bias", "pfd", "cp", "lpf", "vco", "mmd", "obuf", "ladder", "cmp_lo", "cmp_hi"]
# A stand-in at the zarin_vco and zarin_mmd levels replaces these leaves.
LEAVES_OF = {"vco": ["zarin_v2i", "zarin_ring", "zarin_d2s"], "mmd": ["zarin_div23"]}

F_REF = 25e6          # reference (specification)
N_LOOP = 31           # the loop bench runs at 775 MHz
VL, VM, VH = 0.35, 0.48, 0.62   # window taps as fractions of VDD (architecture, Loop plan)
C_LOAD = 100e-15      # output load (specification, Figures, loop)


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- context

class Corner:
    """Where the decks come from and where they run."""

    def __init__(self, args):
        self.behavioural = STAND_INS if args.behavioural == "all" else [b for b in (args.behavioural or "").split(",") if b]
        unknown = [b for b in self.behavioural if b not in STAND_INS]
        if unknown:
            raise BenchError(f"no stand-in for {', '.join(unknown)}; there are: {', '.join(STAND_INS)}")
        if args.standalone:
            self.dir = Path(args.out or ROOT / "build" / "zarin_bench").resolve()
            self.dir.mkdir(parents=True, exist_ok=True)
            self.vdd, self.name = 1.8, "tt"
            pdk = os.environ.get("PDK_ROOT")
            if not pdk or not Path(pdk, "sky130A").is_dir():
                raise BenchError("PDK_ROOT does not hold sky130A; set it to the kit's folder")
            self.header = self.dir / "header.spice"
            self.header.write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                                   ".temp 27\n.param vdd=1.8\n")
            # What signoff's start-up file sets for this kit: HSPICE-compatible
            # parameters, one thread.
            (self.dir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n")
            self.netlist = self.dir / "cells.spice"
            cells = sorted(ROOT.glob("analog/zarin_*.spice"))
            self.netlist.write_text("".join(p.read_text() for p in cells if p.name not in
                                            [Path(level).name for level in LEVELS]))
        else:
            missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(k)]
            if missing:
                raise BenchError(f"{', '.join(missing)} not set: run under signoff, or with --standalone")
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.name = os.environ.get("SIGNOFF_CORNER", "?")
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.cells_text = self._cells()

    def _cells(self):
        """The leaf netlist, less the leaves that a stand-in replaces, plus the stand-ins."""
        text = self.netlist.read_text()
        for block in self.behavioural:
            for leaf in LEAVES_OF.get(block, ["zarin_" + block]):
                text, count = re.subn(rf"(?ims)^\.subckt\s+{leaf}\b.*?^\.ends\b[^\n]*\n?", "", text)
                if count > 1:
                    raise BenchError(f"the netlist has {count} definitions of {leaf}")
        return text

    def includes(self):
        """Deck lines that bring in the models, the leaves and the levels above them."""
        cells = self.dir / "cells_used.spice"
        cells.write_text(self.cells_text)
        lines = [f".include {self.header}", f".include {cells}"]
        for block in self.behavioural:
            lines.append(f".include {ROOT / 'bench/behavioural' / ('zarin_' + block + '.spice')}")
        for level in LEVELS:
            name = Path(level).stem.replace("zarin_", "")
            if name not in self.behavioural:
                lines.append(f".include {ROOT / level}")
        return "\n".join(lines)


def ngspice(corner, deck, name):
    """Run one deck in the corner's folder; raise if ngspice reports any error."""
    path = corner.dir / f"{name}.sp"
    path.write_text(deck)
    log = corner.dir / f"{name}.log"
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", path.name], cwd=corner.dir, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|failed!|Unable to open|non-increasing PWL", line)]
    if code or bad:
        raise BenchError(f"ngspice failed on {path.name} (exit {code}): {bad[0] if bad else 'see ' + str(log)}")
    return text


# ---------------------------------------------------------------- waveforms

def read_raw(path):
    """Vectors of an ngspice binary rawfile (real transient) as a dict of arrays."""
    data = path.read_bytes()
    head, sep, body = data.partition(b"Binary:\n")
    if not sep:
        raise BenchError(f"{path} is not a binary rawfile")
    lines = head.decode().splitlines()
    count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables")))
    points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points")))
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split()[1].lower() for k in range(count)]
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    return {name: values[:, k].copy() for k, name in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times at which v crosses level in one direction, by linear interpolation."""
    above = v >= level
    k = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def pair_edges(ref, fb, start, stop):
    """The detector phase error theta_k = t_fb,k - t_ref,k for the reference edges in
    [start, stop], the k-th feedback edge paired with the k-th reference edge from
    the feedback edge nearest the first reference edge (specification, Figures, loop)."""
    r = ref[(ref >= start) & (ref <= stop)]
    if len(r) < 2 or len(fb) == 0:
        raise BenchError(f"too few edges to pair between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    first = int(np.argmin(np.abs(fb - r[0])))
    f = fb[first:first + len(r)]
    r = r[:len(f)]
    return r, f - r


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
vctr vctr 0 {vctr_fraction * v}
{bits}
xbias vdd 0 en ib_v2i ib_amp ib_cmp ib_d2s iu idac zarin_bias
rload_amp vdd ib_amp 10k
rload_cmp vdd ib_cmp 10k
riu vdd iu 100k
xvco vdd 0 en vctr ib_v2i idac ib_d2s b0 b1 b2 b3 b4 ck zarin_vco
cck ck 0 20f
* The ring's operating point is a symmetric balance: a kick starts it.
.ic v(xvco.op)=0.8 v(xvco.on)=0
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


def loop(corner, args):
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


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("mode", choices=["loop"])
    parser.add_argument("--standalone", action="store_true", help="typical corner from the kit, blocks from analog/")
    parser.add_argument("--out", help="run folder with --standalone (default build/zarin_bench)")
    parser.add_argument("--behavioural", help="blocks to swap for their stand-ins: a list such as pfd,cp, or all")
    parser.add_argument("--band", type=int, help="skip the band search and close at this band (0..31)")
    parser.add_argument("--close", type=float, default=0.05, help="loop closing time, us")
    parser.add_argument("--step", type=float, default=3.5, help="time of the reference phase step, us")
    parser.add_argument("--phase-step", type=float, default=2.0, help="reference phase step, ns")
    parser.add_argument("--stop", type=float, default=5.0, help="end of the transient, us")
    args = parser.parse_args()
    if args.band is not None and not 0 <= args.band <= 31:
        parser.error(f"--band {args.band} is outside 0..31")
    if not args.close + 2 <= args.step < args.stop:
        parser.error("the loop needs close + 2 us <= step < stop")
    try:
        loop(Corner(args), args)
    except BenchError as error:
        print(f"zarin_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
