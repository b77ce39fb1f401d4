"""Mode osc: the oscillator bench (specification, Figures, osc), and the oscillator
figures the model bench builds its table from (osc_table, trip_points, direct_f).

Each point is a transient of its own from the DC operating point, the ring kicked and
the iDAC line held while it starts; its frequency is read at the ring's differential
output. A point that does not oscillate is an error of the run, except band 0 at
Vctr = 0, whose f_b0_v0_mhz is 0 when the ring stops there (review R9).
"""

import re
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from deck import VM, BenchError, crossings, ngspice, read_raw

BANDS = 32
TARGET = 775e6            # the top of the range (specification)
PUSH_DV = 0.05            # supply pushing: VDD +- 50 mV (review L7)
# A supply step moves the bias and the iDAC line: at ss, 27 C the default settling left
# 0.315 % of drift in a pushing window with the first cut's floating off legs
# (doc/failures/osc-push-settling.md). With the steered legs the frequency 50 ns after
# the hold's release was within 0.004 % of its value 300 ns after it at every corner
# and temperature (push runs of the CI run of e022ff2, read from their rawfiles).
PUSH_SETTLE = 100e-9
C_CK = 20e-15             # load on ck: the first divider cell and the output buffer's input

# The iDAC line is held at its DC value while the ring starts: unheld, the ring's onset
# kicks it through the mirrors' gate-drain capacitance, and f is still 0.2 % low 150 ns
# later (tt, band 16); held, within 0.01 % of a 300 ns run. A Vctr step within one
# transient is no cheaper: the V-to-I takes about 70 ns to settle from VL to VH.
PIN_CYCLES, PIN_MIN = 3, 8e-9         # the hold: 3 periods, at least 8 ns
SETTLE_CYCLES, SETTLE_MIN = 3, 6e-9   # then this long before the window
MEAS_CYCLES = 16          # the window: 16 periods (from the key's last period, 10 % to spare)
MIN_CYCLES = 10           # a window must hold at least this many periods
STEPS = 50                # time points a cycle (tool notes), 25 % to spare on the estimate
STEPS_MIN = 45            # every window must have this many
DRIFT_MAX_PCT = 0.3       # a window whose frequency moves more across it is unsettled: error
# Periods are read at op - on, not at ck: ck's 80 ps edge falls between two time points
# at about 57 a cycle, and its crossings scattered periods by up to +-0.5 %, reading up
# to 0.49 % of drift on a settled ring; op - on's scatter by 0.04 % (tt, -40 C, band 4
# at VL; doc/failures/osc-table-ck-edge-scatter.md). ck must still rise as often as the
# ring, within one, or the D2S does not follow: an error of the run.
PERIOD0 = 1 / 100e6       # before any period is read under a key: below band 0 at Vctr = 0
                          # at ss, -40 C (107.5 MHz); 150 MHz gave 5 of the 6 periods needed
TMAX0 = 16e-12            # first time step of a run: 50 points a cycle up to 1.25 GHz
T_EDGE = 0.1e-9           # the hold's switching time
# ACCURACY against direct_f, three points a corner (`--check 3` at tt and on signoff's
# ss, -40 C header), on the first cut's ring: band 0 at VL -0.009 and -0.033 %, band
# 16 at VL -0.21 and -0.91 % (0.055 and 0.22 of the band step: its floating off legs,
# doc/failures/osc-ring-off-legs.md), band 31 at VH +0.058 and +0.021 %; not rerun on
# the steered legs, which float no node. At 50 points a cycle band 31 at VH (tt) reads
# about 0.2 % low against a converged step (1237.0 against 1238.9 MHz), alike at every
# point, so overlap and steps move far less.
# direct_f settled 1.5 us with the first cut's off legs; on the steered legs the
# frequency over 100 periods from 0.2 or 0.3 us was within 7 ppm of that from
# 1.5 us at all twelve table-check points (CI run of e022ff2, its rawfiles)
DIRECT_CYCLES, DIRECT_STEPS, DIRECT_SETTLE = 100, 50, 0.3e-6



# ---------------------------------------------------------------- arguments

def add_arguments(parser):
    parser.add_argument("--check", type=int, default=0, metavar="K",
                        help="also run K long direct runs (bands spread over 0..31 at VL and VH) "
                             "and print the band run's error against them (0.3 us of settling and 100 periods each)")


def check_arguments(parser, args):
    if args.check < 0 or args.check > 2 * BANDS:
        parser.error("--check takes 0..64 points")


# ---------------------------------------------------------------- deck parts

def _temp(corner, temp):
    return corner.temp if temp is None else float(temp)


def _bits(band, v):
    return [(k, v if band >> k & 1 else 0.0) for k in range(5)]


