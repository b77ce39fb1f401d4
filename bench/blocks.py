#!/usr/bin/env python3
"""BLOCKS: the non-oscillator block figures that feed ZARIN's loop model, measured at
one corner from this run's own ngspice decks, one at a time.

A deck that fails, or a figure that cannot be read from it, raises BenchError; nothing
is cached or read from another bench.
"""

import argparse
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from deck import BenchError, Corner, F_REF, VL, VM, VH, crossings, ngspice, read_raw  # noqa: E402

N_ALL = list(range(16, 32))     # divide ratios; the pump runs at N x Iu (n4..n0 = N)
N_QLOCK = [16, 31]              # q_lock is simulated at these and interpolated linearly in N between
T_REF = 1 / F_REF


# ---------------------------------------------------------------- shared deck parts

def code_sources(tag, n, v):
    """Sources of the pump's code n4..n0 = N (bit k high = VDD), nodes TAG+n0..n4."""
    return "\n".join(f"v{tag}n{k} {tag}n{k} 0 {v if n >> k & 1 else 0}" for k in range(5))


def code_nodes(tag):
    return " ".join(f"{tag}n{k}" for k in range(5))


# each bias output's consumer diode: the loads of bias() and of the settling run
CONSUMER_DIODES = {"v2i": ["w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9"],
                   "amp": ["w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"],
                   "cmp": ["w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16"] * 2,
                   "d2s": ["w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74"],
                   "iu": ["w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16"]}


def bias(tag, en="en", taken=()):
    """zarin_bias with park high (only its currents are wanted), outputs TAG+v2i, amp, cmp,
    d2s, iu, idac; each output that no block takes (not in `taken`) gets its consumer's diode."""
    lines = [f"x{tag}bias vdd 0 {en} vdd {tag}v2i {tag}amp {tag}cmp {tag}d2s {tag}iu {tag}idac zarin_bias"]
    for out, sizes in CONSUMER_DIODES.items():
        if out not in taken:
            for k, size in enumerate(sizes):
                lines.append(f"x{tag}d{out}{k} {tag}{out} {tag}{out} vdd vdd sky130_fd_pr__pfet_01v8 {size}")
    if "idac" not in taken:
        lines.append(f"c{tag}idac {tag}idac 0 1p")
    return "\n".join(lines)


def temp_line(temp):
    """A deck's .temp after the header's (None: the corner's own, no line)."""
    return "" if temp is None else f"\n.temp {temp:g}"


def run_deck(corner, deck, name, notes=None):
    """Run one deck; record its CPU-bound wall time."""
    t0 = time.monotonic()
    log = ngspice(corner, deck, name)
    if notes is not None:
        notes.setdefault("_deck_seconds", {})[name] = time.monotonic() - t0
    return log


def raw(corner, name):
    path = corner.dir / name
    if not path.exists():
        raise BenchError(f"{name} was not written: see the deck's log in {corner.dir}")
    return read_raw(path)


def echoed(log, name, deck):
    """A `name = number` line that a deck echoed."""
    m = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if not m:
        raise BenchError(f"deck {deck} printed no {name}")
    try:
        return float(m[-1])
    except ValueError:
        raise BenchError(f"deck {deck} printed {name} = {m[-1]}, not a number")


def one_edge(t, x, level, rising, after, what):
    e = crossings(t, x, level, rising)
    e = e[e > after]
    if not len(e):
        raise BenchError(f"no {'rising' if rising else 'falling'} edge of {what} after {after * 1e9:.2f} ns")
    return float(e[0])


# ---------------------------------------------------------------- pump currents (DC)

# Vctr grid, fractions of VDD: dense near the rails, where the pump loses compliance
CP_GRID = [0, 0.025, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.975, 1.0]
N_DC = [16, 31]         # pump currents solved at these N; other N linear in N between them


