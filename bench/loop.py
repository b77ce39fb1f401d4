"""Mode loop: the closed loop at N = 31, 775 MHz, in the specification's runs.

They stand in for one whole transistor deck of about an hour a corner (review M2; that
deck is mode lockdeck); the datasheet, section The loop, describes each run. count_errors
counts run C's feedback periods with A's and B's; locked takes A and B, which the
specification names. The bench exits 0 when its runs ran, whatever rows the figures
meet, and non-zero when a simulation or a measurement fails (review L12).
"""

import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from deck import (BenchError, F_REF, N_LOOP, ROOT, VM, C_LOAD, SWITCHING, crossings, logic_drivers, ngspice,
                  pair_edges, read_raw)

T_REF = 1 / F_REF
TARGET = F_REF * N_LOOP          # 775 MHz
SLIP = T_REF                     # a cycle slip: |theta| >= one reference period
JUDGED = 2e-6                    # the judged part before the step
# the wrapper's done bit: it needs the define, the settling run ignores the bit
JUDGED_CYCLES = 51
# The step's time is set before the run: the logic closes 54 REF cycles after the start
# (EN in cycle 9, its synchroniser, W = 40 of park, 4 at the band: 2.166 us in every
# design run), T_CLOSE_MAX with a margin; then the model's LOCK x LOCK_MARGIN and the
# judged 2 us. The model predicted LOCK 0.0-1.4 us late in the CI run of c1c2483 (3.24
# against 2.76 us at tt, 4.12 against 2.76 at ss). A later closing is an error of the
# run; a later LOCK leaves lock_flag at 0.
T_CLOSE_MAX, LOCK_MARGIN = 2.3e-6, 1.3
SETTLE_BAND = 100e-12            # settled within 100 ps of the loop's own static phase error
# held after the step, or twice the model's settling if longer (review L9); the
# transistor loop settled in 1.35, 1.99 and 0.99 us at tt, ss, ff (CI run of c1c2483)
AFTER_US = 3.0
# The fit's Vctr points, fractions of VDD, past VL and VH, where the closing kick, the
# acquisition and the step take Vctr (0.66 to 0.98 V at the three corners in the CI
# run of db9c862); the oscillators extend the end segments beyond.
FIT_V = [0.28, 0.35, 0.42, 0.48, 0.55, 0.62, 0.68]
FIT_SETTLE, FIT_CYCLES = 100e-9, 24
# the logic's outputs to the analog blocks (through kit cells: review M4)
CONTROLS = ["b4", "b3", "b2", "b1", "b0", "p3", "p2", "p1", "p0", "n4", "n3", "n2", "n1", "n0",
            "mmd_rst", "cp_en", "park", "parkb", "bias_en"]
# zarin_settle.sv's vectors, MSB first (tool notes)
SETTLE_IN = ["ref", "fb", "lo", "hi", "up_late", "dn_late", "osc_m", "osc_0", "osc_p"]
SETTLE_OUT = CONTROLS + ["lock", "lol", "done", "fb_o", "off_band"]
# bridge edges: REF as a crystal oscillator's squarer, FB as the last TSPC cell, the
# controls as the logic's flops (the kit cells then set the edge the blocks see)
REF_EDGE, FB_EDGE, CTL_EDGE = 100e-12, 60e-12, 50e-12
# d_cosim's output delay: above the run's largest time step (0.2 ns)
COSIM_DELAY = 0.25e-9
# transistor runs: the iDAC line held for the ring's first T_HOLD (the osc bench holds
# 3 periods, at least 8 ns), the divider released at T_RELEASE, run B B_OFF off
T_HOLD, T_RELEASE, TRAN_CYCLES, B_OFF = 20e-9, 40e-9, 10, 1e-9
# run A's spur window; its theta should move less than 5 ps a cycle there (review N3)
SPUR_CYCLES = 8
# The ring runs (review N3) hold the iDAC line at the settling run's value as the
# transistor runs do: the ring moves about 6 MHz a mV of the line (tt), and at the
# line's own operating point it ran 0.05 % slower (design runs, tt).
RING_DV = 5e-3
RING_WIN = (T_RELEASE + (TRAN_CYCLES - SPUR_CYCLES) * T_REF, T_RELEASE + TRAN_CYCLES * T_REF)
# run C (review N1): the band steps across a carry at REF edge HOP_EDGE; it runs a
# slip's length past its last edge, so that an unpaired edge is a slip
HOP_EDGE, TRAN_C_CYCLES = 1, 20
# The drift run reads r 0.95 to 2.95 us after park falls; the loop's judged part lies
# later after its own park fall (2.6 to 4.6 us at tt, design run of 2026-12-21), so a
# drift that decays after the fall reads larger here.
DRIFT_STOP, DRIFT_PARK = 3e-6, 50e-9
# before the first REF edges the logic's outputs may be X, bridged to VDD / 2
T_DEFINED = 20e-9
LOCK_CYCLES = 64


def add_arguments(parser):
    parser.add_argument("--band", type=int, help="skip the band pick and close at this band (0..31)")
    parser.add_argument("--phase-step", type=float, default=2.0, help="reference phase step, ns")
    parser.add_argument("--after", type=float, default=AFTER_US,
                        help=f"time the settling run holds after the step, us (default {AFTER_US})")
    parser.add_argument("--corners", help="corners at which the runs are made (design runs); at any other "
                        "corner the bench stops at once with an error, so that its rows fail there")
    parser.add_argument("--model", choices=["measured", "plan"], default="measured",
                        help="the model and the behavioural oscillator and divider: from this run's block "
                        "figures and direct oscillator runs (the bench), or from the architecture's plan "
                        "values (a design run, no sign-off figure)")
    parser.add_argument("--rtl", help="folder of the logic's .sv files (default rtl/; another is a design run)")


def check_arguments(parser, args):
    if args.band is not None and not 0 <= args.band <= 31:
        parser.error(f"--band {args.band} is outside 0..31")
    if args.after < 0.5:
        parser.error("--after: the settling run needs at least 0.5 us after the step")


# ---------------------------------------------------------------- shared deck parts

