"""Random jitter of ZARIN by source (specification, Figures, model: jitter_ps): the decks;
the arithmetic is model/jitter.py's, the loop's transfers model/linear.py's.

F gives f0, Kvco and df/dI; K the ring's ISF from 48 charge kicks; N the .noise of the
ring frozen at 24 phases of a cycle; A the .noise of the other sources. With the plan's
params the band, Vctr and Kvco come from this run's own oscillators.
"""

import argparse
import dataclasses
import math
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from deck import BenchError, Corner, F_REF, VM, ROOT, crossings, ngspice, read_raw  # noqa: E402
from model import jitter as jm  # noqa: E402
from model.linear import LinearLoop  # noqa: E402
from model.osc import Osc  # noqa: E402
from model.params import plan_params  # noqa: E402

HELD = ["x2", "y2", "x3", "y3", "x4", "y4", "t1", "t2", "t3", "t4"]   # ring-internal nodes exposed
RING_NODES = ["op", "on", "x2", "y2", "x3", "y3", "x4", "y4"]
TAILS = ["t1", "t2", "t3", "t4"]
# stage 2 stands for all four (stage 4 also drives the D2S: a few % more load)
OUTS = ["x3", "y3", "t2"]
DV = 0.02                          # V, Kvco pair
DI = 10e-6                         # A into each tail, df/dI pair
Q_RING, Q_TAIL = 2e-15, 4e-15      # kick charges: about 1.5 % of a ring node's charge swing
TAIL = "t2"
KICK_W = 10e-12                    # triangular kick, 10 ps base
SETTLE_CYCLES = 60                 # the ring's frequency settles over its first 50-80 cycles
KICK_START = 80                    # cycles before the first kick (ss settles slower; the
                                   # fit's exponentials take up the rest)
SPACING = 5.618                    # cycles between kicks: golden-ratio steps spread the phases
                                   # (with the lines held the edges settle within 2 cycles)
KICK_NODES = ["x3", "t2", "y3"]    # 16 kicks each in 48
N_KICKS = 48
M_PHASES = 24                      # frozen operating points across a cycle
NOISE_SWEEP = "dec 5 1e3 1e9"
SKIP = 2                           # edges after a kick left out of the fit


# ---------------------------------------------------------------- netlist helpers

def subckt_ports(text, name):
    m = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if not m:
        raise BenchError(f"the leaf netlist has no subcircuit {name}")
    return m.group(1).split()


def ring_probe(text):
    """zarin_ring with its internal nodes x2..y4 and tails t1..t4 as extra ports
    (zarin_ring_jit): the same devices, so that a deck can kick and hold them."""
    m = re.search(r"(?ims)^\.subckt\s+zarin_ring\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", text)
    if not m:
        raise BenchError("the leaf netlist has no subcircuit zarin_ring")
    body = m.group(2)
    for node in HELD:
        if not re.search(rf"(?m)^\S+\s(?:.*\s)?{node}(?:\s|$)", body):
            raise BenchError(f"zarin_ring has no node {node}: the jitter decks hold and kick it")
    return f".subckt zarin_ring_jit {m.group(1).strip()} {' '.join(HELD)}\n{body}.ends zarin_ring_jit\n"


def ring_terminals(text):
    """{device: (drain, source)} of zarin_ring's MOSFETs (lower case)."""
    m = re.search(r"(?ims)^\.subckt\s+zarin_ring\s+[^\n]*\n(.*?)^\.ends", text)
    out = {}
    for line in m.group(1).splitlines():
        tok = line.split()
        if len(tok) >= 6 and tok[0][0] in "xXmM" and "fet" in line:
            out[tok[0].lower()] = (tok[1].lower(), tok[3].lower())
    return out


def inst(ports, name, model, nets):
    missing = [p for p in ports if p not in nets]
    if missing:
        raise BenchError(f"{name}: no net for port(s) {', '.join(missing)} of {model}")
    return f"{name} {' '.join(nets[p] for p in ports)} {model}"