def pump_dc(corner, notes, temp=None):
    """cp_v, i_up, i_dn and i_leak by operating points in one ngspice run, UP held on in
    pump U and DN in pump D; then pump U idles at N = 31 and VM for i_leak. At temp
    (default the corner's own)."""
    # Not a ramp: the pump's current lags Vctr by about 1 us (a step from 1.0 to 1.3 V
    # dips DN at N = 31 from 90.6 to 80 uA for 1 us at tt), and a 4 us ramp misread it
    # by up to 14 % near 1.1-1.4 V. Not every N: each operating point takes gmin stepping
    # in signoff's mode (0.6 to 1.7 s here); the pump is N unit legs, and at tt the line
    # through N = 16 and 31 met a solved N = 24 within 0.03 % inside [VL-0.1, VH+0.1]
    # and within 2.4 % near the rails.
    v = corner.vdd
    cp_v = np.array(CP_GRID) * v
    ctl = []
    for n in N_DC:
        ctl += [f"alter vn{k} dc = {v if n >> k & 1 else 0}" for k in range(5)]
        for j, x in enumerate(cp_v):
            ctl += [f"alter vctr dc = {x:.6g}", "op", "let iu = -i(vmu)", "let id = i(vmd)",
                    f'echo "cp {n} {j} $&iu $&id"']
    deck = f"""* ZARIN blocks: charge-pump currents against Vctr (DC), real bias
{corner.includes()}{temp_line(temp)}
.options reltol=1e-5 klu
vdd vdd 0 {v}
ven en 0 {v}
vctr vctr 0 {VM * v}
{chr(10).join(f"vn{k} n{k} 0 0" for k in range(5))}
* UP held on in pump U (its up and upb from sources, for the idle case at the end)
vuu uu 0 {v}
vuub uub 0 0
{bias("u_", taken=("iu", "amp"))}
xu_cp vdd 0 en uu uub 0 vdd n0 n1 n2 n3 n4 u_iu u_amp u_o zarin_cp
vmu vctr u_o 0
* DN held on in pump D
{bias("d_", taken=("iu", "amp"))}
xd_cp vdd 0 en 0 vdd vdd 0 n0 n1 n2 n3 n4 d_iu d_amp d_o zarin_cp
vmd vctr d_o 0
.control
set num_threads=1
* i(vm.) flows from vctr into the pump's node: < 0 for a current the pump
* pushes into Vctr (UP), > 0 for one it takes out (DN)
{chr(10).join(ctl)}
* leakage: pump U idle at N = 31, Vctr = VM
alter vuu dc = 0
alter vuub dc = {v}
{chr(10).join(f"alter vn{k} dc = {v}" for k in range(5))}
alter vctr dc = {VM * v}
op
let leak = -i(vmu)
echo "leak_vm = $&leak"
.endc
.end
"""
    log = run_deck(corner, deck, "blk_cp", notes)
    got = {}
    for m in re.finditer(r"^cp (\d+) (\d+) (\S+) (\S+)\s*$", log, re.M):
        got[(int(m.group(1)), int(m.group(2)))] = (float(m.group(3)), float(m.group(4)))
    missing = [(n, j) for n in N_DC for j in range(len(cp_v)) if (n, j) not in got]
    if missing:
        raise BenchError(f"blk_cp: no operating point printed for (N, point) {missing[:4]}")
    up_dc = np.array([[got[(n, j)][0] for j in range(len(cp_v))] for n in N_DC])
    dn_dc = np.array([[got[(n, j)][1] for j in range(len(cp_v))] for n in N_DC])
    i_up = np.array([[np.interp(n, N_DC, up_dc[:, j]) for j in range(len(cp_v))] for n in N_ALL])
    i_dn = np.array([[np.interp(n, N_DC, dn_dc[:, j]) for j in range(len(cp_v))] for n in N_ALL])
    i_up, i_dn = np.array(i_up), np.array(i_dn)
    leak = echoed(log, "leak_vm", "blk_cp")
    lo, hi = (VL * v - 0.1), (VH * v + 0.1)
    win = (cp_v >= lo - 1e-9) & (cp_v <= hi + 1e-9)
    mm = 200 * np.abs(i_up - i_dn) / np.maximum(i_up + i_dn, 1e-12)
    notes["cp"] = (f"deck blk_cp: operating points, UP or DN held on, zarin_bias per pump, {len(cp_v)} Vctr points "
                   f"0..{v:g} V, N = {', '.join(map(str, N_DC))} (others linear in N); mismatch max {mm[:, win].max():.2f} % over "
                   f"[VL-0.1, VH+0.1]; i_up(N=31, VM) {np.interp(VM * v, cp_v, i_up[-1]) * 1e6:.2f} uA, "
                   f"i_dn(N=31, VM) {np.interp(VM * v, cp_v, i_dn[-1]) * 1e6:.2f} uA")
    if min(i_up[:, win].min(), i_dn[:, win].min()) <= 0:
        raise BenchError("blk_cp: a pump current is zero or against its own direction inside [VL-0.1, VH+0.1]")
    neg = min(i_up.min(), i_dn.min())
    if neg < 0:
        # at a rail, where the pump has no compliance left, a small reverse current
        # is real; the model takes magnitudes, so it is set to 0 and said here
        notes["cp"] += (f"; {int((i_up < 0).sum() + (i_dn < 0).sum())} points at a rail read down to "
                        f"{neg * 1e12:.1f} pA (reverse), set to 0")
        i_up, i_dn = np.maximum(i_up, 0.0), np.maximum(i_dn, 0.0)
    notes["i_leak"] = (f"deck blk_cp: operating point, pump idle at N = 31 (en high, UP and DN off), "
                       f"Vctr = VM: {leak * 1e12:.3f} pA into Vctr")
    return cp_v, i_up, i_dn, leak


# ---------------------------------------------------------------- detector and pump at lock

DEAD_LEADS = [10]       # ps: REF leading FB (+) and FB leading REF (-), for the dead zone