def _vco_circuit(corner, temp, park=True):
    """The VCO with the real bias, its inputs from sources the .control part alters;
    park low (park=False) engages the iDAC line's filter, as with the loop closed."""
    v = corner.vdd
    lines = [corner.includes(), f".temp {temp:g}",
             "* KLU: about a sixth less time a step than the default solver on this deck.",
             ".options method=trap klu",
             f"vdd vdd 0 {v}",
             "vctr vctr 0 0"]
    lines += [f"vb{k} b{k} 0 0" for k in range(5)]
    lines += [
        "* en and park tied to vdd. park high bypasses the band iDAC's gate-line",
        "* filter (review L7), as during start-up and park, so that each point settles",
        "* in tens of ns; in the closed loop the filter only low-passes the line's noise.",
        "xbias vdd 0 vdd vdd ib_v2i ib_amp ib_cmp ib_d2s iu idac zarin_bias" if park else
        "* here park is low, as with the loop closed: the filter engaged, the line held\n"
        "xbias vdd 0 vdd 0 ib_v2i ib_amp ib_cmp ib_d2s iu idac zarin_bias",
        "* the pump's and comparators' bias outputs, unused here, sink into resistors",
        "rload_amp vdd ib_amp 10k",
        "rload_cmp vdd ib_cmp 10k",
        "riu vdd iu 100k",
        "xvco vdd 0 vdd vctr ib_v2i idac ib_d2s b0 b1 b2 b3 b4 ck zarin_vco",
        f"cck ck 0 {C_CK:g}",
        "* The ring's operating point is a symmetric balance: a kick starts it.",
        ".ic v(xvco.op)=0.8 v(xvco.on)=0",
        "* Bench aid, so that the ring starts from its settled operating point: the",
        "* band iDAC's gate line idac (20 pF or so, a time constant of about 70 ns with",
        "* the filter bypassed) carries no DC current, so its settled value is its DC",
        "* operating point. The ring's onset would kick the line through the mirrors'",
        "* gate-drain capacitance, and it would take several time constants to return.",
        "* A 10 nF capacitor to vdd (the line's own reference), switched onto the line",
        "* from the start, takes the line's DC value in the transient's operating point",
        "* and holds it while the ring starts; then the switch opens (1e12 ohm).",
        "* (pin's DC value 1: the switch is closed in the operating point too)",
        "vpin pin 0 1",
        "shold idac hold pin 0 swpin",
        "chold hold vdd 10n",
        ".model swpin sw vt=0.5 vh=0.1 ron=0.01 roff=1e12",
    ]
    return "\n".join(lines)