def ref_pwl(v, edges, rise=REF_EDGE):
    """A 25 MHz reference as a PWL with rising edges at `edges` (s), low before the first."""
    points = ["0 0"]
    for t0 in edges:
        points += [f"{t0:.6e} 0", f"{t0 + rise:.6e} {v}", f"{t0 + T_REF / 2:.6e} {v}",
                   f"{t0 + T_REF / 2 + rise:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def logic_edges(t, x, v, rising=True):
    """Edges of one of the logic's outputs, once its values are defined."""
    e = crossings(t, x, v / 2, rising)
    return e[e > T_DEFINED]


def spur(t, v, win, carrier):
    """The larger reference sideband against the carrier, dBc, from the output's
    spectrum over the window (uniformly resampled, Blackman-Harris window)."""
    if not t[0] <= win[0] < win[1] <= t[-1]:
        raise BenchError(f"the spur's window {win[0] * 1e6:.3f}-{win[1] * 1e6:.3f} us lies outside the run")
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

    if peak(carrier) < 0.5 * spectrum.max():
        raise BenchError(f"the output's spectrum has no carrier at {carrier / 1e6:.1f} MHz")
    return 20 * np.log10(max(peak(carrier - F_REF), peak(carrier + F_REF)) / peak(carrier))


def build_logic(corner, top, defines, rtl_dir=None):
    """Compile bench/cosim/TOP.sv (with the other wrappers there) and the RTL into
    the run folder with Icarus, in this run."""
    rtl_dir = Path(rtl_dir or ROOT / "rtl")
    sources = sorted(rtl_dir.glob("*.sv"))
    if not any(s.name == "zarin_logic.sv" for s in sources):
        raise BenchError(f"{rtl_dir} holds no zarin_logic.sv: the settling run needs the logic")
    vvp = corner.dir / f"{top}.vvp"
    if vvp.exists():
        vvp.unlink()
    cmd = (["iverilog", "-g2012", *defines, "-s", top, "-o", str(vvp)]
           + [str(p) for p in sorted((ROOT / "bench/cosim").glob("*.sv"))] + [str(s) for s in sources])
    try:
        done = subprocess.run(cmd, capture_output=True, text=True, cwd=corner.dir)
    except FileNotFoundError:
        raise BenchError("iverilog is not on PATH: the settling run needs Icarus Verilog")
    (corner.dir / f"iverilog_{top}.log").write_text(" ".join(cmd) + "\n" + done.stdout + done.stderr)
    if done.returncode or not vvp.exists():
        raise BenchError(f"iverilog failed on {top} (exit {done.returncode}): {(done.stderr or done.stdout).strip()[:400]}")
    return vvp


# ---------------------------------------------------------------- band pick

def vco_lines(en, park):
    """Deck lines of the VCO (zarin_vco) with the real bias (zarin_bias), as the
    oscillator decks of the band pick and the drift run hold them."""
    return f"""xbias vdd 0 {en} {park} ib_v2i ib_amp ib_cmp ib_d2s iu idac zarin_bias
* the pump's and comparators' bias outputs, unused here, sink into resistors
rload_amp vdd ib_amp 10k
rload_cmp vdd ib_cmp 10k
riu vdd iu 100k
xvco vdd 0 {en} vctr ib_v2i idac ib_d2s b0 b1 b2 b3 b4 ck zarin_vco
* ck's load: the first divider cell and the output buffer's input
cck ck 0 20f"""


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
{vco_lines("en", "park")}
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
    """The band the sequencer's search would pick: successive approximation on f(VM),
    then the nearer of it and the band above; two bits a round, three decks at once."""
    cache = {}

    def measure(bands):
        todo = sorted(set(b for b in bands if b not in cache and 0 <= b <= 31))
        with ThreadPoolExecutor(max(len(todo), 1)) as pool:
            for b, f in zip(todo, pool.map(lambda b: osc_frequency(corner, b, VM, f"b{b}_vm"), todo)):
                cache[b] = f

    band = 0
    for hi, lo in ((16, 8), (4, 2)):
        measure([band | hi, band | lo, band | hi | lo])
        for bit in (hi, lo):
            if cache[band | bit] <= target:
                band |= bit
    measure([band | 1, (band | 1) + 1, band + 1])
    if cache[band | 1] <= target:
        band |= 1
    measure([band, band + 1])              # band 0 only, when every trial ran too fast
    if band < 31 and abs(cache[band + 1] - target) < abs(cache[band] - target):
        band += 1
    return band, cache[band]


# ---------------------------------------------------------------- fit: the behavioural oscillator's curves

def fit_bands(band):
    return [b for b in (band - 1, band, band + 1) if 0 <= b <= 31]


def fit_curves(corner, band):
    """f(Vctr) of the start band and its neighbours at FIT_V, one direct oscillator run
    (osc.osc_run) a band, side by side: {band: (v_grid, f)}."""
    import osc
    v_grid = np.array(FIT_V) * corner.vdd

    def one(b):
        # one key: each point's window and step follow the period before it; park low,
        # as in lock (park high adds a second reference diode)
        res = osc.osc_run(corner, corner.temp, [dict(band=b, vctr=float(x), key=0, settle=FIT_SETTLE)
                                                for x in v_grid],
                          f"fit_b{b}", meas_cycles=FIT_CYCLES, park=False)
        return np.array([osc._checked(r, f"fit, band {b}, Vctr {x:.3f} V") for r, x in zip(res, v_grid)])

    bands = fit_bands(band)
    with ThreadPoolExecutor(len(bands)) as pool:
        f = dict(zip(bands, pool.map(one, bands)))
    return {b: (v_grid, f[b]) for b in bands}


def plan_curves(corner, band, params):
    """The same curves from the model's plan values (--model plan, a design run)."""
    from model.osc import Osc
    o = Osc(params)
    v_grid = np.array(FIT_V) * corner.vdd
    return {b: (v_grid, np.array([o.f(b, x, params.temp_nominal) for x in v_grid])) for b in fit_bands(band)}


def pwl_lock(v_grid, f, target):
    """Vctr at which the piecewise-linear curve (as d_osc reads it) reaches the
    target, and its slope there (Hz/V); (None, None) if it does not."""
    for k in range(len(v_grid) - 1):
        if (f[k] - target) * (f[k + 1] - target) <= 0 and f[k + 1] != f[k]:
            gain = (f[k + 1] - f[k]) / (v_grid[k + 1] - v_grid[k])
            return float(v_grid[k] + (target - f[k]) / gain), float(gain)
    return None, None


# ---------------------------------------------------------------- the settling run

def osc_models(corner, curves, band):
    """One XSPICE d_osc a fitted band, piecewise linear in Vctr, extended to 0 V and VDD
    along its end segments, never below 5 % of its lowest point."""
    v = corner.vdd
    lines = []
    for name, b in (("osc_m", band - 1), ("osc_0", band), ("osc_p", band + 1)):
        b = b if b in curves else band          # no neighbour at band 0 or 31: a copy that is never selected
        vg, f = curves[b]
        ve = np.concatenate([[0.0], vg, [v]])
        lo = f[0] + (f[1] - f[0]) / (vg[1] - vg[0]) * (0.0 - vg[0])
        hi = f[-1] + (f[-1] - f[-2]) / (vg[-1] - vg[-2]) * (v - vg[-1])
        fe = np.concatenate([[max(lo, 0.05 * f[0])], f, [hi]])
        lines.append(f".model m_{name} d_osc(cntl_array=[{' '.join(f'{x:.5f}' for x in ve)}] "
                     f"freq_array=[{' '.join(f'{x:.6e}' for x in fe)}] duty_cycle=0.5 init_phase=0 "
                     f"rise_delay=1e-12 fall_delay=1e-12)")
        lines.append(f"a{name} vctr d_{name} m_{name}")
    return "\n".join(lines)


def settle_ref_edges(t_step, t_stop, phase_step):
    """The settling run's reference: rising edges from 5 ns every T_REF, those at
    or after t_step phase_step late."""
    edges = 5e-9 + np.arange(int((t_stop - 5e-9) / T_REF) + 1) * T_REF
    return np.where(edges >= t_step - 1e-12, edges + phase_step, edges)


def settling_deck(corner, band, curves, vvp, t_div, t_step, t_stop, phase_step):
    """The settling run: zarin_top in transistors with shells for zarin_vco and zarin_mmd,
    the logic through d_cosim, the oscillator and the divider behavioural."""
    v = corner.vdd
    dig_in = " ".join("d_" + s for s in SETTLE_IN)
    out_ana = [s + "_l" if s in CONTROLS else s for s in SETTLE_OUT]
    # bridges for the logic's outputs (REF and FB have their own)
    bridged = [(d, a) for d, a in zip(SETTLE_OUT, out_ana) if d != "fb_o"]
    fb_delay = t_div - FB_EDGE / 2 - COSIM_DELAY
    if fb_delay <= 0:
        raise BenchError(f"the divider's measured delay {t_div * 1e12:.1f} ps is below d_cosim's output delay "
                         "and half FB's edge, which the behavioural divider's FB passes")
    from blocks import CONSUMER_DIODES
    diodes = {k: CONSUMER_DIODES[k][0] for k in ("v2i", "d2s")}
    return f"""* ZARIN settling run: N = {N_LOOP}, start band {band} in register 3, corner {corner.name}
{corner.includes(without=("vco", "mmd"))}
* ---- This run's shells for the VCO and the divider: zarin_top's other blocks
* are the transistor leaves. The oscillator and the divider are behavioural at
* the top level (below); the shells load the bias as the V-to-I's and the
* D2S's input diodes do (the sizes bench/blocks.py loads them with), put the
* ring's mirror gates' capacitance on the iDAC line (about 300 fingers of
* 2 x 0.3 um, 1.5 pF) and hold ck low, so that the output buffer idles.
.subckt zarin_vco vdd vss en vctr ib_v2i idac ib_d2s b0 b1 b2 b3 b4 ck
xdv2i ib_v2i ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 {diodes["v2i"]}
xdd2s ib_d2s ib_d2s vdd vdd sky130_fd_pr__pfet_01v8 {diodes["d2s"]}
cidac idac vdd 1.5p
rck ck vss 1k
.ends zarin_vco
* FB is driven at the top level by the behavioural divider's bridge.
.subckt zarin_mmd vdd vss fin p0 p1 p2 p3 rst fo
.ends zarin_mmd
* KLU: a quarter less time a step than the default solver on the loop decks.
.options method=trap klu
vdd vdd 0 {v}
* REF: the crystal oscillator's squarer into zarin_top's input buffer, its
* edges {phase_step * 1e9:g} ns late from {t_step * 1e6:.4f} us on (the step).
vref ref 0 {ref_pwl(v, settle_ref_edges(t_step, t_stop, phase_step))}
* ---- The logic (rtl/, top zarin_logic) with its host bus, and the
* behavioural divider: bench/cosim/zarin_settle.sv through d_cosim with Icarus.
* Its outputs {COSIM_DELAY * 1e12:g} ps after the input that makes them (the logic's
* clock-to-output; d_cosim's default is 1 ns): longer than the largest time
* step, so that d_cosim posts each output directly (by its source, it cuts
* the analog step only for an output older than its delay, and a cut step
* that the solver then retreats from put Icarus ahead of the deck: "time
* reversal", doc/failures/loop-settling-run.md).
.model settle d_cosim simulation="ivlng" sim_args=["{vvp.name}"] delay={COSIM_DELAY:g}
acosim [{dig_in}] [{" ".join("d_" + s for s in SETTLE_OUT)}] settle
* Into the logic: a clock's bridge has in_low = in_high (tool notes).
.model to_logic adc_bridge(in_low={v / 2} in_high={v / 2} rise_delay=1p fall_delay=1p)
aadc [{" ".join(SETTLE_IN[:6])}] [{" ".join("d_" + s for s in SETTLE_IN[:6])}] to_logic
* ---- The behavioural oscillator: one d_osc a band on Vctr, fitted to this
* run's direct oscillator runs of the start band and its neighbours.
{osc_models(corner, curves, band)}
* ---- Out of the logic: its flops' edges; the switching controls then pass the kit's
* output cells on the logic's own supply, the codes 1 kohm (review M4; deck.py).
.model from_logic dac_bridge(out_low=0 out_high={v} out_undef={v / 2} input_load=1f t_rise={CTL_EDGE:g} t_fall={CTL_EDGE:g})
adac [{" ".join("d_" + d for d, _ in bridged)}] [{" ".join(a for _, a in bridged)}] from_logic
{logic_drivers(CONTROLS, v)}
* FB: the divider's measured delay from the oscillator's edge ({t_div * 1e12:.1f} ps at
* VDD/2, bench/blocks.py): d_cosim's output delay, this XSPICE buffer's and
* half the bridge's edge.
.model fb_delay d_buffer(rise_delay={fb_delay:.4e} fall_delay={fb_delay:.4e} input_load=1e-15)
afbd d_fb_o d_fb_late fb_delay
.model fb_edge dac_bridge(out_low=0 out_high={v} out_undef={v / 2} input_load=1f t_rise={FB_EDGE:g} t_fall={FB_EDGE:g})
afb [d_fb_late] [fb] fb_edge
xtop vdd 0 bias_en ref clk_out fb up_late dn_late lo hi b0 b1 b2 b3 b4 p0 p1 p2 p3
+ n0 n1 n2 n3 n4 mmd_rst cp_en park parkb vctr vc zarin_top
cload clk_out 0 {C_LOAD}
* From the supply with every node at 0 V (uic), EN low for the first 0.37 us,
* as the whole deck starts (its operating point does not converge at ff,
* -40 C: doc/failures/loop-bench-over-budget.md). The time step is bound by
* the oscillator's and the divider's events; 0.2 ns at most between them.
.tran 0.1n {t_stop:.6e} 0 0.2n uic
.control
set num_threads=1
set filetype=binary
* XSPICE would lower trtol to 1; its A devices here hold no state integrated in time.
set xtrtol=7
save v(ref) v(xtop.refi) v(fb) v(vctr) v(vc) v(xtop.idac) v(lock) v(lol) v(cp_en) v(park)
+ v(off_band) v(lo) v(hi) v(b0) v(b1) v(b2) v(b3) v(b4)
run
write settle.raw v(ref) v(xtop.refi) v(fb) v(vctr) v(vc) v(xtop.idac) v(lock) v(lol) v(cp_en) v(park)
+ v(off_band) v(lo) v(hi) v(b0) v(b1) v(b2) v(b3) v(b4)
.endc
.end
"""


def read_settling(corner, w, band, phase_step):
    """The settling run's own figures: closing, LOCK, the judged 2 us before the
    step, the locked state handed to the transistor runs, theta after the step."""
    v = corner.vdd
    t = w["time"]
    ref = crossings(t, w["v(xtop.refi)"], v / 2)       # at the detector's inputs
    fb = crossings(t, w["v(fb)"], v / 2)
    # REF's path from the pin to the detector, each pin edge against the first detector
    # edge after it: at ss the buffer crossed VDD/2 once as the deck started, and
    # pairing by index read -39.8 ns (CI run of 3a8051f)
    pin = crossings(t, w["v(ref)"], 0.01 * v)
    k = np.searchsorted(ref, pin)
    pin = pin[k < len(ref)]
    if not len(pin):
        raise BenchError("the settling run's REF pin has no edge that reaches the detector")
    ref_path = float(np.median(ref[np.searchsorted(ref, pin)] - pin))
    close = logic_edges(t, w["v(cp_en)"], v)
    rises, falls = logic_edges(t, w["v(lock)"], v), logic_edges(t, w["v(lock)"], v, False)
    if not len(close):
        raise BenchError("the settling run: the logic never closed the loop (cp_en never rose)")
    # from the closing on, only the fitted bands
    if np.any(w["v(off_band)"][t >= close[0] + 1e-9] > v / 2):
        raise BenchError("the settling run's band left the start band and its neighbours, which alone are fitted")
    per = np.diff(ref)
    late = np.nonzero(per > T_REF + phase_step / 2)[0]
    if not len(late):
        raise BenchError(f"the settling run ended at {t[-1] * 1e6:.3f} us before its reference stepped: "
                         "LOCK did not hold for the judged 2 us (lock rose "
                         f"{', '.join(f'{x * 1e6:.3f}' for x in rises) or 'never'} us)")
    k_step = late[0] + 1
    t_step = ref[k_step]
    k_close = int(np.argmin(np.abs(ref - close[0])))
    if abs(ref[k_close] - close[0]) > 5e-9:
        raise BenchError("the settling run: no reference edge at the closing")
    win = (t_step - JUDGED - T_REF / 2, t_step - T_REF / 2)
    r, theta = pair_edges(ref, fb, *win)
    sel = (t >= win[0]) & (t <= win[1])
    # f_out is N times FB's: bridging the 775 MHz clock would double the time points
    f = fb[(fb >= win[0]) & (fb <= win[1] + T_REF)]
    f_out = N_LOOP * (len(f) - 1) / (f[-1] - f[0]) if len(f) > 2 else 0.0
    # the locked state, mid-cycle, the pump idle
    t_hand = ref[k_step - 1] + T_REF / 2
    state = {k: float(np.interp(t_hand, t, w[f"v({n})"])) for k, n in
             (("vctr", "vctr"), ("vc", "vc"), ("idac", "xtop.idac"))}
    # Vctr's 25 MHz part, for the spur estimate
    tw, vw = t[sel], w["v(vctr)"][sel]
    a25 = 2 * abs(np.trapezoid(vw * np.exp(-2j * np.pi * F_REF * tw), tw)) / (tw[-1] - tw[0])
    r_all, th_all = pair_edges(ref, fb, ref[k_close] - 1e-9, t[-1])
    bits = [w[f"v(b{k})"][sel] > v / 2 for k in range(5)]
    bands = set(int(sum(int(b[i]) << k for k, b in enumerate(bits))) for i in range(0, sel.sum(), 1000))
    return dict(t_end=t[-1], ref_path=ref_path, t_close=ref[k_close], k_close=k_close, close_pin=close[0],
                lock_rises=rises, lock_falls=falls, t_step=t_step, k_step=k_step, win=win, r=r, theta=theta,
                f_out=f_out, lock_flag=int(bool(np.all(w["v(lock)"][sel] > v / 2))),
                slips=int(np.sum(np.abs(theta) >= SLIP)), static=float(np.mean(theta)),
                vctr_close=float(np.interp(ref[k_close], t, w["v(vctr)"])),
                vc_close=float(np.interp(ref[k_close], t, w["v(vc)"])),
                vctr_mean=float(np.mean(vw)), vctr_slope=float(np.polyfit(tw, vw, 1)[0]), ripple_25=a25,
                state=state, r_all=r_all, th_all=th_all, bands=bands,
                vctr_at_ref=np.interp(r_all, t, w["v(vctr)"]), lock_at_ref=np.interp(r_all, t, w["v(lock)"]) > v / 2)


# ---------------------------------------------------------------- the transistor runs

def transistor_deck(corner, band, state, ref_edges, t_stop, name, hop=None):
    """Every block in transistors, started in lock from the settling run's state.
    `ref_edges` empty: REF stays low (the run that finds FB's first edge); `hop` = (band_to, t)."""
    v = corner.vdd
    step = 1 / (TARGET * 50)
    held = {f"b{k}": band >> k & 1 for k in range(5)}
    held.update({f"p{k}": (N_LOOP - 16) >> k & 1 for k in range(4)})
    held.update({f"n{k}": N_LOOP >> k & 1 for k in range(5)})
    held.update(park=0, parkb=1, bias_en=1, cp_en=1)
    bits = [f"b{k}" for k in range(5)]
    sources = [f"v{n}_l {n}_l 0 {v if held[n] else 0}" for n in CONTROLS if n in held and not (hop and n in bits)]
    if hop:
        band_to, t_hop = hop
        for k in range(5):
            x0, x1 = (v if band >> k & 1 else 0), (v if band_to >> k & 1 else 0)
            sources.append(f"vb{k}_l b{k}_l 0 pwl(0 {x0} {t_hop:.6e} {x0} {t_hop + CTL_EDGE:.6e} {x1})")
    # the divider released as the logic closes; cp_en high from the start, as
    # in lock: enabled with the release, the pump's cascode gates came back
    # over its first cycles and put about 50 mV on Vctr at the second reference
    # edge, and theta moved 370 ps (tt, design run; review N3)
    sources.append(f"vmmd_rst_l mmd_rst_l 0 pwl(0 {v} {T_RELEASE:.6e} {v} {T_RELEASE + CTL_EDGE:.6e} 0)")
    switching = SWITCHING + (tuple(bits) if hop else ())
    hop_note = "" if not hop else (f"\n* The band bits step from {band} to {hop[0]} at {hop[1] * 1e9:.4f} ns, "
                                   "on one edge (review N1).")
    ring = "" if "vco" in corner.behavioural else " v(xtop.xvco.op)=0.8 v(xtop.xvco.on)=0"
    return f"""* ZARIN transistor run {name}: N = {N_LOOP}, band {band}, corner {corner.name}, started in lock
{corner.includes()}
* KLU: a quarter less time a step than the default solver on the loop decks.
.options method=trap klu
vdd vdd 0 {v}
* REF: the crystal oscillator's squarer into zarin_top's input buffer; its
* first edge comes against FB's first (the detector starts idle, as in lock).
vref ref 0 {ref_pwl(v, ref_edges) if len(ref_edges) else "0"}
* The controls as the logic holds them in lock (band from the settling run,
* p = N - 16, n = N, cp_en, park low), through the kit output cells (review
* M4); mmd_rst holds the divider while the ring starts.{hop_note}
{chr(10).join(sources)}
{logic_drivers(CONTROLS, v, switching=switching)}
xtop vdd 0 bias_en ref clk_out fb up_late dn_late lo hi b0 b1 b2 b3 b4 p0 p1 p2 p3
+ n0 n1 n2 n3 n4 mmd_rst cp_en park parkb vctr vc zarin_top
cload clk_out 0 {C_LOAD}
* The iDAC gate line held at the settling run's value while the ring starts
* (the ring's onset kicks it through the mirrors' gate-drain capacitance),
* then let go.
vhold hold 0 {state["idac"]:.6f}
vpin pin 0 pwl(0 1 {T_HOLD:.4e} 1 {T_HOLD + 0.1e-9:.4e} 0)
shold xtop.idac hold pin 0 swpin
.model swpin sw vt=0.5 vh=0.1 ron=0.01 roff=1e12
* Vctr and vc from the settling run; the ring's kick starts it.
.ic v(vctr)={state["vctr"]:.6f} v(vc)={state["vc"]:.6f}{ring}
.tran {step:.4e} {t_stop:.6e} 0 {step:.4e}
.control
set num_threads=1
set filetype=binary
save v(xtop.refi) v(fb) v(clk_out) v(vctr) i(vdd) v(xtop.up) v(xtop.dn)
run
write {name}.raw v(xtop.refi) v(fb) v(clk_out) v(vctr) i(vdd) v(xtop.up) v(xtop.dn)
.endc
.end
"""


def read_transistor(corner, w, first_only=False, cycles=TRAN_CYCLES, hop=False):
    """theta at each REF edge and output cycles in each FB period; in run C (hop) a REF
    edge left without its FB edge is a slip."""
    v = corner.vdd
    t = w["time"]
    fb = crossings(t, w["v(fb)"], v / 2)
    fb = fb[fb > T_RELEASE]
    # the detector must start idle, as in lock
    at = np.searchsorted(t, T_RELEASE)
    if w["v(xtop.up)"][at] > v / 2 or w["v(xtop.dn)"][at] > v / 2:
        raise BenchError("the transistor run's detector holds UP or DN from its operating point at the release")
    if first_only:
        if not len(fb):
            raise BenchError("the transistor run's first part gave no FB edge after the divider's release")
        return fb[0]
    ref = crossings(t, w["v(xtop.refi)"], v / 2)
    out = crossings(t, w["v(clk_out)"], v / 2)
    if len(ref) < cycles + 1 or len(fb) < (2 if hop else cycles):
        raise BenchError(f"the transistor run holds {len(ref)} REF and {len(fb)} FB edges, "
                         f"fewer than its {cycles} cycles need")
    r, theta = pair_edges(ref, fb, ref[0], ref[-1])
    counts = np.histogram(out, bins=fb)[0]
    unpaired = len(ref) - len(r)
    return dict(t=t, w=w, ref=ref, fb=fb, r=r, theta=theta, counts=counts, unpaired=unpaired,
                slips=int(np.sum(np.abs(theta) >= SLIP)) + unpaired,
                vctr_at_ref=np.interp(r, t, w["v(vctr)"]))


def hop_band(band):
    """Run C's band: across the carry the start band ends (16 -> 15, 15 -> 16: every
    bit, review N1); 0 -> 1 and 31 -> 30."""
    if band in (0, 31):
        return 1 if band == 0 else 30
    return band + 1 if band % 2 else band - 1


# ---------------------------------------------------------------- the ring runs

def ring_deck(corner, band, vctr, idac, name):
    """The VCO alone in transistors at the start band and Vctr, park low, the iDAC
    line held for the ring's first T_HOLD as in the transistor runs."""
    v = corner.vdd
    step = 1 / (TARGET * 50)
    bits = "\n".join(f"vb{k} b{k} 0 {v if band >> k & 1 else 0}" for k in range(5))
    behavioural = "vco" in corner.behavioural
    ring = "" if behavioural else ".ic v(xvco.op)=0.8 v(xvco.on)=0"
    saved = "v(ck)" if behavioural else "v(ck) v(xvco.op) v(xvco.on)"
    return f"""* ZARIN ring run {name}: the VCO alone at band {band}, Vctr {vctr:.6f} V, corner {corner.name}
{corner.includes()}
.options method=trap klu
vdd vdd 0 {v}
vctr vctr 0 {vctr:.6f}
{bits}
vpark park 0 0
{vco_lines("vdd", "park")}
* the iDAC line held at the settling run's value while the ring starts, then let go
vhold hold 0 {idac:.6f}
vpin pin 0 pwl(0 1 {T_HOLD:.4e} 1 {T_HOLD + 0.1e-9:.4e} 0)
shold idac hold pin 0 swpin
.model swpin sw vt=0.5 vh=0.1 ron=0.01 roff=1e12
{ring}
.tran {step:.4e} {RING_WIN[1] + 1e-9:.6e} 0 {step:.4e}
.control
set num_threads=1
set filetype=binary
save {saved}
run
write {name}.raw {saved}
.endc
.end
"""


def read_ring(corner, w):
    """The ring's mean frequency and drift (%) over RING_WIN, from its differential
    output (ck's edge scatters single periods: bench/osc.py)."""
    t = w["time"]
    x = w["v(ck)"] - corner.vdd / 2 if "v(xvco.op)" not in w else w["v(xvco.op)"] - w["v(xvco.on)"]
    e = crossings(t, x, 0.0)
    e = e[(e >= RING_WIN[0]) & (e <= RING_WIN[1])]
    if len(e) < 100:
        raise BenchError(f"the ring run holds {len(e)} oscillator edges over run A's spur window")
    per = np.diff(e)
    slope = np.polyfit(np.arange(len(per)), per, 1)[0]
    return dict(f=(len(e) - 1) / (e[-1] - e[0]), drift_pct=-100 * slope * (len(per) - 1) / per.mean())


def ring_shift(corner, band, state):
    """Ring runs at the settling run's Vctr -+ RING_DV: the ring's frequency, its slope,
    and the move of Vctr (and vc) that puts it at 775 MHz."""
    pts = [state["vctr"] - RING_DV, state["vctr"] + RING_DV]

    def one(x):
        name = f"ring_{'lo' if x < state['vctr'] else 'hi'}"
        ngspice(corner, ring_deck(corner, band, x, state["idac"], name), name)
        return read_ring(corner, read_raw(corner.dir / f"{name}.raw"))

    with ThreadPoolExecutor(2) as pool:
        lo, hi = pool.map(one, pts)
    gain = (hi["f"] - lo["f"]) / (pts[1] - pts[0])
    if gain <= 0:
        raise BenchError(f"the ring runs read {lo['f'] / 1e6:.4f} and {hi['f'] / 1e6:.4f} MHz at "
                         f"{pts[0]:.4f} and {pts[1]:.4f} V: no rising curve to move Vctr on")
    f0 = 0.5 * (lo["f"] + hi["f"])
    return dict(f=f0, gain=gain, shift=(TARGET - f0) / gain, drift_pct=0.5 * (lo["drift_pct"] + hi["drift_pct"]))


# ---------------------------------------------------------------- the drift run

def drift_deck(corner, band, v_lock):
    """The VCO alone in transistors at the start band and the fitted curve's lock
    voltage, park falling at DRIFT_PARK through a kit cell, 3 us."""
    v = corner.vdd
    step = 1 / (TARGET * 50)
    bits = "\n".join(f"vb{k} b{k} 0 {v if band >> k & 1 else 0}" for k in range(5))
    ring = "" if "vco" in corner.behavioural else ".ic v(xvco.op)=0.8 v(xvco.on)=0"
    return f"""* ZARIN drift run: the VCO alone at band {band}, Vctr {v_lock:.4f} V, corner {corner.name}
{corner.includes()}
* KLU: about a sixth less time a step than the default solver on this deck.
.options method=trap klu
vdd vdd 0 {v}
vctr vctr 0 {v_lock:.6f}
{bits}
* park high (the iDAC line's filter bypassed) until the loop would close, then low
vpark_l park_l 0 pwl(0 {v} {DRIFT_PARK:.6e} {v} {DRIFT_PARK + CTL_EDGE:.6e} 0)
{logic_drivers(["park"], v)}
{vco_lines("vdd", "park")}
* the iDAC line held at its operating point while the ring starts, then let go
vpin pin 0 pwl(0 1 {T_HOLD:.4e} 1 {T_HOLD + 0.1e-9:.4e} 0)
shold idac hold pin 0 swpin
chold hold vdd 10n
.model swpin sw vt=0.5 vh=0.1 ron=0.01 roff=1e12
{ring}
.tran {step:.4e} {DRIFT_STOP:.6e} 0 {step:.4e}
.control
set num_threads=1
set filetype=binary
save v(ck) v(idac)
run
write drift.raw v(ck) v(idac)
.endc
.end
"""


def read_drift(corner, w):
    """r: the slope of a line fitted to the oscillator's frequency, period by
    period, over the run's last 2 us (Hz/s)."""
    t = w["time"]
    e = crossings(t, w["v(ck)"], corner.vdd / 2)
    e = e[e >= DRIFT_STOP - 2e-6]
    if len(e) < 100:
        raise BenchError(f"the drift run holds {len(e)} oscillator edges over its last 2 us")
    per = np.diff(e)
    mid = 0.5 * (e[1:] + e[:-1])
    r, f0 = np.polyfit(mid, 1 / per, 1)
    return dict(r=float(r), f=float(np.mean(1 / per)), cycles=len(per))


# ---------------------------------------------------------------- the model beside it

def model_params(corner, band, curves, meas, trips):
    """The model's LoopParams from this run's figures; unfitted bands take the nearest
    fitted band's row (the model runs the start band only)."""
    from model.params import LoopParams
    v_grid = curves[band][0]
    table = np.empty((1, 32, len(v_grid)))
    for b in range(32):
        near = min(curves, key=lambda k: abs(k - b))
        table[0, b] = curves[near][1]
    notes = dict(meas.get("notes", {}))
    notes["f_table"] = (f"bands {sorted(curves)} by OSC's osc_run in this run ({FIT_CYCLES} periods after "
                        f"{FIT_SETTLE * 1e9:g} ns); every other row holds the nearest of them")
    notes["trip"] = "trip_points at the corner, this run"
    fields = {k: meas[k] for k in ("cp_v", "i_up", "i_dn", "q_lock", "i_leak", "t_rst", "skew", "t_dead",
                                   "tau_late", "t_div", "r", "c", "cx", "vm", "t_park", "t_bias")}
    return LoopParams(source=f"measured: corner {corner.name}, loop bench run {corner.dir}", vdd=corner.vdd,
                      temps=np.array([corner.temp]), v_grid=v_grid, f_table=table, temp_nominal=corner.temp,
                      vl_fall=trips["vl_fall"], vl_rise=trips["vl_rise"], vh_rise=trips["vh_rise"],
                      vh_fall=trips["vh_fall"], t_cmp=trips["t_cmp"], notes=notes, **fields)


def model_from_closing(params, band, v0, vc0, n_edges, k_step, phase_step):
    """theta_k of the model closed at (v0, vc0), its divider released with REF edge 0,
    REF phase_step late from edge k_step (model/loop.py, step_response)."""
    from model import loop as model_loop
    rec = model_loop.step_response(params, N_LOOP, band, v0, vc=vc0, step_s=phase_step,
                                   t_step=k_step * T_REF, t_after=(n_edges - k_step) * T_REF)
    return np.asarray(rec["theta"])[:n_edges]


def model_hop(params, band, band_to, v0, vc0, theta0, n_edges, k_hop, t_ctl):
    """theta_k of the model started in lock as run C is, the band set to band_to t_ctl
    after REF edge k_hop: (REF times from the first, theta, the hop hit applied, s)."""
    import dataclasses
    from model import loop as model_loop
    from model.state import EV_FB
    # no hop measured here: a zero hit, the table hops at once
    if getattr(params, "hop_lost", 0) is None:
        params = dataclasses.replace(params, hop_temps=np.array([params.temp_nominal]),
                                     hop_bands=np.array([0.0, 7.0, 15.0, 23.0]),
                                     hop_lost=np.zeros((1, 2, 4)), hop_settle=np.zeros((1, 2, 4)))
    probe = model_loop.EdgeLoop(params, N_LOOP, band, v0, vc0, t0=-1e-12)
    ev = probe.run(T_REF)
    fb0 = ev[ev[:, 0] == EV_FB, 1]
    if not len(fb0) or fb0[0] - theta0 <= 0:
        raise BenchError("the model's first FB edge leaves no room for REF's first edge before it")
    refs = fb0[0] - theta0 + np.arange(n_edges) * T_REF
    loop = model_loop.EdgeLoop(params, N_LOOP, band, v0, vc0, t0=-1e-12)
    fbs = []
    for k, t_ref in enumerate(refs):
        ev = loop.run(t_ref + (t_ctl if k == k_hop else 0.1e-9), t_ref)
        fbs.extend(ev[ev[:, 0] == EV_FB, 1])
        if k == k_hop:
            loop.band = band_to
    ev = loop.run(refs[-1] + SLIP)
    fbs.extend(ev[ev[:, 0] == EV_FB, 1])
    r, theta = pair_edges(refs, np.array(fbs), refs[0], refs[-1])
    return r - refs[0], theta, float(sum(h[3] for h in getattr(loop, "hops", [])))


def model_predictions(params, band):
    """The model's predicted settling after the 2 ns step, closed at its own lock voltage,
    and its LOCK time from a closing at VM."""
    from model import loop as model_loop
    from model.osc import Osc
    from model.state import EV_UPL, EV_DNL
    v = Osc(params).lock_voltage(band, TARGET, params.temp_nominal)
    v = params.vm if v is None else v
    k_step = round(8e-6 / T_REF)
    th = model_from_closing(params, band, v, v, k_step + round(12e-6 / T_REF), k_step, 2e-9)
    r = np.arange(len(th)) * T_REF
    r[k_step:] += 2e-9
    static = float(np.mean(th[k_step - round(JUDGED / T_REF):k_step]))
    fig = step_figures(r, th, r[k_step], r[-1], static)
    if fig["settle"] is None:
        raise BenchError(f"the model does not settle within 12 us of the step (static phase error "
                         f"{static * 1e12:.1f} ps)")
    loop = model_loop.EdgeLoop(params, N_LOOP, band, params.vm, params.vm)
    clean = 0
    for k in range(1, round(20e-6 / T_REF)):
        events = loop.run(k * T_REF + 0.9 * T_REF, k * T_REF)
        late = events[(events[:, 0] == EV_UPL) | (events[:, 0] == EV_DNL), 2]
        clean = clean + 1 if not np.any(late > 0.5) else 0
        if clean >= LOCK_CYCLES:
            return dict(settle_s=fig["settle"], lock_s=k * T_REF)
    raise BenchError("the model does not lock from VM within 20 us")


def step_figures(r, theta, t_step, t_end, static):
    """Peak, overshoot and settling of theta after the step about `static` (review L1,
    L2, L9); settle is None unless the run then holds 0.5 us and a quarter of it."""
    after = r >= t_step
    ra, ta = r[after], theta[after]
    if len(ra) < 2:
        raise BenchError("no edges after the phase step")
    if not np.all(np.isfinite(ta)):
        raise BenchError("theta after the phase step is not finite")
    dev = ta - static
    peak = float(np.max(np.abs(ta)))
    sign = np.sign(dev[0])
    overshoot = float(max(0.0, np.max(-sign * dev)))
    outside = np.nonzero(np.abs(dev) > SETTLE_BAND)[0]
    settle = float(ra[outside[-1]] - t_step) if len(outside) else 0.0
    tail = t_end - (ra[outside[-1]] if len(outside) else t_step)
    settled = tail >= max(0.5e-6, 0.25 * settle)
    return dict(peak=peak, overshoot=overshoot, settle=settle if settled else None, tail=tail)


def model_errors(fig, mfig, held, settle_pred):
    """The model's errors against the settling run (%), from step_figures of each and the
    time the run held after its step: ({name: value or None}, the notes printed)."""
    notes = []
    out = {"model_peak_err_pct": None, "model_overshoot_err_pct": None, "model_settle_err_pct": None}
    pct = lambda m, x: 100 * abs(m - x) / x
    out["model_peak_err_pct"] = pct(mfig["peak"], fig["peak"])
    if fig["overshoot"] > 0:
        out["model_overshoot_err_pct"] = pct(mfig["overshoot"], fig["overshoot"])
    else:
        notes.append("# the settling run shows no overshoot: model_overshoot_err_pct has no reference")
    if settle_pred is not None and held < 1.5 * settle_pred:
        notes.append(f"# the settling run held {held * 1e6:.3f} us after the step, less than 1.5 x the model's "
                     f"predicted settling ({settle_pred * 1e6:.3f} us): model_settle_err_pct is not printed")
    elif fig["settle"] is not None and mfig["settle"] is not None and fig["settle"] > 0:
        out["model_settle_err_pct"] = pct(mfig["settle"], fig["settle"])
    else:
        notes.append("# no settling time on one side: model_settle_err_pct is not printed and its row fails as missing")
    return out, notes


def compare_model(corner, params, band, s, phase_step, settle_pred):
    """The model's theta beside the settling run's, from the same closing and with the
    same step at the same REF edge (review L1, L2, L9)."""
    k0 = s["k_close"]
    r = s["r_all"]
    th = s["th_all"]
    k_step = s["k_step"] - k0
    th_m = model_from_closing(params, band, s["vctr_close"], s["vc_close"], len(r), k_step, phase_step)
    n = len(th_m)
    r, th = r[:n], th[:n]
    judged = (r >= s["win"][0]) & (r <= s["win"][1])
    static_m = float(np.mean(th_m[judged]))
    fig = step_figures(r, th, s["t_step"], s["t_end"], s["static"])
    mfig = step_figures(r, th_m, s["t_step"], s["t_end"], static_m)
    print(f"settle_step_peak_ns = {fig['peak'] * 1e9:.4f}")
    print(f"settle_step_overshoot_ns = {fig['overshoot'] * 1e9:.4f}")
    print(f"settle_step_tail_us = {fig['tail'] * 1e6:.4f}")
    print(f"settle_step_settled = {int(fig['settle'] is not None)}")
    if fig["settle"] is not None:
        print(f"settle_step_settle_us = {fig['settle'] * 1e6:.4f}")
    print(f"model_static_phase_ps = {static_m * 1e12:.3f}")
    print(f"model_step_peak_ns = {mfig['peak'] * 1e9:.4f}")
    print(f"model_step_overshoot_ns = {mfig['overshoot'] * 1e9:.4f}")
    if mfig["settle"] is not None:
        print(f"model_step_settle_us = {mfig['settle'] * 1e6:.4f}")
    print("# theta after the step, ns: t_ref_us settling_run model")
    show = r >= s["t_step"] - 2 * T_REF
    for tk, a, b in zip(r[show], th[show], th_m[show]):
        print(f"#   {tk * 1e6:9.4f} {a * 1e9:9.4f} {b * 1e9:9.4f}")
    out, notes = model_errors(fig, mfig, s["t_end"] - s["t_step"], settle_pred)
    for note in notes:
        print(note)
    np.savetxt(corner.dir / "step.csv", np.column_stack([r, th, th_m]), delimiter=",", fmt="%.6e",
               header=f"settling run and model from the same closing, band {band}, corner {corner.name}; the "
                      f"{phase_step * 1e9:g} ns step at t_step = {s['t_step']:.6e} s; "
                      "t_ref_s, theta_settling_s, theta_model_s")
    return out


# ---------------------------------------------------------------- the figures, in one place

def figures(corner, band, s, a, b, c, d, k):
    """The loop rows (specification, Figures, loop), each printed with its run."""
    v = corner.vdd
    # ---- settling run
    f_ok = abs(s["f_out"] / TARGET - 1) <= 1e-3
    th_ok = bool(np.all(np.abs(s["theta"]) <= 1e-9))
    print(f"settle_freq_mhz = {s['f_out'] / 1e6:.4f}")
    print(f"settle_phase_err_max_ns = {np.max(np.abs(s['theta'])) * 1e9:.4f}")
    print(f"settle_locked = {int(f_ok and th_ok)}")
    # ---- transistor runs
    for name, x in (("a", a), ("b", b)):
        print(f"tran_{name}_fb_periods = {len(x['counts'])}")
        print(f"tran_{name}_count_errors = {int(np.sum(x['counts'] != N_LOOP))}")
        print(f"tran_{name}_theta_first_ns = {x['theta'][0] * 1e9:.4f}")
        print(f"tran_{name}_theta_last_ns = {x['theta'][-1] * 1e9:.4f}")
    # Run B against run A, cycle by cycle, so that what the ring's start does to both
    # drops out (Vctr moved 9-25 mV in their first cycles, CI run of f74d5ea). FB late
    # needs a faster ring: Vctr above run A's.
    n = min(len(a["theta"]), len(b["theta"]))
    dev_first, dev_last = b["theta"][0] - a["theta"][0], b["theta"][n - 1] - a["theta"][n - 1]
    dv = float(np.mean(b["vctr_at_ref"][1:n] - a["vctr_at_ref"][1:n]))
    shrinks = abs(dev_last) < abs(dev_first)
    right_way = np.sign(dv) == np.sign(dev_first)
    print(f"tran_b_theta_off_a_first_ns = {dev_first * 1e9:.4f}")
    print(f"tran_b_theta_off_a_last_ns = {dev_last * 1e9:.4f}")
    print(f"tran_b_vctr_above_a_mv = {dv * 1e3:.3f}")
    print(f"tran_b_correction_ok = {int(shrinks and right_way)}")
    print("# locked: settling run (775 MHz within 0.1 % and |theta| <= 1 ns over the judged 2 us) and "
          "transistor runs A and B (31 output cycles in every feedback period, B correcting the right way); "
          "run C, which hops, is not in it (the specification names A and B)")
    print(f"locked = {int(f_ok and th_ok and np.all(a['counts'] == N_LOOP) and np.all(b['counts'] == N_LOOP) and shrinks and right_way)}")
    print("# lock_flag: settling run (LOCK, from the logic in the loop, high over the judged 2 us)")
    print(f"lock_flag = {s['lock_flag']}")
    # ---- run C: a band hop in lock (review N1)
    print(f"tran_c_band_from = {band}")
    print(f"tran_c_band_to = {c['band_to']}")
    print(f"tran_c_fb_periods = {len(c['counts'])}")
    print(f"tran_c_count_errors = {int(np.sum(c['counts'] != N_LOOP))}")
    peak = int(np.argmax(np.abs(c["theta"])))
    print(f"tran_c_theta_peak_ns = {c['theta'][peak] * 1e9:.4f}")
    print(f"tran_c_theta_peak_cycle = {peak}")
    print(f"tran_c_theta_last_ns = {c['theta'][-1] * 1e9:.4f}")
    print(f"tran_c_ref_edges_unpaired = {c['unpaired']}")
    print("# tran_c_slips: transistor run C, reference edges with |theta| >= 40 ns or no feedback edge")
    print(f"tran_c_slips = {c['slips']}")
    mpeak = int(np.argmax(np.abs(c["model_theta"])))
    print("# model_hop_theta_peak_ns: the model from the settling run's state, the same hop; model_hop_hit_ns: "
          "the ring's own hit it applied (none: its table hops at once)")
    print(f"model_hop_theta_peak_ns = {c['model_theta'][mpeak] * 1e9:.4f}")
    print(f"model_hop_theta_peak_cycle = {mpeak}")
    print(f"model_hop_hit_ns = {c['model_hit'] * 1e9:.4f}")
    print("# count_errors: settling run (slips over the judged part) + transistor runs A, B and C "
          "(feedback periods of other than 31 output cycles)")
    print(f"count_errors = {s['slips'] + sum(int(np.sum(x['counts'] != N_LOOP)) for x in (a, b, c))}")
    # ---- spur
    win = (a["ref"][-SPUR_CYCLES - 1], a["ref"][-1])
    print(f"settle_spur_est_dbc = {20 * np.log10(max(k['kvco'] * s['ripple_25'] / (2 * F_REF), 1e-12)):.2f}")
    print("# spur_dbc: transistor run A, its output over its last eight reference cycles")
    print(f"spur_dbc = {spur(a['t'], a['w']['v(clk_out)'], win, TARGET):.2f}")
    # theta's slope and mean there (review N3)
    th = a["theta"][-SPUR_CYCLES - 1:]
    print("# tran_a_theta_drift_ps_per_cycle, tran_a_theta_mean_ps: transistor run A, theta at the edges of its spur window")
    print(f"tran_a_theta_drift_ps_per_cycle = {np.polyfit(np.arange(len(th)), th, 1)[0] * 1e12:.3f}")
    print(f"tran_a_theta_mean_ps = {np.mean(th) * 1e12:.3f}")
    # ---- static phase error
    drift_ps = -k["c_tot"] * (d["r"] / k["kvco"]) * T_REF / k["icp"] * 1e12
    print(f"drift_r_pct_per_us = {100 * d['r'] / d['f'] * 1e-6:.5f}")
    print(f"drift_f_mhz = {d['f'] / 1e6:.4f}")
    print(f"static_settle_ps = {s['static'] * 1e12:.3f}")
    print(f"static_drift_ps = {drift_ps:.3f}")
    print(f"tran_a_static_phase_ps = {np.mean(a['theta'][-5:]) * 1e12:.3f}")
    print("# static_phase_ps: |settling run's mean theta over the judged 2 us + the drift run's term "
          "C_tot (r / Kvco) T_ref / Icp| (Kvco and Icp at the lock voltage)")
    print(f"static_phase_ps = {abs(s['static'] * 1e12 + drift_ps):.3f}")
    # ---- power
    t = a["t"]
    sel = (t >= win[0]) & (t <= win[1])
    power = -np.trapezoid(a["w"]["i(vdd)"][sel], t[sel]) / (win[1] - win[0]) * v
    print("# power_mw: transistor run A, its last eight reference cycles (the logic's own power is not in it)")
    print(f"power_mw = {power * 1e3:.3f}")


# ---------------------------------------------------------------- the bench

def run(corner, args):
    import blocks
    import osc
    sys.path.insert(0, str(ROOT))
    v = corner.vdd
    if args.corners and corner.name not in args.corners.split(","):
        raise BenchError(f"the loop bench was told to run at {args.corners} only (its --corners, for design "
                         f"runs): at {corner.name} its runs are not made")
    began = time.time()
    phase_step = args.phase_step * 1e-9
    pool = ThreadPoolExecutor(4)
    plan = args.model == "plan"
    if plan:
        from model.params import plan_params
        params = plan_params(v)
        print("# the model and the behavioural oscillator on the architecture's plan values (--model plan): "
              "a design run, no sign-off figure")
    else:
        # block figures, beside the band pick and the fit
        meas_job = pool.submit(blocks.measure, corner)
        trips_job = pool.submit(osc.trip_points, corner, corner.temp, "loop_trip")

    # ---- band pick and fit
    if args.band is None:
        band, f_vm = pick_band(corner, TARGET)
    else:
        band, f_vm = args.band, None
    print(f"band = {band}")
    if f_vm is not None:
        print(f"band_f_vm_mhz = {f_vm / 1e6:.3f}")
    print(f"band_pick_s = {time.time() - began:.1f}")
    t0 = time.time()
    curves = plan_curves(corner, band, params) if plan else fit_curves(corner, band)
    for b, (vg, f) in sorted(curves.items()):
        for x, fx in zip(vg, f):
            print(f"fit_f_b{b}_{x:.3f}v_mhz = {fx / 1e6:.3f}")
    v_lock, kvco = pwl_lock(*curves[band], TARGET)
    if v_lock is None:
        raise BenchError(f"the start band {band} does not reach {TARGET / 1e6:g} MHz between "
                         f"{FIT_V[0]} and {FIT_V[-1]} VDD: no lock voltage")
    print(f"fit_v_lock = {v_lock:.4f}")
    print(f"fit_kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"fit_s = {time.time() - t0:.1f}")

    # ---- the drift run, beside the rest
    def drift():
        t0 = time.time()
        ngspice(corner, drift_deck(corner, band, v_lock), "drift")
        out = read_drift(corner, read_raw(corner.dir / "drift.raw"))
        out["wall"] = time.time() - t0
        return out
    drift_job = pool.submit(drift)

    if not plan:
        meas, trips = meas_job.result(), trips_job.result()
        params = model_params(corner, band, curves, meas, trips)
        k_first = int(meas["div_first"])
    else:
        k_first = 1
    print(f"blocks_s = {time.time() - began:.1f}")
    predicted = model_predictions(params, band)
    print(f"model_lock_from_close_pred_us = {predicted['lock_s'] * 1e6:.4f}")
    print(f"model_settle_pred_us = {predicted['settle_s'] * 1e6:.4f}")

    # ---- the settling run
    t0 = time.time()
    vvp = build_logic(corner, "zarin_settle", [
        f"-DSTART_BAND={band}", f"-DN_DIV={N_LOOP}", f"-DJUDGED_CYCLES={JUDGED_CYCLES}", f"-DK_FIRST={k_first}", f"-DFB_HIGH={8 + 4 * ((N_LOOP - 16) >> 2 & 1) + 2 * ((N_LOOP - 16) >> 1 & 1) + ((N_LOOP - 16) & 1)}"],
        args.rtl)
    t_step = 5e-9 + np.ceil((T_CLOSE_MAX + LOCK_MARGIN * predicted["lock_s"] + JUDGED) * F_REF) * T_REF
    # at ss on the extracted ring a 3 us hold left the run unsettled, the model's
    # settling 2.04 us (doc/failures/loop-step-hold-short.md)
    t_after = max(args.after * 1e-6, 2.0 * predicted["settle_s"])
    t_stop = t_step + np.ceil(t_after * F_REF) * T_REF
    print(f"settle_step_planned_us = {t_step * 1e6:.4f}")
    ngspice(corner, settling_deck(corner, band, curves, vvp, params.t_div, t_step, t_stop, phase_step), "settle")
    w = read_raw(corner.dir / "settle.raw")
    print(f"settle_wall_s = {time.time() - t0:.1f}")
    print(f"settle_s_per_ns = {(time.time() - t0) / (w['time'][-1] * 1e9):.4f}")
    s = read_settling(corner, w, band, phase_step)
    if s["t_close"] > T_CLOSE_MAX:
        raise BenchError(f"the logic closed at {s['t_close'] * 1e6:.4f} us, after the {T_CLOSE_MAX * 1e6:g} us "
                         "that the settling run's reference step was planned from")
    print(f"settle_us = {s['t_end'] * 1e6:.4f}")
    print(f"settle_close_us = {s['t_close'] * 1e6:.4f}")
    if len(s["lock_rises"]):
        print(f"settle_lock_rise_us = {s['lock_rises'][0] * 1e6:.4f}")
        print(f"lock_vs_model_us = {(s['lock_rises'][0] - s['t_close'] - predicted['lock_s']) * 1e6:.4f}")
    print(f"settle_lock_falls = {len(s['lock_falls'])}")
    print(f"settle_step_us = {s['t_step'] * 1e6:.4f}")
    print(f"settle_bands_judged = {' '.join(str(x) for x in sorted(s['bands']))}")
    print(f"settle_vctr_mean = {s['vctr_mean']:.4f}")
    print(f"settle_vctr_slope_mv_per_us = {s['vctr_slope'] * 1e-3:.4f}")
    print(f"settle_idac_v = {s['state']['idac']:.4f}")
    np.savetxt(corner.dir / "lock.csv", np.column_stack([s["r_all"], s["th_all"], s["vctr_at_ref"], s["lock_at_ref"]]),
               delimiter=",", fmt="%.6e",
               header=f"settling run, start band {band}, corner {corner.name}, closed at {s['t_close']:.6e} s, "
                      f"step at {s['t_step']:.6e} s; t_ref_s, theta_s, vctr_v, lock")

    # ---- the ring runs: Vctr and vc moved onto the transistor ring's own curve (review N3)
    t0 = time.time()
    ring = ring_shift(corner, band, s["state"])
    state = dict(s["state"], vctr=s["state"]["vctr"] + ring["shift"], vc=s["state"]["vc"] + ring["shift"])
    print(f"ring_f_mhz = {ring['f'] / 1e6:.4f}")
    print(f"ring_kvco_mhz_per_v = {ring['gain'] / 1e6:.2f}")
    print(f"ring_drift_pct = {ring['drift_pct']:.4f}")
    print(f"ring_vctr_shift_mv = {ring['shift'] * 1e3:.3f}")
    print(f"ring_wall_s = {time.time() - t0:.1f}")

    # ---- the transistor runs: a first to FB's first edge, then A, B and C
    t0 = time.time()
    # FB's first edge follows the first ring edge after the release (bench/blocks.py)
    first = transistor_deck(corner, band, state, [], T_RELEASE + 6e-9, "tran_first")
    ngspice(corner, first, "tran_first")
    t_fb1 = read_transistor(corner, read_raw(corner.dir / "tran_first.raw"), first_only=True)
    # REF at the detector the settling run's phase error (and B_OFF) before FB's first edge
    print(f"settle_ref_path_ps = {s['ref_path'] * 1e12:.1f}")
    t_a = t_fb1 - s["static"] - s["ref_path"]
    band_c = hop_band(band)
    runs = {"tran_a": (t_a, TRAN_CYCLES, 3e-9, None), "tran_b": (t_a - B_OFF, TRAN_CYCLES, 3e-9, None),
            "tran_c": (t_a, TRAN_C_CYCLES, SLIP, band_c)}
    tran_jobs = {}
    for name, (t_ref0, cycles, tail, to) in runs.items():
        edges = [t_ref0 + k * T_REF for k in range(cycles + 1)]
        # the band register takes the hop on REF's edge
        hop = None if to is None else (to, edges[HOP_EDGE] + REF_EDGE / 2 + COSIM_DELAY)
        deck = transistor_deck(corner, band, state, edges, edges[-1] + tail, name, hop)
        tran_jobs[name] = pool.submit(ngspice, corner, deck, name)
    for job in tran_jobs.values():
        job.result()
    a = read_transistor(corner, read_raw(corner.dir / "tran_a.raw"))
    b = read_transistor(corner, read_raw(corner.dir / "tran_b.raw"))
    c = read_transistor(corner, read_raw(corner.dir / "tran_c.raw"), cycles=TRAN_C_CYCLES, hop=True)
    c["band_to"] = band_c
    print(f"tran_wall_s = {time.time() - t0:.1f}")
    np.savetxt(corner.dir / "tran.csv",
               np.column_stack([np.arange(len(a["theta"])), a["theta"], np.resize(b["theta"], len(a["theta"]))]),
               delimiter=",", fmt="%.6e", header=f"transistor runs, band {band}, corner {corner.name}: "
               "reference cycle, theta_a_s, theta_b_s")
    d = drift_job.result()
    pool.shutdown()
    print(f"drift_wall_s = {d['wall']:.1f}")
    # the model's hop from the settling run's state, the band stepped when run C's is
    c["model_r"], c["model_theta"], c["model_hit"] = model_hop(
        params, band, band_c, s["state"]["vctr"], s["state"]["vc"], s["static"], TRAN_C_CYCLES + 1, HOP_EDGE,
        max(REF_EDGE / 2 + COSIM_DELAY - s["ref_path"], 0.0))
    n = min(len(c["theta"]), len(c["model_theta"]))
    np.savetxt(corner.dir / "hop.csv",
               np.column_stack([np.arange(n), c["theta"][:n], c["model_theta"][:n]]), delimiter=",", fmt="%.6e",
               header=f"transistor run C and the model, band {band} to {band_c} at reference edge {HOP_EDGE}, "
                      f"corner {corner.name}: reference cycle, theta_c_s, theta_model_s")

    # ---- the figures
    k = dict(kvco=kvco, c_tot=params.c + params.cx,
             icp=0.5 * (np.interp(v_lock, params.cp_v, params.i_up[params.n_index(N_LOOP)])
                        + np.interp(v_lock, params.cp_v, params.i_dn[params.n_index(N_LOOP)])))
    print(f"icp_ua = {k['icp'] * 1e6:.3f}")
    print(f"c_tot_pf = {k['c_tot'] * 1e12:.3f}")
    figures(corner, band, s, a, b, c, d, k)
    cmp = compare_model(corner, params, band, s, phase_step, predicted["settle_s"])
    if plan:
        print("# the model on the plan's values: the comparison below is a design run's")
    for name, value in cmp.items():
        if value is not None:
            print(f"# {name}: model against the settling run, from the same closing")
            print(f"{name} = {value:.2f}")
    print(f"bench_wall_s = {time.time() - began:.1f}")