def qlock_deck(corner, i_up31, i_dn31, notes, temp=None):
    """q_lock at N in N_QLOCK, t_rst, skew and t_dead from one transient: zarin_pfd into
    zarin_cp, Vctr held at VM, each charge over the second cycle, [32, 62] ns. At temp
    (default the corner's own)."""
    # reltol 1e-4: within 0.02 to 0.14 fC of 1e-5 and 1e-6 at tt (1.5 ps of static phase
    # error at most; 1e-5 took twice the time); at 1e-3 the charge is wrong even in sign
    # (doc/failures/blocks-qlock-reltol.md). Cycles 2 to 5 gave the same charge within
    # 0.001 fC, and N = 24 lay 0.045 fC from the line through N = 16 and 31 (tt).
    # t_dead: the largest lead whose charge over lead x DC current is below 0.5, 0 if
    # none; a dead zone shorter than the least lead tried reads as none.
    v = corner.vdd
    cases = [(n, 0) for n in N_QLOCK] + [(31, s * e) for e in DEAD_LEADS for s in (1, -1)]
    blocks, leads = [], set()
    for n, e in cases:
        tag = f"q{n}_" if e == 0 else f"e{'p' if e > 0 else 'm'}{abs(e)}_"
        fb = "ref" if e == 0 else f"fb{'p' if e > 0 else 'm'}{abs(e)}"
        if e and fb not in leads:
            leads.add(fb)
            t1, t2 = 2e-9 + e * 1e-12, 42e-9 + e * 1e-12
            blocks.append(f"v{fb} {fb} 0 pwl(0 0 {t1:.5e} 0 {t1 + 50e-12:.5e} {v} {t1 + 20e-9:.5e} {v} "
                          f"{t1 + 20.05e-9:.5e} 0 {t2:.5e} 0 {t2 + 50e-12:.5e} {v})")
        blocks += [bias(tag, taken=("iu", "amp")), code_sources(tag, n, v),
                   f"x{tag}pfd vdd 0 ref {fb} {tag}up {tag}upb {tag}dn {tag}dnb {tag}ul {tag}dl zarin_pfd",
                   f"x{tag}cp vdd 0 en {tag}up {tag}upb {tag}dn {tag}dnb {code_nodes(tag)} {tag}iu {tag}amp {tag}o zarin_cp",
                   f"vm{tag} vctr {tag}o 0"]
    tags = [f"q{n}_" for n in N_QLOCK] + [f"e{'p' if s > 0 else 'm'}{e}_" for e in DEAD_LEADS for s in (1, -1)]
    blocks = "\n".join(blocks)
    saves = f"v(q{N_QLOCK[-1]}_up) v(q{N_QLOCK[-1]}_dn) " + " ".join(f"i(vm{tag})" for tag in tags)
    deck = f"""* ZARIN blocks: pump charge a cycle at zero phase error and at small leads, reset pulse, skew
{corner.includes()}{temp_line(temp)}
.options method=trap reltol=1e-4 klu
vdd vdd 0 {v}
ven en 0 {v}
vctr vctr 0 {VM * v}
* REF (and FB at zero error): rising edges at 2 and 42 ns, 50 ps edges; REF's fall
* at 62 ns is left out (it moves neither UP nor DN, only the detector's inner nodes)
vref ref 0 pwl(0 0 2n 0 2.05n {v} 22n {v} 22.05n 0 42n 0 42.05n {v})
{blocks}
.control
set num_threads=1
save {saves}
tran 5p 62n 0 1n
write blk_qlock.raw {saves}
.endc
.end
"""
    run_deck(corner, deck, "blk_qlock", notes)
    w = raw(corner, "blk_qlock.raw")
    t = w["time"]
    sel = (t >= 32e-9) & (t <= 62e-9)
    # each pump pushes into its node, through vm.. into vctr: i(vm) < 0 for charge into Vctr
    q = {tag: -np.trapezoid(w[f"i(vm{tag})"][sel], t[sel]) for tag in tags}
    q_lock = np.interp(N_ALL, N_QLOCK, [q[f"q{n}_"] for n in N_QLOCK])
    # reset pulse and skew at the second edge (42 ns), from the N = 31 pump's detector
    n = N_QLOCK[-1]
    half = v / 2
    ur = one_edge(t, w[f"v(q{n}_up)"], half, True, 40e-9, "UP")
    uf = one_edge(t, w[f"v(q{n}_up)"], half, False, ur, "UP")
    dr = one_edge(t, w[f"v(q{n}_dn)"], half, True, 40e-9, "DN")
    df = one_edge(t, w[f"v(q{n}_dn)"], half, False, dr, "DN")
    t_rst = 0.5 * ((uf - ur) + (df - dr))
    skew = dr - ur
    # dead zone: the lead's added charge against lead x DC current
    q0 = q[f"q{N_QLOCK[-1]}_"]
    t_dead, gains = 0.0, []
    for e in DEAD_LEADS:
        for sgn, name, i_dc in ((1, "p", i_up31), (-1, "m", i_dn31)):
            g = sgn * (q[f"e{name}{e}_"] - q0) / (e * 1e-12 * i_dc)
            gains.append(f"{'+' if sgn > 0 else '-'}{e} ps: {g:.2f}")
            if g < 0.5:
                t_dead = max(t_dead, e * 1e-12)
    notes["q_lock"] = ("deck blk_qlock: REF = FB (one source, 50 ps edges) into zarin_pfd and zarin_cp with "
                       "zarin_bias, Vctr held at VM; charge over the second cycle, [32, 62] ns; simulated at N = "
                       + ", ".join(f"{k}: {q[f'q{k}_'] * 1e15:.3f} fC" for k in N_QLOCK)
                       + "; other N linear in N between them. It holds the idle leakage over the cycle too.")
    notes["t_rst"] = (f"deck blk_qlock (N = {n}): UP width {(uf - ur) * 1e12:.1f} ps, DN width "
                      f"{(df - dr) * 1e12:.1f} ps at VDD/2, second edge; t_rst is their mean")
    notes["skew"] = f"deck blk_qlock (N = {n}): DN rise less UP rise at VDD/2, second edge: {skew * 1e12:.2f} ps"
    notes["t_dead"] = ("deck blk_qlock (N = 31): charge a lead adds, over lead x DC current (gain 1 = no dead "
                       "zone): " + ", ".join(gains) + "; t_dead = the largest lead with gain below 0.5, 0 if none")
    return q_lock, t_rst, skew, t_dead