class Parts:
    """Instance lines of the blocks, by port name (robust to port order)."""

    def __init__(self, corner):
        text = corner.cells.read_text()
        self.text = text
        self.ports = {b: subckt_ports(text, b) for b in
                      ["zarin_bias", "zarin_v2i", "zarin_ring", "zarin_d2s", "zarin_cp", "zarin_lpf"]}
        self.ports["zarin_ring_jit"] = self.ports["zarin_ring"] + HELD
        self.probe = ring_probe(text)

    def bias(self, s, used=("ib_v2i", "idac", "ib_d2s"), **over):
        """zarin_bias of copy s; the outputs that no block of the copy takes (not in
        used) sink from a noiseless 20 kohm to vdd."""
        nets = dict(vdd="vdd", vss="0", en="en", park="0", ib_v2i=f"ib_v2i{s}", ib_amp=f"ib_amp{s}",
                    ib_cmp=f"ib_cmp{s}", ib_d2s=f"ib_d2s{s}", iu=f"iu{s}", idac=f"idac{s}")
        nets.update(over)
        loads = "".join(f"rl{p}{s} vdd {nets[p]} 20k noisy=0\n"
                        for p in ("ib_v2i", "ib_amp", "ib_cmp", "ib_d2s", "iu", "idac") if p not in used)
        # park low: the iDAC gate-line filter in, as in the locked loop
        return inst(self.ports["zarin_bias"], f"xbias{s}", "zarin_bias", nets) + "\n" + loads

    def vco(self, s, band, vdd, ring_over=None, v2i_over=None, d2s=True, v2i=True):
        """V-to-I, probed ring and D2S of copy s (nets suffixed s)."""
        bits = {f"b{k}": ("vdd" if band >> k & 1 else "0") for k in range(5)}
        rn = dict(vdd="vdd", vss="0", vbp_vi=f"vbp_vi{s}", idac=f"idac{s}", **bits)
        rn.update({p: f"{p}{s}" for p in ["op", "on"] + HELD})
        rn.update(ring_over or {})
        vn = dict(vdd="vdd", vss="0", en="en", vctr=f"vctr{s}", ib_v2i=f"ib_v2i{s}", vbp_vi=f"vbp_vi{s}")
        vn.update(v2i_over or {})
        lines = [inst(self.ports["zarin_v2i"], f"xv2i{s}", "zarin_v2i", vn)] if v2i else []
        lines.append(inst(self.ports["zarin_ring_jit"], f"xring{s}", "zarin_ring_jit", rn))
        if d2s:
            dn = dict(vdd="vdd", vss="0", inp=rn["op"], inn=rn["on"], ib_d2s=f"ib_d2s{s}", out=f"ck{s}")
            lines.append(inst(self.ports["zarin_d2s"], f"xd2s{s}", "zarin_d2s", dn))
            lines.append(f"cck{s} ck{s} 0 20f")
        return "\n".join(lines)


def header(corner, parts, title):
    return f"""* {title}
{corner.includes()}
* zarin_ring with its internal nodes as ports (the same devices)
{parts.probe}"""


def run_raw(corner, deck, name):
    ngspice(corner, deck, name)
    path = corner.dir / f"{name}.raw"
    if not path.exists():
        raise BenchError(f"{name}: ngspice wrote no {path.name}")
    raw = read_raw(path)
    # v(node) -> node
    return {(k[2:-1] if k.startswith("v(") and k.endswith(")") else k): v for k, v in raw.items()}


def diff_edges(t, vp, vn):
    return crossings(t, vp - vn, 0.0, rising=True)


# ---------------------------------------------------------------- F: f0, Kvco, df/dI