def osc_run(corner, temp, points, tag, meas_cycles=None, steps=None, settle_min=None, park=True, again=True):
    """One ngspice run of the VCO, a transient a point (dict band=, vctr= V, vdd=, key=, period= s);
    (f_hz, drift_pct, cycles, steps_per_cycle) a point, f = 0 under MIN_CYCLES periods."""
    # a point's lengths and time step follow the last period read under its key, so a
    # key's points should ascend in frequency
    temp = _temp(corner, temp)
    meas_cycles = meas_cycles or MEAS_CYCLES
    steps = steps or STEPS
    settle_min = settle_min or SETTLE_MIN
    keys = []
    for p in points:
        k = p.get("key", round(p["vctr"], 6))
        if k not in keys:
            keys.append(k)
    # op and on: absent from a behavioural VCO, whose ck is smooth
    ring = "vco" not in corner.behavioural
    saved = "v(ck) v(xvco.op) v(xvco.on)" if ring else "v(ck)"
    ctl = ["set num_threads=1", "set filetype=binary", "save " + saved.replace("v(", "").replace(")", "")]
    ctl += [f"set pe{i} = \"{PERIOD0:.4e}\"" for i in range(len(keys))]
    # a key's first time step: the shortest read so far (tg), else TMAX0
    ctl += [f"set tg = \"{TMAX0 * STEPS / steps:.4e}\""]
    first = set()
    supplies = []
    for n, p in enumerate(points):
        band, vc = p["band"], p["vctr"]
        key = keys.index(p.get("key", round(vc, 6)))
        if not 0 <= band < BANDS:
            raise BenchError(f"band {band} is outside 0..31")
        v = p.get("vdd", corner.vdd)
        supplies.append(v)
        mid = v / 2
        ctl += [f"* ---- point {n}: band {band}, Vctr {vc:.4f} V" + (f", supply {v:.3f} V" if "vdd" in p else ""),
                f"alter vdd dc = {v:.6f}"]
        ctl += [f"alter vb{k} dc = {x:.6f}" for k, x in _bits(band, v)]
        if key not in first:
            first.add(key)
            ctl.append(f"set tm{key} = \"$tg\"")
        if "period" in p:
            # a point run again: its own period sets its lengths and step
            ctl += [f"set pe{key} = \"{p['period']:.4e}\"",
                    f"set tm{key} = \"{p['period'] / steps / 1.25:.4e}\""]
        ctl += [f"alter vctr dc = {vc:.6f}",
                # the lengths from the key's period
                f"let q = {PIN_CYCLES} * $pe{key}",
                f"if q < {PIN_MIN:.4e}", f"  let q = {PIN_MIN:.4e}", "end",
                "set ra = \"$&q\"",
                f"let q = q + {T_EDGE:.4e}", "set rb = \"$&q\"",
                f"let d = {SETTLE_CYCLES} * $pe{key}",
                f"if d < {p.get('settle', settle_min):.4e}", f"  let d = {p.get('settle', settle_min):.4e}", "end",
                "let q = q + d", "set wa = \"$&q\"",
                f"let q = q + {p.get('cycles', meas_cycles) * 1.1:g} * $pe{key}", "set wb = \"$&q\"",
                "echo \"window " + str(n) + " $wa $wb\"",
                # the iDAC line held from the start to $ra
                "alter @vpin[pwl] = [ 0 1 $ra 1 $rb 0 ]",
                f"tran $tm{key} $wb 0 $tm{key}",
                f"write {tag}_{n}.raw {saved}",
                # a rough period for the key's next point, from the second rise:
                # ngspice misreads a first rise just after td
                # (doc/failures/osc-period-first-rise.md)
                "let ta = -1", "let tb = -1",
                f"meas tran ta when v(ck)={mid:.4f} rise=2 td=$wa > /dev/null",
                f"meas tran tb when v(ck)={mid:.4f} rise=6 td=$wa > /dev/null",
                "if ta > 0 and tb > ta",
                "  let q = (tb - ta)/4",
                f"  set pe{key} = \"$&q\"",
                f"  let q = q/{steps}/1.25",
                f"  set tm{key} = \"$&q\"",
                "  if q < $tg",
                "    set tg = \"$&q\"",
                "  end",
                "end",
                "destroy all"]
    ctl.append("echo osc_run_done")
    deck = (f"* ZARIN oscillator run {tag}: {len(points)} points, corner {corner.name}, {temp:g} C\n"
            f"{_vco_circuit(corner, temp, park)}\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    for n in range(len(points)):
        raw = corner.dir / f"{tag}_{n}.raw"
        if raw.exists():
            raw.unlink()
    text = ngspice(corner, deck, tag)
    if "osc_run_done" not in text:
        raise BenchError(f"the oscillator run {tag} did not reach its end")
    windows = {}
    for m in re.finditer(r"^window (\d+) (\S+) (\S+)\s*$", text, re.M):
        windows[int(m.group(1))] = (float(m.group(2)), float(m.group(3)))
    out = []
    for n, v in enumerate(supplies):
        if n not in windows:
            raise BenchError(f"the oscillator run {tag} printed no window for point {n}")
        a, b = windows[n]
        raw = corner.dir / f"{tag}_{n}.raw"
        if not raw.exists():
            raise BenchError(f"the oscillator run {tag} wrote no {raw.name}")
        w = read_raw(raw)
        x = w["v(xvco.op)"] - w["v(xvco.on)"] if ring else None
        out.append(window_figures(w["time"], w["v(ck)"], x, v, a, b, meas_cycles,
                                  f"the oscillator run {tag}, point {n}"))
    # a point far faster or slower than the point before it under its key (a
    # band plan out of order) reads too few time points a cycle or too few
    # periods: it is run again on its own, from the period it read, or from
    # PERIOD0 and TMAX0 where it read none
    coarse = [n for n, r in enumerate(out) if r[0] <= 0 or r[3] < STEPS_MIN]
    if coarse and again:
        redo = osc_run(corner, temp, [dict(points[n], key=f"again{n}",
                                           **({"period": 1 / out[n][0]} if out[n][0] > 0 else {}))
                                      for n in coarse],
                       f"{tag}_again", meas_cycles, steps, settle_min, park, again=False)
        for n, r in zip(coarse, redo):
            out[n] = r
    return out


def window_figures(t, ck, x, v, a, b, meas_cycles, what):
    """One point's (f_hz, drift_pct, cycles, steps_per_cycle) over its window [a, b]: ck's
    rising edges at v / 2 count the periods, read at the ring's differential output x
    (None: a behavioural VCO, read at ck); f = 0 under MIN_CYCLES periods."""
    edges = crossings(t, ck, v / 2)
    e = edges[(edges >= a) & (edges <= b)]
    if len(e) < min(MIN_CYCLES, meas_cycles - 2) + 1:
        return (0.0, 0.0, max(len(e) - 1, 0), 0.0)
    if x is not None:
        # the periods at the ring's differential output (see DRIFT_MAX_PCT)
        edges = crossings(t, x, 0.0)
        ring_e = edges[(edges >= a) & (edges <= b)]
        if abs(len(ring_e) - len(e)) > 1:
            raise BenchError(f"{what}: ck rises {len(e)} times in the window "
                             f"where the ring's output does {len(ring_e)} times: the D2S does not follow the ring")
        e = ring_e
    cycles = len(e) - 1
    f = cycles / (e[-1] - e[0])
    # drift from a line fitted to the periods: they scatter by a few 0.1 % with
    # the time step, its slope does not
    per = np.diff(e)
    slope = np.polyfit(np.arange(cycles), per, 1)[0]
    drift = -100 * slope * (cycles - 1) / per.mean()
    per_cycle = np.count_nonzero((t >= e[0]) & (t <= e[-1])) / cycles
    return (f, drift, cycles, per_cycle)


def _checked(res, what):
    """f of a segment, or an error when the point did not oscillate or is unsettled."""
    f, drift, cycles, steps = res
    if f <= 0:
        raise BenchError(f"{what}: the ring does not oscillate ({cycles} periods in the window)")
    if abs(drift) > DRIFT_MAX_PCT:
        raise BenchError(f"{what}: not settled, the window's halves differ by {drift:.3f} %")
    if steps < STEPS_MIN:
        raise BenchError(f"{what}: only {steps:.0f} time points a cycle")
    return f


# ---------------------------------------------------------------- trip points

def trip_points(corner, temp=None, tag=None):
    """The comparators' trip points on the ladder's taps, from a slow ramp across each,
    and their delay at 20 mV of overdrive: a dict in V and s."""
    temp = _temp(corner, temp)
    tag = tag or f"trip_{temp:g}".replace("-", "m")
    v = corner.vdd
    mid = v / 2
    amp, rate = 0.12, 20e3         # +-120 mV about each tap at 20 mV/us
    t_leg = 2 * amp / rate
    od = 0.02                      # overdrive for the delay
    deck = f"""* ZARIN window comparators on the ladder: trip points and delay, corner {corner.name}, {temp:g} C
{corner.includes()}
.temp {temp:g}
.options method=trap
vdd vdd 0 {v}
vctr vctr 0 {VM * v}
* bias enabled, park high (its iDAC filter bypass; it does not touch ib_cmp)
xbias vdd 0 vdd vdd ib_v2i ib_amp ib_cmp ib_d2s iu idac zarin_bias
rload_v2i vdd ib_v2i 10k
rload_amp vdd ib_amp 10k
rload_d2s vdd ib_d2s 10k
riu vdd iu 100k
ridac vdd idac 10k
* ladder on, park switches open (park low): the taps as the loop sees them
vparkl parkl 0 0
xlad vdd 0 vdd parkl vdd vctr vctr vl vm vh zarin_ladder
xclo vdd 0 vl vctr ib_cmp lo zarin_cmp_lo
xchi vdd 0 vctr vh ib_cmp hi zarin_cmp_hi
.control
set num_threads=1
op
let vlt = v(vl)
let vmt = v(vm)
let vht = v(vh)
echo "tap_vl = $&vlt"
echo "tap_vm = $&vmt"
echo "tap_vh = $&vht"
* ramps: from VM down to VL + {amp}, slowly down to VL - {amp} and back up, then
* to VH - {amp}, slowly up to VH + {amp} and back down, then to VM (taps as measured)
let q = vmt
set a0 = "$&q"
let q = vlt + {amp}
set a1 = "$&q"
let q = vlt - {amp}
set a2 = "$&q"
let q = vht - {amp}
set a3 = "$&q"
let q = vht + {amp}
set a4 = "$&q"
alter @vctr[pwl] = [ 0 $a0 1u $a1 {1e-6 + t_leg:.6e} $a2 {1e-6 + 2 * t_leg:.6e} $a1 {2e-6 + 2 * t_leg:.6e} $a3 {2e-6 + 3 * t_leg:.6e} $a4 {2e-6 + 4 * t_leg:.6e} $a3 {3e-6 + 4 * t_leg:.6e} $a0 ]
tran 2n {3.5e-6 + 4 * t_leg:.6e} 0 5n
let vlf = -1
let vlr = -1
let vhr = -1
let vhf = -1
meas tran vlf find v(vctr) when v(lo)={mid:.4f} rise=1 > /dev/null
meas tran vlr find v(vctr) when v(lo)={mid:.4f} fall=1 > /dev/null
meas tran vhr find v(vctr) when v(hi)={mid:.4f} rise=1 > /dev/null
meas tran vhf find v(vctr) when v(hi)={mid:.4f} fall=1 > /dev/null
echo "trip_vl_fall = $&vlf"
echo "trip_vl_rise = $&vlr"
echo "trip_vh_rise = $&vhr"
echo "trip_vh_fall = $&vhf"
* delay: Vctr held {1e3 * od:g} mV inside each trip point, then stepped {1e3 * od:g} mV beyond it
let q = vlf + {od}
set b1 = "$&q"
let q = vlf - {od}
set b2 = "$&q"
let q = vhr - {od}
set b3 = "$&q"
let q = vhr + {od}
set b4 = "$&q"
alter @vctr[pwl] = [ 0 $a0 0.2u $b1 1u $b1 1.0001u $b2 2u $b2 2.2u $a0 2.4u $b3 3u $b3 3.0001u $b4 4u $b4 ]
tran 0.1n 4u 0 0.5n
let dlo = -1
let dhi = -1
meas tran dlo when v(lo)={mid:.4f} rise=1 td=1u > /dev/null
meas tran dhi when v(hi)={mid:.4f} rise=1 td=3u > /dev/null
echo "trip_t_lo = $&dlo"
echo "trip_t_hi = $&dhi"
.endc
.end
"""
    text = ngspice(corner, deck, tag)
    got = {}
    for name in ("tap_vl", "tap_vm", "tap_vh", "trip_vl_fall", "trip_vl_rise", "trip_vh_rise",
                 "trip_vh_fall", "trip_t_lo", "trip_t_hi"):
        m = re.search(rf"^{name} = (\S+)", text, re.M)
        if not m:
            raise BenchError(f"the trip deck {tag} printed no {name}")
        got[name] = float(m.group(1))
    for name in ("trip_vl_fall", "trip_vl_rise", "trip_vh_rise", "trip_vh_fall"):
        if got[name] <= 0:
            raise BenchError(f"{name}: the comparator did not trip within {1e3 * amp:.0f} mV of its tap "
                             f"(deck {tag})")
    for name in ("trip_t_lo", "trip_t_hi"):
        if got[name] <= 0:
            raise BenchError(f"{name}: the comparator did not switch {1e3 * od:g} mV beyond its trip point")
    t_lo = got["trip_t_lo"] - 1.0001e-6
    t_hi = got["trip_t_hi"] - 3.0001e-6
    # a crossing read before the step is ngspice's misread first rise after td
    # (doc/failures/osc-period-first-rise.md), never a delay
    if min(t_lo, t_hi) <= 0:
        raise BenchError(f"the trip deck {tag} read a comparator edge before its step (t_lo {t_lo:.3e} s, "
                         f"t_hi {t_hi:.3e} s)")
    return dict(vl_fall=got["trip_vl_fall"], vl_rise=got["trip_vl_rise"],
                vh_rise=got["trip_vh_rise"], vh_fall=got["trip_vh_fall"],
                t_cmp=max(t_lo, t_hi), t_cmp_lo=t_lo, t_cmp_hi=t_hi,
                vl_tap=got["tap_vl"], vm_tap=got["tap_vm"], vh_tap=got["tap_vh"])


# ---------------------------------------------------------------- for the model bench

def osc_table(corner, temps, v_list, jobs=1, cycles=MEAS_CYCLES):
    """f (Hz) of every band at every Vctr of v_list (V, ascending) at each temperature:
    array (len(temps), 32, len(v_list)), one ngspice run a temperature."""
    # about 1.5 to 2.5 s of one core a point (tt), so 32 x 9 points is 7 to 12 minutes
    # a temperature; cycles = 8 saves about a third
    v_list = [float(x) for x in v_list]
    if any(b <= a for a, b in zip(v_list, v_list[1:])):
        raise BenchError("osc_table: v_list must ascend")
    points = [dict(band=band, vctr=vc, key=j) for band in range(BANDS) for j, vc in enumerate(v_list)]

    def one(temp):
        res = osc_run(corner, temp, points, f"table_{float(temp):g}".replace("-", "m"), meas_cycles=cycles)
        out = np.zeros((BANDS, len(v_list)))
        for p, r in zip(points, res):
            out[p["band"], p["key"]] = _checked(
                r, f"table at {float(temp):g} C, band {p['band']}, Vctr {p['vctr']:.3f} V")
        return out

    if jobs > 1:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            return np.array(list(pool.map(one, temps)))
    return np.array([one(temp) for temp in temps])


def direct_f(corner, temp, points, cycles=DIRECT_CYCLES, steps=DIRECT_STEPS, tag=None):
    """Long direct runs at a few (band, vctr_V) points for the table's check (review
    L10): Hz, in the order of `points`."""
    # a key a point, each after a short probe that sets its time step and window
    order = sorted(range(len(points)), key=lambda i: (points[i][0], points[i][1]))
    pts = []
    for i in order:
        p = dict(band=int(points[i][0]), vctr=float(points[i][1]), key=f"direct{i}")
        pts += [dict(p, cycles=MIN_CYCLES + 2, settle=SETTLE_MIN), p]
    res = osc_run(corner, temp, pts, tag or f"direct_{_temp(corner, temp):g}".replace("-", "m"),
                  meas_cycles=cycles, steps=steps, settle_min=DIRECT_SETTLE)
    f = [0.0] * len(points)
    for i, p, r in zip(order, pts[1::2], res[1::2]):
        f[i] = _checked(r, f"direct run, band {p['band']}, Vctr {p['vctr']:.3f} V")
    return f


# ---------------------------------------------------------------- band hops

# the carries a hop in lock crosses (review N1), the bits through kit buf_2 cells (review M4)
HOP_CARRIES = [(15, 16), (7, 8), (23, 24), (0, 1)]
HOP_START = 40e-9         # the ring's start (the line held for its first HOP_HOLD)
HOP_HOLD = 10e-9
HOP_PRE = 40e-9           # the phase before a hop is fitted over this (band 0 at ss, -40 C: 6 periods)
HOP_AFTER = 160e-9        # a hop's segment; every hop of the drawn ring settled within 45 ns
                          # in design runs
HOP_FIT = 40e-9
HOP_GOAL_T = 100e-9       # the goal's settling time: 1 % of the step left after 100 ns
HOP_STEPS = 50            # time points a cycle (100 moved no figure by more than 0.01 ns or 0.05 %)
HOP_EDGE = 50e-12         # the logic flop's edge before its output cell


def _hop_deck(corner, temp, vctr, carries, t_tran, tmax, tag):
    """One ngspice run, park low and Vctr held; each carry a transient, band a up to b
    and back."""
    v = corner.vdd
    lines = [corner.includes(), f".temp {temp:g}",
             ".options method=trap klu",
             f"vdd vdd 0 {v}", f"vddl vddl 0 {v}", f"vctr vctr 0 {vctr:.6f}",
             "xbias vdd 0 vdd 0 ib_v2i ib_amp ib_cmp ib_d2s iu idac zarin_bias",
             "rload_amp vdd ib_amp 10k", "rload_cmp vdd ib_cmp 10k", "riu vdd iu 100k",
             "xvco vdd 0 vdd vctr ib_v2i idac ib_d2s b0 b1 b2 b3 b4 ck zarin_vco",
             f"cck ck 0 {C_CK:g}",
             ".ic v(xvco.op)=0.8 v(xvco.on)=0",
             "vpin pin 0 1", "shold idac hold pin 0 swpin", "chold hold vdd 10n",
             ".model swpin sw vt=0.5 vh=0.1 ron=0.01 roff=1e12"]
    for k in range(5):
        lines += [f"vb{k} b{k}_l 0 0", f"xdrv_b{k} b{k}_l 0 0 vddl vddl b{k} sky130_fd_sc_hd__buf_2"]
    t1 = HOP_START + HOP_PRE
    t2 = t1 + HOP_AFTER
    ctl = ["set num_threads=1", "set filetype=binary",
           "save v(xvco.op) v(xvco.on) v(ck) v(idac) v(xvco.xring.vcas)"]
    for n, (a, b) in enumerate(carries):
        for k in range(5):
            xa, xb = (v if a >> k & 1 else 0.0), (v if b >> k & 1 else 0.0)
            ctl.append(f"alter @vb{k}[pwl] = [ 0 {xa:g} {t1:.4e} {xa:g} {t1 + HOP_EDGE:.4e} {xb:g} "
                       f"{t2:.4e} {xb:g} {t2 + HOP_EDGE:.4e} {xa:g} ]")
        ctl += [f"alter @vpin[pwl] = [ 0 1 {HOP_HOLD:.4e} 1 {HOP_HOLD + T_EDGE:.4e} 0 ]",
                f"tran {tmax:.4e} {t_tran:.4e} 0 {tmax:.4e}",
                f"write {tag}_{n}.raw v(xvco.op) v(xvco.on) v(idac) v(xvco.xring.vcas)",
                "destroy all"]
    ctl.append("echo hop_run_done")
    return (f"* ZARIN band hops, corner {corner.name}, {temp:g} C, Vctr {vctr:.4f} V\n"
            + "\n".join(lines) + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n")


def _hop_figures(t, x, t_hop, t_end):
    """Phase lost against an instant step to the final frequency (s of output time),
    settling to 1 % of the step (s) and the step left at HOP_GOAL_T (fraction)."""
    e = crossings(t, x, 0.0)
    pre = e[(e >= t_hop - HOP_PRE) & (e < t_hop)]
    post = e[(e >= t_end - HOP_FIT) & (e < t_end)]
    if len(pre) < 5 or len(post) < 5:
        raise BenchError(f"hop at {t_hop * 1e9:.1f} ns: the ring holds too few periods "
                         f"({len(pre)} before, {len(post)} in the final window)")
    # phase in cycles, fitted before and at the end
    idx = np.arange(len(e))
    ia = idx[(e >= t_hop - HOP_PRE) & (e < t_hop)]
    ib = idx[(e >= t_end - HOP_FIT) & (e < t_end)]
    pa = np.polyfit(pre, ia, 1)            # cycles = pa[0] t + pa[1]
    pb = np.polyfit(post, ib, 1)
    fa, fb = pa[0], pb[0]
    phi_hop = np.polyval(pa, t_hop)
    # lost cycles at t_end against an instant step
    lost = (phi_hop + fb * (t_end - t_hop)) - np.polyval(pb, t_end)
    # frequency over each 4 periods after the hop, against the final one
    k0 = int(np.searchsorted(e, t_hop))
    seg = e[k0:]
    seg = seg[seg < t_end]
    w = 4
    fm = w / (seg[w:] - seg[:-w])
    tm = 0.5 * (seg[w:] + seg[:-w])
    step = abs(fb - fa)
    off = np.abs(fm - fb) / step if step > 0 else np.zeros_like(fm)
    late = tm[off > 0.01]
    settle = (late[-1] - t_hop) if len(late) else 0.0
    left = np.interp(t_hop + HOP_GOAL_T, tm, off)
    return lost / fb, settle, left, fa, fb


def hop_run(corner, temp, vctr, carries=HOP_CARRIES, tag="hop"):
    """Band hops at Vctr, each carry (a, b) up and back in one transient: a dict a hop
    (lost and settle in s, left a fraction, f in Hz, the line's kick and vcas in V)."""
    temp = _temp(corner, temp)
    f_hi = 2.0e9 if corner.name == "ff" else 1.6e9
    tmax = 1 / f_hi / HOP_STEPS
    t1 = HOP_START + HOP_PRE
    t2 = t1 + HOP_AFTER
    t_tran = t2 + HOP_AFTER
    for n in range(len(carries)):
        raw = corner.dir / f"{tag}_{n}.raw"
        if raw.exists():
            raw.unlink()
    text = ngspice(corner, _hop_deck(corner, temp, vctr, carries, t_tran, tmax, tag), tag)
    if "hop_run_done" not in text:
        raise BenchError(f"the hop run {tag} did not reach its end")
    out = []
    for n, (a, b) in enumerate(carries):
        raw = corner.dir / f"{tag}_{n}.raw"
        if not raw.exists():
            raise BenchError(f"the hop run {tag} wrote no {raw.name}")
        w = read_raw(raw)
        t = w["time"]
        x = w["v(xvco.op)"] - w["v(xvco.on)"]
        line = w["v(idac)"]
        vcas = w["v(xvco.xring.vcas)"]
        for (fr, to, th, te) in ((a, b, t1, t2), (b, a, t2, t_tran)):
            lost, settle, left, fa, fb = _hop_figures(t, x, th, te)
            before = np.interp(th - 1e-9, t, line)
            after = np.interp(te, t, line)
            vc0 = np.interp(th - 1e-9, t, vcas)
            span = (t >= th) & (t < te)
            exc = vcas[span] - vc0
            peak = exc[np.argmax(np.abs(exc))]
            out.append(dict(fr=fr, to=to, lost=lost, settle=settle, left=left, fa=fa, fb=fb,
                            kick=after - before, vcas=peak))
    return out


def pair_overlap(lo_vl, lo_vh, hi_vl, hi_vh):
    """The overlap (%) of a band pair from each band's f at VL and VH (specification,
    Figures, osc): a pair that falls or stays flat counts as -100."""
    top = max(lo_vh - lo_vl, hi_vh - hi_vl)
    if hi_vl <= lo_vl or hi_vh <= lo_vh or top <= 0:
        return -100.0
    return 100 * (lo_vh - hi_vl) / top


def band_figures(f_vl, f_vh, vl, vh):
    """The band plan from every band at VL and VH (Hz): each band's span (Hz), the
    overlap of each pair k, k + 1 (%, specification, Figures, osc), Kvco (Hz/V) and the
    band steps at VL, then at VH (%)."""
    span = f_vh - f_vl
    ov = np.array([pair_overlap(f_vl[k], f_vh[k], f_vl[k + 1], f_vh[k + 1]) for k in range(BANDS - 1)])
    kvco = span / (vh - vl)
    step = np.concatenate([100 * (f_vl[1:] - f_vl[:-1]) / f_vl[:-1],
                           100 * (f_vh[1:] - f_vh[:-1]) / f_vh[:-1]])
    return span, ov, kvco, step


# ---------------------------------------------------------------- the bench

def run(corner, args):
    start = time.time()
    temp = corner.temp
    v = corner.vdd

    # 1. trip points
    tp = trip_points(corner, temp, "trip")
    vl, vh = tp["vl_fall"], tp["vh_rise"]
    print(f"vl_v = {vl:.5f}")
    print(f"vh_v = {vh:.5f}")
    print(f"vl_rise_v = {tp['vl_rise']:.5f}")
    print(f"vh_fall_v = {tp['vh_fall']:.5f}")
    print(f"hyst_lo_mv = {1e3 * (tp['vl_rise'] - tp['vl_fall']):.2f}")
    print(f"hyst_hi_mv = {1e3 * (tp['vh_rise'] - tp['vh_fall']):.2f}")
    print(f"tap_vl_v = {tp['vl_tap']:.5f}")
    print(f"tap_vm_v = {tp['vm_tap']:.5f}")
    print(f"tap_vh_v = {tp['vh_tap']:.5f}")
    print(f"t_cmp_lo_ns = {1e9 * tp['t_cmp_lo']:.2f}")
    print(f"t_cmp_hi_ns = {1e9 * tp['t_cmp_hi']:.2f}")
    if not vl < vh:
        raise BenchError(f"the window is empty: VL {vl:.4f} V is not below VH {vh:.4f} V")
    t_trip = time.time() - start

    # 2. every band at VL and VH, then band 0 at Vctr = 0
    points = ([dict(band=k, vctr=vl, key="vl") for k in range(BANDS)]
              + [dict(band=k, vctr=vh, key="vh") for k in range(BANDS)]
              + [dict(band=0, vctr=0.0, key="v0")])
    res = osc_run(corner, temp, points, "bands")
    f_vl = np.array([_checked(res[k], f"band {k} at VL") for k in range(BANDS)])
    f_vh = np.array([_checked(res[BANDS + k], f"band {k} at VH") for k in range(BANDS)])
    # 0 when band 0 stops at Vctr = 0 (review R9)
    f0v0 = _checked(res[-1], "band 0 at Vctr = 0") if res[-1][0] > 0 else 0.0
    good = [r for r in res if r[0] > 0]
    drift = max(abs(r[1]) for r in good)
    steps = min(r[3] for r in good)
    cycles = min(r[2] for r in good)
    t_bands = time.time() - start - t_trip

    span, ov, kvco, step = band_figures(f_vl, f_vh, vl, vh)
    print(f"f_min_mhz = {f_vl[0] / 1e6:.3f}")
    print(f"f_max_mhz = {f_vh[-1] / 1e6:.3f}")
    print(f"overlap_min_pct = {ov.min():.2f}")
    print(f"overlap_min_pair = {int(np.argmin(ov))}")
    for k in range(BANDS):
        print(f"f_b{k}_vl_mhz = {f_vl[k] / 1e6:.3f}")
        print(f"f_b{k}_vh_mhz = {f_vh[k] / 1e6:.3f}")
    print(f"kvco_min_mhz_per_v = {kvco.min() / 1e6:.2f}")
    print(f"kvco_max_mhz_per_v = {kvco.max() / 1e6:.2f}")
    print(f"step_max_pct = {step.max():.3f}")
    print(f"f_b0_v0_mhz = {f0v0 / 1e6:.3f}")
    print(f"settle_drift_max_pct = {drift:.4f}")
    print(f"window_cycles_min = {cycles}")
    print(f"steps_per_cycle_min = {steps:.1f}")

    # 3. supply pushing at the band that holds 775 MHz nearest VM
    vm = tp["vm_tap"]
    holds = [k for k in range(BANDS) if f_vl[k] <= TARGET <= f_vh[k] and span[k] > 0]
    if holds:
        v775 = {k: vl + (TARGET - f_vl[k]) / span[k] * (vh - vl) for k in holds}
        band = min(holds, key=lambda k: abs(v775[k] - vm))
    else:
        # no band holds 775 MHz: the nearest at VM
        f_vm = f_vl + span * (vm - vl) / (vh - vl)
        band = int(np.argmin(np.abs(f_vm - TARGET)))
    points = [dict(band=band, vctr=vm, vdd=v + dv, settle=PUSH_SETTLE) for dv in (-PUSH_DV, 0.0, PUSH_DV)]
    res = osc_run(corner, temp, points, "push")
    fp = [_checked(r, f"band {band} at VM, supply {v + dv:.3f} V")
          for r, dv in zip(res, (-PUSH_DV, 0.0, PUSH_DV))]
    print(f"push_band = {band}")
    print(f"f_push_band_vm_mhz = {fp[1] / 1e6:.3f}")
    print(f"push_mhz_per_v = {(fp[2] - fp[0]) / (2 * PUSH_DV) / 1e6:.1f}")
    t_push = time.time() - start - t_trip - t_bands

    # optional: against long direct runs, in % and in the band step
    if args.check:
        picks = np.unique(np.linspace(0, 2 * BANDS - 1, args.check).round().astype(int))
        points = [(int(p) // 2, vl if p % 2 == 0 else vh) for p in picks]
        t0 = time.time()
        fd = direct_f(corner, temp, points)
        errs, lsbs = [], []
        for (b, vc), f in zip(points, fd):
            fk = f_vl if vc == vl else f_vh
            lsb = abs(fk[b + 1] - fk[b]) if b + 1 < BANDS else abs(fk[b] - fk[b - 1])
            errs.append(100 * (fk[b] - f) / f)
            lsbs.append((fk[b] - f) / lsb)
            print(f"check_b{b}_{'vl' if vc == vl else 'vh'}_err_pct = {errs[-1]:.4f}")
        print(f"check_err_max_pct = {max(abs(e) for e in errs):.4f}")
        print(f"check_err_max_lsb = {max(abs(e) for e in lsbs):.4f}")
        print(f"time_check_s = {time.time() - t0:.1f}")

    print(f"time_trip_s = {t_trip:.1f}")
    print(f"time_bands_s = {t_bands:.1f}")
    print(f"time_push_s = {t_push:.1f}")
    print(f"time_s = {time.time() - start:.1f}")