def window(corner, t_rst, notes, temp=None):
    """tau_late = lock window + t_rst, so that the model's samplers give the window; the
    window by bisection of the lead (9 steps, 0.5 to 5 ns: 8.8 ps) in one run. At temp
    (default the corner's own)."""
    v = corner.vdd
    base = f"0 0 1n 0 1.05n {v} 3n {v} 3.05n 0"
    # cycle 1 at zero error clears both samplers; cycle 2 at the lead
    lines = [f"vref ref 0 pwl({base} 7n 0 7.05n {v})",
             f"vla la 0 pwl({base} 9n 0 9.05n {v})",
             f"vlb lb 0 pwl({base} 9n 0 9.05n {v})"]
    # a: REF leads; b: FB leads. The samplers read the inner q: no pump load needed.
    for tag, ref, fb in (("a_", "ref", "la"), ("b_", "lb", "ref")):
        lines += [f"x{tag}pfd vdd 0 {ref} {fb} {tag}up {tag}upb {tag}dn {tag}dnb {tag}ul {tag}dl zarin_pfd"]
    deck = f"""* ZARIN blocks: lock window of the detector's samplers, by bisection
{corner.includes()}{temp_line(temp)}
.options method=trap klu
vdd vdd 0 {v}
ven en 0 {v}
vctr vctr 0 {VM * v}
{chr(10).join(lines)}
.control
set num_threads=1
save v(a_ul) v(b_dl)
let vd = {v}
let lo_a = 0.5e-9
let hi_a = 5e-9
let lo_b = 0.5e-9
let hi_b = 5e-9
* the ends first: up_late must read 0 at the low end and 1 at the high end
let k = 0
while k < 11
  if k = 0
    let ea = lo_a
    let eb = lo_b
  end
  if k = 1
    let ea = hi_a
    let eb = hi_b
  end
  if k > 1
    let ea = (lo_a + hi_a)/2
    let eb = (lo_b + hi_b)/2
  end
  let ta = 7e-9 + ea
  let tb = 7e-9 + eb
  let ta2 = ta + 50e-12
  let tb2 = tb + 50e-12
  alter @vla[pwl] = [ 0 0 1n 0 1.05n $&vd 3n $&vd 3.05n 0 $&ta 0 $&ta2 $&vd ]
  alter @vlb[pwl] = [ 0 0 1n 0 1.05n $&vd 3n $&vd 3.05n 0 $&tb 0 $&tb2 $&vd ]
  tran 5p 14n 0 0.1n
  let ua = v(a_ul)[length(v(a_ul)) - 1]
  let db = v(b_dl)[length(v(b_dl)) - 1]
  if k = 0
    echo "end_low_a = $&ua"
    echo "end_low_b = $&db"
  end
  if k = 1
    echo "end_high_a = $&ua"
    echo "end_high_b = $&db"
  end
  if k > 1
    if ua > vd/2
      let hi_a = ea
    else
      let lo_a = ea
    end
    if db > vd/2
      let hi_b = eb
    else
      let lo_b = eb
    end
  end
  destroy all
  let k = k + 1
end
let wa = (lo_a + hi_a)/2
let wb = (lo_b + hi_b)/2
echo "window_up = $&wa"
echo "window_dn = $&wb"
.endc
.end
"""
    log = run_deck(corner, deck, "blk_window", notes)
    half = v / 2
    for side in ("a", "b"):
        if not (echoed(log, f"end_low_{side}", "blk_window") < half < echoed(log, f"end_high_{side}", "blk_window")):
            raise BenchError(f"blk_window: the {'up' if side == 'a' else 'dn'}_late sampler does not change "
                             "between leads of 0.5 and 5 ns; the bisection has no bracket")
    wu = echoed(log, "window_up", "blk_window")
    wd = echoed(log, "window_dn", "blk_window")
    tau = 0.5 * (wu + wd) + t_rst
    notes["tau_late"] = (f"deck blk_window: bisection (8.8 ps) of the least lead at which up_late reads 1: "
                         f"{wu * 1e9:.3f} ns (REF leading), dn_late: {wd * 1e9:.3f} ns (FB leading); "
                         f"tau_late = their mean + t_rst")
    return tau, wu, wd


# ---------------------------------------------------------------- divider delay