def f_deck(corner, parts, band, vctr, tag, cycles=100, f_guess=775e6):
    """Three oscillators: a at vctr, b at vctr + DV, c with DI more into each tail.
    Returns dict(f=[fa, fb, fc], kvco, dfdi, means of a's lines over the window)."""
    v = corner.vdd
    t_stop = 1.05 * (cycles + 10) / f_guess            # f is within a few % of f_guess
    step = 1 / (f_guess * 50)
    copies = []
    for s, vc in (("a", vctr), ("b", vctr + DV), ("c", vctr)):
        copies.append(parts.bias(s))
        copies.append(f"vctr{s} vctr{s} 0 {vc:.6f}")
        copies.append(parts.vco(s, band, v))
    inj = "\n".join(f"idi{k} vdd {k}c {DI}" for k in TAILS)
    ics = " ".join(f"v(op{s})=0.8 v(on{s})=0" for s in "abc")
    saves = " ".join([f"op{s} on{s}" for s in "abc"] + [f"{k}a" for k in TAILS + ["vbp_vi", "idac"]])
    deck = f"""{header(corner, parts, f'ZARIN jitter F: band {band}, Vctr {vctr:.4f} V, Kvco and df/dI pairs')}
.options method=trap
vdd vdd 0 {v}
ven en 0 {v}
{chr(10).join(copies)}
* df/dI: {DI * 1e6:.0f} uA more into each tail of copy c
{inj}
.ic {ics}
.tran {step:.4g} {t_stop:.4g} 0 {step:.4g}
.control
set num_threads=1
save {saves}
run
write {tag}.raw
.endc
.end
"""
    d = run_raw(corner, deck, tag)
    t = d["time"]
    f = []
    for s in "abc":
        e = diff_edges(t, d[f"op{s}"], d[f"on{s}"])
        if len(e) < cycles - 5:
            raise BenchError(f"{tag}: copy {s} gave {len(e)} edges, not oscillating at band {band}")
        e = e[SETTLE_CYCLES - 10:]
        f.append((len(e) - 1) / (e[-1] - e[0]))
    e = diff_edges(t, d["opa"], d["ona"])
    win = (t >= e[SETTLE_CYCLES - 10]) & (t <= e[-1])
    means = {k: float(np.mean(d[f"{k}a"][win])) for k in TAILS + ["vbp_vi", "idac"]}
    return dict(f=f, kvco=(f[1] - f[0]) / DV, dfdi=(f[2] - f[0]) / DI, means=means)


def f_single(corner, parts, band, vctr, tag, f_guess):
    """f of one VCO copy (the band search of a plan-value run)."""
    v = corner.vdd
    t_stop = 90 / (0.6 * f_guess)
    step = 1 / (f_guess * 40)
    deck = f"""{header(corner, parts, f'ZARIN jitter band search: band {band} at Vctr {vctr:.3f} V')}
.options method=trap
vdd vdd 0 {v}
ven en 0 {v}
{parts.bias('a')}
vctra vctra 0 {vctr:.6f}
{parts.vco('a', band, v)}
.ic v(opa)=0.8 v(ona)=0
.tran {step:.4g} {t_stop:.4g} 0 {step:.4g}
.control
set num_threads=1
save opa ona
run
write {tag}.raw
.endc
.end
"""
    d = run_raw(corner, deck, tag)
    e = diff_edges(d["time"], d["opa"], d["ona"])
    if len(e) < 70:
        return 0.0
    e = e[50:]
    return (len(e) - 1) / (e[-1] - e[0])


def search_band(corner, parts, target):
    """Successive approximation on f(VM) as the logic's search does, then the nearer
    neighbour: this run's own oscillators (a plan-value run has no table)."""
    vm = VM * corner.vdd
    cache = {}

    def fvm(b):
        if b not in cache:
            cache[b] = f_single(corner, parts, b, vm, f"jit_search_b{b}", target)
        return cache[b]

    band = 0
    for bit in (16, 8, 4, 2, 1):
        if fvm(band | bit) <= target:
            band |= bit
    if band < 31 and abs(fvm(band + 1) - target) < abs(fvm(band) - target):
        band += 1
    return band


# ---------------------------------------------------------------- K: kicks

def kick_deck(corner, parts, band, vctr, period, lines):
    """The kicked VCO, its V-to-I and iDAC lines held at their mean from F: a kick couples
    into them through the mirrors' Cgd, a path that is not the ring's own."""
    v = corner.vdd
    t_first = (KICK_START + 0.3) * period
    times = t_first + np.arange(N_KICKS) * SPACING * period
    t_stop = times[-1] + 8 * period
    nodes = [KICK_NODES[j % len(KICK_NODES)] for j in range(N_KICKS)]
    src = []
    for node in OUTS:
        q = Q_TAIL if node == TAIL else Q_RING
        peak = 2 * q / KICK_W
        pts = ["0 0"]
        for tk, nk in zip(times, nodes):
            if nk == node:
                pts.append(f"{tk:.6e} 0 {tk + KICK_W / 2:.6e} {peak:.6e} {tk + KICK_W:.6e} 0")
        src.append(f"ik{node} 0 {node}a pwl({' '.join(pts)})")
    step = period / 200
    saves = " ".join(f"{n}a" for n in RING_NODES + TAILS)
    deck = f"""{header(corner, parts, f'ZARIN jitter K: ISF by charge kicks, band {band}, Vctr {vctr:.4f} V')}
.options method=trap
vdd vdd 0 {v}
ven en 0 {v}
{parts.bias('a', used=('ib_d2s',))}
{parts.vco('a', band, v, ring_over=dict(vbp_vi='vbph', idac='idach'), v2i=False)}
vhvbp vbph 0 {lines['vbp_vi']:.6f}
vhidac idach 0 {lines['idac']:.6f}
* kicks: triangles of {KICK_W * 1e12:.0f} ps, {Q_RING * 1e15:.0f} fC on {OUTS[0]}/{OUTS[1]}, {Q_TAIL * 1e15:.0f} fC on {TAIL}
{chr(10).join(src)}
.ic v(opa)=0.8 v(ona)=0
.tran {step:.4g} {t_stop:.4g} 0 {step:.4g}
.control
set num_threads=1
save {saves}
run
write jit_kicks.raw
.endc
.end
"""
    d = run_raw(corner, deck, "jit_kicks")
    return d, times, nodes


def isf_from_kicks(d, times, nodes, period_guess):
    t = d["time"]
    edges = diff_edges(t, d["opa"], d["ona"])
    edges = edges[edges > times[0] - 8 * period_guess]     # the start-up is left out of the fit
    dphi, x, period, resid = jm.kick_phase_shifts(edges, times, SKIP)
    q = np.array([Q_TAIL if n == TAIL else Q_RING for n in nodes])
    h = dphi / q
    nodes = np.array(nodes)
    # the clean cycle before the first kick, for the frozen operating points
    k0 = int(np.searchsorted(edges, times[0])) - 2
    return dict(h=h, x=x, nodes=nodes, period=period, resid=resid, cycle=(edges[k0], edges[k0 + 1]))


# ---------------------------------------------------------------- N: frozen ring .noise

def frozen_noise(corner, parts, d, cycle, band, lines):
    v = corner.vdd
    t = d["time"]
    t0, t1 = cycle
    ph = np.arange(M_PHASES) / M_PHASES
    ts = t0 + ph * (t1 - t0)
    held = {n: np.interp(ts, t, d[f"{n}a"]) for n in RING_NODES + TAILS}
    srcs = "\n".join(f"vh{n} {n}h 0 {held[n][0]:.6f}" for n in RING_NODES + TAILS)
    rn = {p: f"{p}h" for p in RING_NODES + TAILS}
    rn.update(vbp_vi="vbph", idac="idach")
    outs = "\n".join(f"hout{n} out{n} 0 vh{n} 1" for n in OUTS)
    bits = {f"b{k}": ("vdd" if band >> k & 1 else "0") for k in range(5)}
    rn.update(bits)
    ring = inst(parts.ports["zarin_ring_jit"], "xring", "zarin_ring_jit", dict(vdd="vdd", vss="0", **rn))
    ctl = []
    k = 0
    for m in range(M_PHASES):
        for n in RING_NODES + TAILS:
            ctl.append(f"alter @vh{n}[dc] = {held[n][m]:.6f}")
        for n in OUTS:
            k += 1
            ctl.append(f"noise v(out{n}) vin {NOISE_SWEEP} 1")
            ctl.append(f"setplot noise{2 * k - 1}")
            ctl.append(f"write jit_frozen_{m}_{n}.raw all")
    deck = f"""{header(corner, parts, f'ZARIN jitter N: ring frozen at {M_PHASES} phases of a cycle, band {band}')}
* KLU breaks .noise (tool notes): sparse solver
.options sparse
vdd vdd 0 {v}
vin nin 0 dc 0 ac 1
rin nin 0 1k noisy=0
* the ring's nodes and tails held at the cycle's voltages; V-to-I and iDAC lines
* held (their noise is counted as its own source)
{srcs}
vhvbp vbph 0 {lines['vbp_vi']:.6f}
vhidac idach 0 {lines['idac']:.6f}
{ring}
{outs}
.control
set num_threads=1
{chr(10).join(ctl)}
.endc
.end
"""
    ngspice(corner, deck, "jit_frozen")
    contrib = {n: [] for n in OUTS}
    freq = None
    for m in range(M_PHASES):
        for n in OUTS:
            path = corner.dir / f"jit_frozen_{m}_{n}.raw"
            if not path.exists():
                raise BenchError(f"jit_frozen: no {path.name}")
            vec = read_raw(path)
            freq = vec["frequency"]
            contrib[n].append(jm.device_contributions(vec))
    return freq, contrib, ph