def divider(corner, notes):
    """t_div: zarin_mmd at N = 31 and 16 from an ideal 775 MHz clock, FB at N = 31 into a
    zarin_pfd and at N = 16 into 20 fF (the detector reads 20 ps faster at tt)."""
    # Which clock edge makes FB comes from twins clocked 2x slower, whose delay is below
    # their period: t_div is the second FB edge less the (k + N)-th clock edge; the first
    # FB edge after the restart must agree within 50 ps, or an edge was miscounted.
    v = corner.vdd
    tf = 1 / 775e6
    ts = 2 * tf
    rel = 2e-9                                   # mmd_rst falls (between clock edges of both clocks)
    runs = {}
    for name, period, stop in (("blk_div", tf, rel + 33 * tf + 3e-9), ("blk_div_slow", ts, rel + 4 * ts + 2e-9)):
        lines = [f"vck ck 0 pulse(0 {v} 0 50p 50p {period / 2 - 50e-12:.5e} {period:.5e})",
                 f"vrst rst 0 pwl(0 {v} {rel:.4e} {v} {rel + 50e-12:.4e} 0)"]
        for n in (31, 16):
            pins = " ".join(("vdd" if (n - 16) >> k & 1 else "0") for k in range(4))
            load = (f"x{n}pfd vdd 0 0 fb{n} u{n} ub{n} d{n} db{n} ul{n} dl{n} zarin_pfd" if name == "blk_div" and n == 31
                    else f"c{n} fb{n} 0 20f")
            lines += [f"x{n}mmd vdd 0 ck {pins} rst fb{n} zarin_mmd", load]
        saves = "v(ck) v(rst) v(fb31) v(fb16)"
        deck = f"""* ZARIN blocks: divider delay, clock edge to FB edge, clock period {period * 1e12:.1f} ps
{corner.includes()}
.options method=trap klu
vdd vdd 0 {v}
{chr(10).join(lines)}
.control
set num_threads=1
save {saves}
tran 5p {stop:.5e} 0 {tf / 40:.4e}
write {name}.raw {saves}
.endc
.end
"""
        run_deck(corner, deck, name, notes)
        runs[name] = raw(corner, f"{name}.raw")
    half = v / 2
    edges = {}
    for name, w in runs.items():
        t = w["time"]
        r = one_edge(t, w["v(rst)"], half, False, 0, "rst")
        ck = crossings(t, w["v(ck)"], half)
        edges[name] = (ck[ck > r], {n: crossings(t, w[f"v(fb{n})"], half) for n in (31, 16)}, r)
    delays, counts, firsts = {}, {}, {}
    for n in (31, 16):
        cs, fbs, r = edges["blk_div_slow"]
        fs = fbs[n][fbs[n] > r]
        if not len(fs):
            raise BenchError(f"blk_div_slow: no FB edge within four clock edges of the release at N = {n}")
        k = int(np.sum(cs < fs[0]))             # edges up to and including the one that makes FB
        if k < 1 or fs[0] - cs[k - 1] > ts:
            raise BenchError(f"blk_div_slow: no clock edge explains the first FB edge at N = {n}")
        cf, fbs, r = edges["blk_div"]
        fb = fbs[n][fbs[n] > r]
        if len(fb) < 2 or len(cf) < k + n:
            raise BenchError(f"blk_div: fewer than two FB edges at N = {n}")
        d = [fb[0] - cf[k - 1], fb[1] - cf[k - 1 + n]]
        # a miscounted edge would move the delay by a whole clock period (1.29 ns)
        if abs(d[1] - d[0]) > 50e-12:
            raise BenchError(f"blk_div: the FB edges at N = {n} do not follow the {k}-th and {k + n}-th "
                             f"clock edges alike (delays {d[0] * 1e12:.1f} and {d[1] * 1e12:.1f} ps)")
        delays[n], counts[n], firsts[n] = d[1], k, d[0]
    t_div = delays[31]
    notes["t_div"] = (f"decks blk_div, blk_div_slow: ideal 775 MHz clock, 50 ps edges; delay from the clock "
                      f"edge to FB at VDD/2: N = 31 (FB into a zarin_pfd): {delays[31] * 1e12:.1f} ps, N = 16 "
                      f"(FB into 20 fF): {delays[16] * 1e12:.1f} ps (t_div is N = 31's), in the running count; the first FB edge "
                      f"after mmd_rst falls comes on clock edge {counts[31]} (N = 31) and {counts[16]} (N = 16) after the "
                      f"release, {firsts[31] * 1e12:.1f} and {firsts[16] * 1e12:.1f} ps after it")
    return t_div, delays, counts


# ---------------------------------------------------------------- filter

def lpf(corner, notes):
    """r, c, cx of zarin_lpf as the corner simulates them: the admittance at vctr with vc
    held and at vc with vctr held, at 1 MHz."""
    v = corner.vdd
    deck = f"""* ZARIN blocks: loop filter as simulated (AC)
{corner.includes()}
va fa 0 dc {VM * v} ac 1
vb fb 0 dc {VM * v} ac 0
xf1 fa fb 0 zarin_lpf
va2 ga 0 dc {VM * v} ac 0
vb2 gb 0 dc {VM * v} ac 1
xf2 ga gb 0 zarin_lpf
.control
set num_threads=1
ac lin 1 1e6 1e6
let w = 2*pi*1e6
let r_a = 1/real(-i(va))
let r_b = 1/real(-i(vb2))
let cx = imag(-i(va))/w
let c = imag(-i(vb2))/w
echo "r_a_1m = $&r_a"
echo "r_b_1m = $&r_b"
echo "cx_1m = $&cx"
echo "c_1m = $&c"
ac lin 1 1e5 1e5
let w = 2*pi*1e5
let cx = imag(-i(va))/w
let c = imag(-i(vb2))/w
echo "c_100k = $&c"
echo "cx_100k = $&cx"
.endc
.end
"""
    log = run_deck(corner, deck, "blk_lpf", notes)
    ra, rb = echoed(log, "r_a_1m", "blk_lpf"), echoed(log, "r_b_1m", "blk_lpf")
    cx, c = echoed(log, "cx_1m", "blk_lpf"), echoed(log, "c_1m", "blk_lpf")
    c1, cx1 = echoed(log, "c_100k", "blk_lpf"), echoed(log, "cx_100k", "blk_lpf")
    if not (ra > 0 and rb > 0 and c > 0 and cx > 0):
        raise BenchError(f"blk_lpf: R {ra:.4g}/{rb:.4g} ohm, C {c:.4g} F, Cx {cx:.4g} F are not all positive")
    r = 0.5 * (ra + rb)
    notes["filter"] = (f"deck blk_lpf: AC admittances at 1 MHz, bias VM: R {ra / 1e3:.3f} kohm (from vctr), "
                       f"{rb / 1e3:.3f} kohm (from vc), mean taken; C {c * 1e12:.3f} pF ({c1 * 1e12:.3f} at "
                       f"100 kHz), Cx {cx * 1e12:.3f} pF ({cx1 * 1e12:.3f} at 100 kHz)")
    return r, c, cx


# ---------------------------------------------------------------- ladder and park

def park(corner, notes):
    """vm and t_park: park closes with vctr and vc at 0 and at VDD; t_park = t(1 %) /
    ln(100) of the slowest node."""
    v = corner.vdd
    stop = 4e-6
    deck = f"""* ZARIN blocks: ladder tap VM and the park time towards it
{corner.includes()}
.options method=trap reltol=1e-5
vdd vdd 0 {v}
ven en 0 {v}
vpk park 0 pwl(0 0 20n 0 20.05n {v})
vpkb parkb 0 pwl(0 {v} 20n {v} 20.05n 0)
vpo pko 0 0
vpob pkob 0 {v}
xla vdd 0 en park parkb vctra vca vla vma vha zarin_ladder
xfa vctra vca 0 zarin_lpf
xlb vdd 0 en park parkb vctrb vcb vlb vmb vhb zarin_ladder
xfb vctrb vcb 0 zarin_lpf
* a third ladder, park open: the tap VM undisturbed
xlc vdd 0 en pko pkob vctrc vcc vlc vmc vhc zarin_ladder
xfc vctrc vcc 0 zarin_lpf
.ic v(vctra)=0 v(vca)=0 v(vctrb)={v} v(vcb)={v}
.control
set num_threads=1
save v(vctra) v(vca) v(vma) v(vctrb) v(vcb) v(vmb) v(vmc) v(vlc) v(vhc)
tran 2n {stop:.4e} 0 5n
write blk_park.raw v(vctra) v(vca) v(vma) v(vctrb) v(vcb) v(vmb) v(vmc) v(vlc) v(vhc)
.endc
.end
"""
    run_deck(corner, deck, "blk_park", notes)
    w = raw(corner, "blk_park.raw")
    t = w["time"]
    vm = float(w["v(vmc)"][-1])
    worst, worst_10 = 0.0, 0.0
    for node, tap, start in (("vctra", "vma", 0.0), ("vca", "vma", 0.0), ("vctrb", "vmb", v), ("vcb", "vmb", v)):
        err = np.abs(w[f"v({node})"] - w[f"v({tap})"])
        e0 = abs(start - vm)
        out1 = t[err > 0.01 * e0]
        out10 = t[err > 0.010]
        if out1[-1] > 0.8 * stop:
            raise BenchError(f"blk_park: {node} is not within 1 % of VM by {0.8 * stop * 1e6:.1f} us")
        worst = max(worst, out1[-1] - 20e-9)
        worst_10 = max(worst_10, out10[-1] - 20e-9)
    t_park = worst / np.log(100)
    notes["vm"] = (f"deck blk_park: ladder tap vm with park open, {vm:.4f} V "
                   f"({vm / v:.4f} VDD); VL tap {w['v(vlc)'][-1]:.4f} V, VH tap {w['v(vhc)'][-1]:.4f} V")
    notes["t_park"] = (f"deck blk_park: zarin_ladder + zarin_lpf, park closing at 20 ns from 0 and from VDD: "
                       f"slowest node within 1 % of its start error after {worst * 1e6:.3f} us, "
                       f"t_park = that / ln(100); within +-10 mV after {worst_10 * 1e6:.3f} us")
    return vm, t_park


# ---------------------------------------------------------------- bias start-up

def bias_start(corner, notes):
    """t_bias: the last time the ring's supply current is outside +-2 % of its final value
    after en; its outputs are held at 0.45 V, so that its tails carry DC."""
    v = corner.vdd
    stop = 3e-6
    deck = f"""* ZARIN blocks: bias start-up, seen in the ring's tail currents
{corner.includes()}
.options method=trap reltol=1e-5
vdd vdd 0 {v}
ven en 0 pwl(0 0 50n 0 50.05n {v})
vvin vin 0 {VM * v}
{bias("s_", en="en", taken=("v2i", "idac"))}
xv2i vdd 0 en vin s_v2i vbp zarin_v2i
vmr vdd vddr 0
xring vddr 0 vbp s_idac 0 0 0 0 vdd op on zarin_ring
vop op 0 0.45
von on 0 0.45
.control
set num_threads=1
save i(vmr)
tran 2n {stop:.4e} 0 5n
write blk_bias.raw i(vmr)
.endc
.end
"""
    run_deck(corner, deck, "blk_bias", notes)
    w = raw(corner, "blk_bias.raw")
    t, i = w["time"], w["i(vmr)"]
    final = float(np.mean(i[t >= stop - 0.2e-6]))
    late = i[t >= stop - 0.6e-6]
    if final <= 0 or np.ptp(late) > 0.005 * final:
        raise BenchError(f"blk_bias: the ring's supply current is not settled at {stop * 1e6:.1f} us "
                         f"({final * 1e6:.1f} uA, {np.ptp(late) / max(abs(final), 1e-12) * 100:.2f} % over the last 0.6 us)")
    out = t[np.abs(i / final - 1) > 0.02]
    t_bias = float(out[-1] - 50e-9) if len(out) else 0.0
    notes["t_bias"] = (f"deck blk_bias: en rising at 50 ns; ring supply current (four tails, band 16, Vctr = VM) "
                       f"{final * 1e6:.1f} uA final; last outside +-2 % at {t_bias * 1e6:.3f} us after en")
    return t_bias