def device_signs(parts, contrib):
    """s = -1 where the node is the device's drain, +1 at its source or through a free node."""
    term = ring_terminals(parts.text)
    signs = {}
    for n, pts in contrib.items():
        for dev in pts[0]:
            m = re.search(r"\.xring\.([^.]+)\.", dev + ".")
            if not m:
                continue
            dr, so = term.get(m.group(1), (None, None))
            signs[(n, dev)] = -1.0 if dr == n else 1.0
    return signs


# ---------------------------------------------------------------- A: the other sources

def aux_noise(corner, parts, band, vctr, lines, n):
    v = corner.vdd
    tmean = float(np.mean([lines[k] for k in TAILS]))
    tails_b = {k: "tb" for k in TAILS}
    tails_c = {k: "tc" for k in TAILS}
    nbits = n - 0                          # pump weight N: n0..n4 = binary of N
    pbits = {f"n{k}": ("vdd" if nbits >> k & 1 else "0") for k in range(5)}
    cp = inst(parts.ports["zarin_cp"], "xcp", "zarin_cp",
              dict(vdd="vdd", vss="0", en="vdd", up="vdd", upb="0", dn="vdd", dnb="0",
                   iu="iup", ib_amp="ib_ampp", vctr="vcp", **pbits))
    lpf = inst(parts.ports["zarin_lpf"], "xlpf", "zarin_lpf", dict(vctr="vr", vc="vcr", vss="0"))
    deck = f"""{header(corner, parts, f'ZARIN jitter A: tail-current, pump and filter noise, band {band}, Vctr {vctr:.4f} V')}
.options sparse
vdd vdd 0 {v}
ven en 0 {v}
vin nin 0 dc 0 ac 1
rin nin 0 1k noisy=0
* B: the V-to-I line held: what the iDAC gate line brings into the tails
{parts.bias('b', used=('ib_v2i', 'idac'))}
vctrb vctrb 0 {vctr:.6f}
{parts.vco('b', band, v, ring_over=dict(vbp_vi='vbph_b', **tails_b), v2i_over=dict(vbp_vi='vbp_free_b'), d2s=False)}
vhvb vbph_b 0 {lines['vbp_vi']:.6f}
vtb tb 0 {tmean:.6f}
houtb outb 0 vtb 0.25
* C: the iDAC line held: the V-to-I and the bias current it takes
{parts.bias('c', used=('ib_v2i', 'idac'), idac='idac_sink_c')}
vsic idac_sink_c 0 {lines['idac']:.6f}
vctrc vctrc 0 {vctr:.6f}
{parts.vco('c', band, v, ring_over=dict(idac='idach_c', **tails_c), d2s=False)}
vhic idach_c 0 {lines['idac']:.6f}
vtc tc 0 {tmean:.6f}
houtc outc 0 vtc 0.25
* P: the pump at N = {n}, both legs on, output held at Vctr
{parts.bias('p', used=('iu', 'ib_amp'))}
{cp}
vhp vcp 0 {vctr:.6f}
houtp outp 0 vhp 1
* R: the loop filter alone, its open-circuit noise voltage at Vctr
{lpf}
rdcr vr vfr 1e12 noisy=0
vfr vfr 0 {vctr:.6f}
.control
set num_threads=1
noise v(outb) vin {NOISE_SWEEP} 1
setplot noise1
write jit_aux_b.raw all
noise v(outc) vin {NOISE_SWEEP} 1
setplot noise3
write jit_aux_c.raw all
noise v(outp) vin {NOISE_SWEEP} 1
setplot noise5
write jit_aux_p.raw all
noise v(vr) vin {NOISE_SWEEP} 1
setplot noise7
write jit_aux_r.raw all
.endc
.end
"""
    ngspice(corner, deck, "jit_aux")
    out = {}
    for k in "bcpr":
        path = corner.dir / f"jit_aux_{k}.raw"
        if not path.exists():
            raise BenchError(f"jit_aux: no {path.name}")
        out[k] = read_raw(path)
    return out