# ---------------------------------------------------------------- V-to-I gain

V2I_RAMP = 4e-6    # s (a 20 us ramp gave Gm within 0.6 % at tt, 27 and -40 C)


def _output_diodes(corner):
    """The V-to-I's output diodes (drain = gate = vbp_vi), for replicas that read its
    current without loading it."""
    text = corner.cells.read_text()
    m = re.search(r"(?ims)^\.subckt\s+zarin_v2i\b(.*?)^\.ends\b", text)
    if not m:
        raise BenchError("the netlist holds no zarin_v2i")
    body = re.sub(r"\n\+", " ", m.group(1))
    lines = [l.split("$")[0].strip() for l in body.splitlines()]
    ports = lines[0].split()
    if "vbp_vi" not in [p.lower() for p in ports] or "vdd" not in [p.lower() for p in ports]:
        raise BenchError(f"zarin_v2i's ports {' '.join(ports)} hold no vbp_vi or vdd")
    found = []
    for l in lines[1:]:
        f = l.split()
        if len(f) >= 6 and f[0][0].lower() in "xm" and f[1].lower() == "vbp_vi" and f[2].lower() == "vbp_vi":
            if f[3].lower() != "vdd" or f[4].lower() != "vdd":
                raise BenchError(f"zarin_v2i's output diode {f[0]} is not from vdd: {l}")
            found.append(f)
    if not found:
        raise BenchError("zarin_v2i has no device with drain and gate on vbp_vi: no output diode to replicate")
    return found


def v2i_gm(corner, temp, notes=None):
    """Gm of zarin_v2i over [VL-0.1, VH+0.1] at temp (review L3), Vctr ramped; gm_dev_pct
    = 100 (max - min) / (max + min)."""
    # a ramp: a DC sweep needs gmin stepping at every point in signoff's mode
    v = corner.vdd
    reps = []
    for k, f in enumerate(_output_diodes(corner)):
        reps.append(f"{f[0]}rep{k} rd vbp vdd vdd {' '.join(f[5:])}")
    tag = f"blk_v2i_{'m' if temp < 0 else ''}{abs(int(round(temp)))}"
    deck = f"""* ZARIN blocks: V-to-I Gm at {temp:g} C
{corner.includes()}
.temp {temp:g}
.options method=trap reltol=1e-5
vdd vdd 0 {v}
ven en 0 {v}
vramp vin 0 pwl(0 0 0.3u 0 {0.3e-6 + V2I_RAMP:.4e} {v})
{bias("g_", en="en", taken=("v2i", "idac"))}
xv2i vdd 0 en vin g_v2i vbp zarin_v2i
xring vdd 0 vbp g_idac 0 0 0 0 vdd op on zarin_ring
vop op 0 0.45
von on 0 0.45
* replica of the output diode, its drain held at vbp_vi through an ammeter
{chr(10).join(reps)}
vrp rd rd0 0
erp rd0 0 vbp 0 1
.control
set num_threads=1
save v(vin) i(vrp)
tran 10n {0.3e-6 + V2I_RAMP:.4e} 0 {V2I_RAMP / 400:.4e}
write {tag}.raw v(vin) i(vrp)
.endc
.end
"""
    run_deck(corner, deck, tag, notes)
    w = raw(corner, f"{tag}.raw")
    t, vin, io = w["time"], w["v(vin)"], w["i(vrp)"]
    keep = t >= 0.3e-6
    grid = np.arange(0.0, v + 1e-9, 0.005)
    i_g = np.interp(grid, vin[keep], io[keep])
    # Gm over 20 mV (four grid steps): the ramp's time steps leave a ripple on a finer difference
    gm = (i_g[4:] - i_g[:-4]) / (grid[4:] - grid[:-4])
    vg = 0.5 * (grid[4:] + grid[:-4])
    win = (vg >= VL * v - 0.1 - 1e-9) & (vg <= VH * v + 0.1 + 1e-9)
    gmin, gmax = float(gm[win].min()), float(gm[win].max())
    if gmax <= 0:
        raise BenchError(f"{tag}: the V-to-I's output current does not rise with Vctr")
    return dict(gm_min_us=gmin * 1e6, gm_max_us=gmax * 1e6, gm_dev_pct=100 * (gmax - gmin) / (gmax + gmin),
                iout_vl_ua=float(np.interp(VL * v, grid, i_g)) * 1e6,
                iout_vh_ua=float(np.interp(VH * v, grid, i_g)) * 1e6)


# ---------------------------------------------------------------- all of it

PUMP_FIELDS = ("cp_v", "i_up", "i_dn", "q_lock", "i_leak", "t_rst", "skew", "t_dead", "tau_late")


def pump_detector(corner, notes, temp=None):
    """The pump's currents and charge at lock and the detector's reset pulse, skew, dead
    zone and window at temp (default the corner's own): pump_dc, qlock_deck and window,
    one ngspice run at a time. A dict of PUMP_FIELDS."""
    cp_v, i_up, i_dn, i_leak = pump_dc(corner, notes, temp)
    q_lock, t_rst, skew, t_dead = qlock_deck(corner, float(np.interp(VM * corner.vdd, cp_v, i_up[-1])),
                                             float(np.interp(VM * corner.vdd, cp_v, i_dn[-1])), notes, temp)
    tau_late, _, _ = window(corner, t_rst, notes, temp)
    return dict(cp_v=cp_v, i_up=i_up, i_dn=i_dn, q_lock=q_lock, i_leak=float(i_leak), t_rst=float(t_rst),
                skew=float(skew), t_dead=float(t_dead), tau_late=float(tau_late))