def stage_device(dev):
    """A ring stage's own device (its noise is the ring's, counted by the ISF)."""
    return re.search(r"\.xring\w\.x[tpn][1-4]", dev) is not None


def power(contribs, keep):
    """Sum of squares (white, flicker) over the devices that keep(dev) accepts."""
    w = sum((c[0] ** 2 for d, c in contribs.items() if keep(d)), 0.0)
    f = sum((c[1] ** 2 for d, c in contribs.items() if keep(d)), 0.0)
    return np.asarray(w), np.asarray(f)


# ---------------------------------------------------------------- the whole

def lock_point(params, target, band):
    """(band, Vctr) from the table: the band whose Vctr for target is nearest VM."""
    osc = Osc(params)
    best = None
    for b in ([band] if band is not None else range(32)):
        vl = osc.lock_voltage(b, target, params.temp_nominal, 0.0, params.vdd)
        if vl is not None and (best is None or abs(vl - params.vm) < abs(best[1] - params.vm)):
            best = (b, vl)
    if best is None:
        raise BenchError(f"no band of the table reaches {target / 1e6:.0f} MHz")
    return best


def cpu_seconds():
    """CPU of this process and of its finished children (the ngspice runs)."""
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + ch.ru_utime + ch.ru_stime


def jitter(corner, params, n=31, band=None, vctr=None):
    start = cpu_seconds()
    wall = time.time()
    target = F_REF * n
    parts = Parts(corner)
    notes = []
    plan = params.source == "plan"
    if plan:
        band = search_band(corner, parts, target) if band is None else band
        vctr = VM * corner.vdd if vctr is None else vctr
        notes.append("params are the plan: band, Vctr and Kvco from this run's oscillators")
    elif vctr is None:
        band, vctr = lock_point(params, target, band)
    elif band is None:
        raise BenchError("a given Vctr needs its band")
    # F: f0, Kvco, df/dI; up to two Newton steps onto the target
    for it in range(3):
        fd = f_deck(corner, parts, band, vctr, f"jit_f{it}", f_guess=target)
        f0 = fd["f"][0]
        if abs(f0 - target) < 0.01 * target or it == 2:
            break
        if not fd["kvco"] > 0:
            raise BenchError(f"band {band}: Kvco {fd['kvco'] / 1e6:.1f} MHz/V at Vctr {vctr:.3f}: no gain to step on")
        vctr += (target - f0) / fd["kvco"]
        if not 0.1 < vctr < corner.vdd - 0.1:
            raise BenchError(f"band {band} does not reach {target / 1e6:.0f} MHz inside the Vctr range")
    if abs(f0 - target) > 0.02 * target:
        raise BenchError(f"band {band} runs at {f0 / 1e6:.1f} MHz at Vctr {vctr:.3f}, not {target / 1e6:.0f} MHz")
    if plan:
        # the loop sees the measured gain of this band about Vctr
        table = np.array(params.f_table, dtype=float)
        table[:, band, :] = f0 + fd["kvco"] * (np.asarray(params.v_grid) - vctr)
        params = dataclasses.replace(params, f_table=table)
    # K: ISF
    d, times, nodes = kick_deck(corner, parts, band, vctr, 1 / f0, fd["means"])
    isf = isf_from_kicks(d, times, nodes, 1 / f0)
    h, x, kn = isf["h"], isf["x"], isf["nodes"]
    ph = np.arange(M_PHASES) / M_PHASES
    h_nodes = {node: jm.periodic_interp(x[kn == node], h[kn == node], ph) for node in OUTS}
    summ = {node: jm.isf_summary(x[kn == node], h[kn == node]) for node in OUTS}
    # the differential twins: y3's ISF against x3's half a cycle on
    p, q = OUTS[0], OUTS[1]
    sym = jm.periodic_interp(x[kn == p], h[kn == p], (x[kn == q] - 0.5) % 1) - h[kn == q]
    # N: frozen ring
    freq, contrib, _ = frozen_noise(corner, parts, d, isf["cycle"], band, fd["means"])
    signs = device_signs(parts, contrib)
    if not signs:
        raise BenchError("jit_frozen: no device of xring in the noise vectors: the names did not match")
    ring = jm.ring_phase_noise(freq, h_nodes, contrib, signs)
    if not np.all(ring["s_phi"] > 0):
        raise BenchError("jit_frozen: the ring's phase noise came out zero at some frequency")
    # A: the other sources
    aux = aux_noise(corner, parts, band, vctr, fd["means"], n)
    cb = jm.device_contributions(aux["b"])
    cc = jm.device_contributions(aux["c"])
    cp = jm.device_contributions(aux["p"])
    cr = jm.device_contributions(aux["r"])
    idac_w, idac_f = power(cb, lambda dv: not stage_device(dv) and ".xv2i" not in dv)
    v2i_w, v2i_f = power(cc, lambda dv: ".xv2ic." in dv)
    bias_w, bias_f = power(cc, lambda dv: ".xbiasc." in dv)
    pump_w, pump_f = power(cp, lambda dv: True)
    r_w, r_f = power(cr, lambda dv: True)
    for label, arr in (("iDAC line", idac_w + idac_f), ("V-to-I", v2i_w + v2i_f), ("bias", bias_w + bias_f),
                       ("pump", pump_w + pump_f), ("filter", r_w + r_f)):
        if not np.any(arr > 0):
            raise BenchError(f"jit_aux: no noise found from the {label}: the device names did not match")
    # through the loop
    loop = LinearLoop(params, n, band, vctr)
    f = np.logspace(math.log10(jm.F_LO), math.log10(jm.F_HI), 401)
    ll = lambda y: jm.loglog(freq, y, f)
    duty = params.t_rst * F_REF
    shaped = jm.shape_sources(
        loop, f, ll(ring["s_phi"]),
        {"v2i": (ll(v2i_w + v2i_f), fd["dfdi"]), "bias": (ll(bias_w + bias_f), fd["dfdi"]),
         "idac_line": (ll(idac_w + idac_f), fd["dfdi"])},
        (ll(pump_w), ll(pump_f), duty), ll(r_w + r_f), target)
    total, shares = jm.jitter_by_source(f, shaped, target)
    ring_free = ll(ring["s_phi"])
    l1m = float(jm.l_dbc(jm.loglog(freq, ring["s_phi"], np.array([1e6])))[0])
    corner_f = jm.corner_1f3(freq, ring["s_white"], ring["s_flicker"])
    notes.append("pfd_div (PFD and divider) not modelled: its budget of 3 ps stands as an estimate")
    notes.append("v2i, bias, idac_line: baseband tail-current noise as FM through df/dI (no upconversion)")
    res = dict(
        total_ps=total, shares=shares, l_1mhz_dbc=l1m,
        ring_corner_khz=(corner_f / 1e3 if corner_f else float("nan")),
        f0_mhz=f0 / 1e6, band=band, vctr=vctr, kvco_mhz_per_v=fd["kvco"] / 1e6,
        dfdi_mhz_per_ua=fd["dfdi"] / 1e12, fc_mhz=loop.fc() / 1e6, pm_deg=loop.pm(),
        icp_ua=loop.icp * 1e6, pump_duty=duty,
        isf={node: {k: v * 1e-15 for k, v in summ[node].items()} for node in OUTS},   # rad/fC
        isf_sym_err=float(np.sqrt(np.mean(sym ** 2)) / summ[p]["rms"]),
        kick_fit_resid_fs=isf["resid"] * 1e15,
        cpu_s=cpu_seconds() - start, wall_s=time.time() - wall,
        spectra=dict(f=f, shaped=shaped, ring_free=ring_free),
        notes=notes)
    write_spectra(corner.dir / "jitter_spectra.csv", res)
    return res


# ---------------------------------------------------------------- standalone

def write_spectra(path, res):
    sp = res["spectra"]
    names = list(sp["shaped"])
    rows = [",".join(["f_hz", "ring_free"] + names)]
    for k, fk in enumerate(sp["f"]):
        rows.append(",".join([f"{fk:.6e}", f"{sp['ring_free'][k]:.6e}"] + [f"{sp['shaped'][m][k]:.6e}" for m in names]))
    path.write_text("\n".join(rows) + "\n")


def figures(res):
    """The result as flat `name: number` pairs for a bench to print (name = number):
    jitter_ps, jitter_<source>_ps and the run's supporting figures."""
    out = {"jitter_ps": res["total_ps"]}
    out.update({f"jitter_{k}_ps": v for k, v in res["shares"].items()})
    for k in ("l_1mhz_dbc", "ring_corner_khz", "f0_mhz", "band", "vctr", "kvco_mhz_per_v", "dfdi_mhz_per_ua",
              "fc_mhz", "pm_deg", "icp_ua", "pump_duty", "isf_sym_err", "kick_fit_resid_fs", "cpu_s", "wall_s"):
        out[f"jitter_{k}"] = res[k]
    for node, sm in res["isf"].items():
        for k, v in sm.items():
            out[f"jitter_isf_{node}_{k}_rad_per_fc"] = v
    return out