def pump_at(corner, temp):
    """pump_detector at temp, with "notes" and "seconds" (wall, its three decks)."""
    notes = {}
    t0 = time.monotonic()
    out = pump_detector(corner, notes, temp)
    out["seconds"] = time.monotonic() - t0
    seconds = notes.pop("_deck_seconds")
    notes["time"] = f"{out['seconds']:.1f} s wall: " + ", ".join(f"{k} {x:.1f} s" for k, x in seconds.items())
    out["notes"] = notes
    return out


def measure(corner):
    """Every non-oscillator block figure of LoopParams at this corner, with "notes"
    saying where each came from."""
    notes = {}
    t0 = time.monotonic()
    pd = pump_detector(corner, notes)
    cp_v, i_up, i_dn, q_lock, i_leak = pd["cp_v"], pd["i_up"], pd["i_dn"], pd["q_lock"], pd["i_leak"]
    t_rst, skew, t_dead, tau_late = pd["t_rst"], pd["skew"], pd["t_dead"], pd["tau_late"]
    t_div, _, counts = divider(corner, notes)
    r, c, cx = lpf(corner, notes)
    vm, t_park = park(corner, notes)
    t_bias = bias_start(corner, notes)
    seconds = notes.pop("_deck_seconds")
    notes["time"] = (f"measure() {time.monotonic() - t0:.1f} s wall, one ngspice at a time: "
                     + ", ".join(f"{k} {x:.1f} s" for k, x in seconds.items()))
    notes["corner"] = f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, run folder {corner.dir}"
    for key in ("i_up", "i_dn", "cp_v"):
        notes[key] = notes["cp"]
    for key in ("r", "c", "cx"):
        notes[key] = notes["filter"]
    return dict(cp_v=cp_v, i_up=i_up, i_dn=i_dn, q_lock=q_lock, i_leak=float(i_leak),
                t_rst=float(t_rst), skew=float(skew), t_dead=float(t_dead), tau_late=float(tau_late),
                t_div=float(t_div), div_first=int(counts[31]), r=float(r), c=float(c), cx=float(cx), vm=float(vm),
                t_park=float(t_park), t_bias=float(t_bias), notes=notes)


def _print_figures(m):
    """Every figure as `name = number` (SI units named in the names)."""
    def out(name, x):
        print(f"{name} = {x:.6g}")
    v = m["cp_v"]
    for k, n in enumerate(N_ALL):
        for j, vj in enumerate(v):
            out(f"i_up_n{n}_v{j:02d}_ua", m["i_up"][k, j] * 1e6)
            out(f"i_dn_n{n}_v{j:02d}_ua", m["i_dn"][k, j] * 1e6)
    for j, vj in enumerate(v):
        out(f"cp_v{j:02d}_v", vj)
    win = (v >= VL * v[-1] - 0.1 - 1e-9) & (v <= VH * v[-1] + 0.1 + 1e-9)
    up, dn = m["i_up"][:, win], m["i_dn"][:, win]
    out("cp_mismatch_max_pct", (200 * np.abs(up - dn) / (up + dn)).max())
    for k, n in enumerate(N_ALL):
        out(f"q_lock_n{n}_fc", m["q_lock"][k] * 1e15)
    out("i_leak_pa", m["i_leak"] * 1e12)
    out("t_rst_ps", m["t_rst"] * 1e12)
    out("skew_ps", m["skew"] * 1e12)
    out("t_dead_ps", m["t_dead"] * 1e12)
    out("tau_late_ns", m["tau_late"] * 1e9)
    out("t_div_ps", m["t_div"] * 1e12)
    out("r_kohm", m["r"] / 1e3)
    out("c_pf", m["c"] * 1e12)
    out("cx_pf", m["cx"] * 1e12)
    out("vm_v", m["vm"])
    out("t_park_us", m["t_park"] * 1e6)
    out("t_bias_us", m["t_bias"] * 1e6)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--standalone", action="store_true", help="typical corner from the kit, blocks from analog/")
    parser.add_argument("--out", help="run folder with --standalone (default build/zarin_bench/blocks)")
    parser.add_argument("--behavioural", help="blocks to swap for their stand-ins (a design run, never a figure)")
    parser.add_argument("--only", choices=["measure", "v2i"], help="one part only")
    args = parser.parse_args()
    args.mode = "blocks"
    try:
        corner = Corner(args)
        t0 = time.monotonic()
        if args.only != "v2i":
            m = measure(corner)
            _print_figures(m)
            for key, text in m["notes"].items():
                print(f"# {key}: {text}", file=sys.stderr)
            print(f"measure_s = {time.monotonic() - t0:.1f}")
        if args.only != "measure":
            t1 = time.monotonic()
            for temp in sorted({corner.temp, -40.0, 85.0}):
                g = v2i_gm(corner, temp)
                name = f"{'m' if temp < 0 else ''}{abs(int(round(temp)))}"
                for key, x in g.items():
                    print(f"v2i_{key}_t{name} = {x:.6g}")
            print(f"v2i_s = {time.monotonic() - t1:.1f}")
    except BenchError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