def print_result(res):
    for k, v in figures(res).items():
        print(f"{k} = {v:.4g}")
    for note in res["notes"]:
        print(f"# {note}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--standalone", action="store_true", help="tt from the kit (required: no signoff mode)")
    ap.add_argument("--out", help="run folder (default build/jitter/CORNER)")
    ap.add_argument("--header", help="models' header of another corner (a design run)")
    ap.add_argument("--vdd", type=float, help="VDD of that corner")
    ap.add_argument("--temp", type=float, help="temperature of that corner")
    ap.add_argument("--corner", default="tt", help="name of that corner")
    ap.add_argument("--netlist", help="leaf netlist to use instead of analog/ (a design run)")
    ap.add_argument("--n", type=int, default=31)
    ap.add_argument("--band", type=int, help="band (default: the search, as the logic's)")
    ap.add_argument("--vctr", type=float, help="first Vctr, V (default VM; the F deck moves it onto 25N MHz)")
    args = ap.parse_args()
    if not args.standalone:
        ap.error("run with --standalone (the model bench calls jitter() under signoff)")
    if args.band is not None and not 0 <= args.band <= 31:
        ap.error(f"--band {args.band} is outside 0..31")
    if not 16 <= args.n <= 31:
        ap.error(f"--n {args.n} is outside 16..31")
    if args.header:
        if args.vdd is None or args.temp is None:
            ap.error("--header needs --vdd and --temp")
        if not Path(args.header).is_file():
            ap.error(f"no header file {args.header}")
    out = Path(args.out or ROOT / "build" / "jitter" / args.corner).resolve()
    out.mkdir(parents=True, exist_ok=True)
    ns = argparse.Namespace(standalone=True, out=str(out), mode="jitter", behavioural=None)
    try:
        corner = Corner(ns)
        if args.header:
            corner.header.write_text(Path(args.header).read_text())
            corner.vdd, corner.name, corner.temp = args.vdd, args.corner, args.temp
        if args.netlist:
            if not Path(args.netlist).is_file():
                raise BenchError(f"no netlist file {args.netlist}")
            corner.netlist = Path(args.netlist).resolve()
            corner.cells.write_text(corner._cells())
        res = jitter(corner, plan_params(corner.vdd), args.n, args.band, args.vctr)
    except (BenchError, ValueError) as exc:
        print(f"jitter: {exc}", file=sys.stderr)
        return 1
    print(f"# corner {corner.name}, run folder {out}; spectra in jitter_spectra.csv")
    print_result(res)
    return 0


if __name__ == "__main__":
    sys.exit(main())
