"""The benches' readers, each on a synthetic signal or table with a known answer (design
review, Q7): tight enough to catch a factor of 2, a swapped edge or a swapped sign;
unequal values in both orders where a reader picks a worst; and a missing or garbled
input, which must fail with an exception (BenchError or another), never give a figure.
Nothing here reads a bench's result; two cases run ngspice, on a two-node RC deck for a
real rawfile and on an AC deck for a complex one. model/jitter.py's own known-answer
check runs here too.

python3 tests/bench/test_readers.py: a line a case, then failures = N and N passed, N
failed; exit 0 only when every case passed. Run by the bench readers (signoff/zarin.toml).
"""

import contextlib
import io
import math
import re
import subprocess
import sys
import tempfile
import types
import warnings
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import carries                                                           # noqa: E402
import deck                                                              # noqa: E402
import loop                                                              # noqa: E402
import modelbench                                                        # noqa: E402
import osc                                                               # noqa: E402
from deck import BenchError, crossings, pair_edges, read_raw            # noqa: E402
from model import jitter                                                 # noqa: E402

T_REF = 1 / deck.F_REF
# a reader that meets NaN or 0/0 must raise, not warn: the warnings would only clutter
warnings.simplefilter("ignore", RuntimeWarning)


# ---------------------------------------------------------------- shared parts

def _short(value):
    text = " ".join(repr(value).split())
    return text[:160] + " ..." if len(text) > 160 else text


def must_fail(what, fn, *args, **kwargs):
    """fn(*args) must raise; a value returned is a figure from a garbled input."""
    try:
        got = fn(*args, **kwargs)
    except Exception as error:                  # BenchError, or numpy's and Python's own
        return error
    raise AssertionError(f"{what}: returned {_short(got)} instead of failing")


def all_fail(cases):
    """Each (what, fn, args) must raise; the failures of all of them in one message."""
    wrong = []
    for what, fn, args in cases:
        try:
            got = fn(*args)
        except Exception:
            continue
        wrong.append(f"{what}: returned {_short(got)} instead of failing")
    assert not wrong, "; ".join(wrong)


def close(got, want, tol, what):
    assert abs(got - want) <= tol, f"{what}: got {got!r}, want {want!r} within {tol!r}"


def write_raw(path, names, columns, flags="real", points=None):
    """An ngspice binary rawfile (real) of the vectors `columns`, the first of them time."""
    columns = [np.asarray(c, dtype="<f8") for c in columns]
    n = len(columns[0]) if points is None else points
    head = [f"Title: * synthetic", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    body = np.stack(columns, axis=1).astype("<f8").tobytes() if columns and len(columns[0]) else b""
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body)


def printed(fn, *args):
    """The figures fn prints (name = number), as a dict."""
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        fn(*args)
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", out.getvalue(), re.M)}


def ring(t, phase, vdd=1.8):
    """A ring's differential output and its ck (delayed a tenth of a cycle) from the phase in cycles."""
    x = np.sin(2 * np.pi * phase)
    ck = vdd / 2 + vdd / 2 * np.sin(2 * np.pi * (phase - 0.1))
    return x, ck


# ---------------------------------------------------------------- deck.crossings

def test_crossings_sine():
    """A 1 GHz sine crossing 1.17 V: rising at asin(0.3) / 2 pi after each cycle's start, falling at
    (pi - asin(0.3)) / 2 pi, 0.40 ns apart."""
    f = 1e9
    t = np.linspace(0, 10e-9, 5001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * f * t)
    k = np.arange(10)
    up = crossings(t, v, 1.17)
    down = crossings(t, v, 1.17, rising=False)
    assert len(up) == 10 and len(down) == 10, (len(up), len(down))
    assert np.all(np.abs(up - (math.asin(0.3) / (2 * math.pi) + k) / f) < 0.2e-12), up
    assert np.all(np.abs(down - ((math.pi - math.asin(0.3)) / (2 * math.pi) + k) / f) < 0.2e-12), down


def test_crossings_ramp_exact():
    """A triangle 0, 2, 0, 2 V at 0, 1, 2, 3 s: 0.5 V is crossed rising at 0.25 and 2.25 s, falling at 1.75 s."""
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 2.0, 0.0, 2.0])
    assert np.allclose(crossings(t, v, 0.5), [0.25, 2.25], rtol=0, atol=1e-15)
    assert np.allclose(crossings(t, v, 0.5, rising=False), [1.75], rtol=0, atol=1e-15)
    assert np.allclose(crossings(t, v, 1.5), [0.75, 2.75], rtol=0, atol=1e-15)


def test_crossings_none():
    """No crossing (a flat signal, or empty arrays) gives no edge, and pairing no edge fails."""
    t = np.linspace(0, 1e-6, 1001)
    assert len(crossings(t, np.full_like(t, 0.2), 0.9)) == 0
    assert len(crossings(np.array([]), np.array([]), 0.9)) == 0
    ref = 5e-9 + np.arange(5) * T_REF
    must_fail("pair_edges with a flat FB", pair_edges, ref, crossings(t, np.full_like(t, 0.2), 0.9), 0, 1e-6)


# ---------------------------------------------------------------- deck.pair_edges

def _edges():
    ref = 5e-9 + np.arange(20) * T_REF
    theta = 1e-9 * np.linspace(-1.5, 2.3, 20)          # both signs, every value its own
    return ref, theta


def test_pair_edges_known():
    """theta = t_fb - t_ref at each REF edge in the window, FB paired from the edge nearest the first
    REF edge (three FB edges before the window are passed over)."""
    ref, theta = _edges()
    fb = ref + theta
    r, th = pair_edges(ref, fb, ref[2] - 1e-12, ref[15] + 1e-12)
    assert np.array_equal(r, ref[2:16]), f"the edges returned are not REF's 2 to 15: {r[:3]} ..."
    assert np.allclose(th, theta[2:16], rtol=0, atol=1e-18), f"theta {th[:3]} ..., want {theta[2:5]} ..."
    # the sign: FB late is positive theta
    assert th[-1] > 1e-9 and th[0] < -1e-9, (th[0], th[-1])


def test_pair_edges_fb_short():
    """FB ending before the window does: the pairs stop with FB."""
    ref, theta = _edges()
    fb = (ref + theta)[:11]
    r, th = pair_edges(ref, fb, ref[2] - 1e-12, ref[15] + 1e-12)
    assert np.array_equal(r, ref[2:11]), f"the edges returned are not REF's 2 to 10: {r[:3]} ..."
    assert np.allclose(th, theta[2:11], rtol=0, atol=1e-18), f"theta {th[:3]} ..., want {theta[2:5]} ..."


def test_pair_edges_missing_fb_edge():
    """FB edge 8 missing (a slip): pairing goes on by index, so from REF edge 8 theta is a whole period more."""
    ref, theta = _edges()
    fb = np.delete(ref + theta, 8)
    r, th = pair_edges(ref, fb, ref[2] - 1e-12, ref[15] + 1e-12)
    want = np.r_[theta[2:8], theta[9:17] + T_REF]
    assert np.array_equal(r, ref[2:16]), f"the edges returned are not REF's 2 to 15: {r[:3]} ..."
    assert np.allclose(th, want, rtol=0, atol=1e-17), f"theta {th[4:8]} at REF edges 6 to 9, want {want[4:8]}"


def test_pair_edges_garbled():
    """Fewer than two REF edges in the window, no REF or no FB edge: BenchError."""
    ref, theta = _edges()
    fb = ref + theta
    for what, args in (("one REF edge in the window", (ref, fb, ref[3] - 1e-12, ref[3] + 1e-12)),
                       ("no FB edge", (ref, np.array([]), ref[0], ref[-1])),
                       ("no REF edge", (np.array([]), fb, ref[0], ref[-1])),
                       ("a window after the run", (ref, fb, ref[-1] + 1e-9, ref[-1] + 1e-6))):
        err = must_fail(what, pair_edges, *args)
        assert isinstance(err, BenchError), f"{what}: {err!r} is not the project's BenchError"


# ---------------------------------------------------------------- deck.read_raw

def _ngspice_raw(folder, name, circuit, vectors):
    """Run a two-node deck in folder and write its binary rawfile of vectors: the rawfile's path."""
    (folder / f"{name}.sp").write_text(circuit + ".control\nset num_threads=1\nset filetype=binary\nrun\n"
                                       f"write {name}.raw {vectors}\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and (folder / f"{name}.raw").exists(), f"ngspice failed: {done.stdout[-300:]}"
    return folder / f"{name}.raw"


def test_read_raw_ngspice():
    """A rawfile that ngspice writes (a ramp of 1 ns into 1 kohm and 1 pF): v(a) is the ramp at every
    point, v(b) its RC response, each vector under its own name."""
    with tempfile.TemporaryDirectory() as folder:
        raw = _ngspice_raw(Path(folder), "rc", "* read_raw test: a ramp into an RC\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\n"
                           "c1 b 0 1p\n.tran 10p 5n 0 10p\n", "v(b) v(a)")
        w = read_raw(raw)
    t = w["time"]
    assert set(w) == {"time", "v(a)", "v(b)"}, sorted(w)
    assert len(t) > 400 and np.all(np.diff(t) > 0) and abs(t[-1] - 5e-9) < 1e-15, (len(t), t[-1])
    assert np.allclose(w["v(a)"], np.clip(t / 1e-9, 0, 1), rtol=0, atol=1e-9), "v(a) is not the ramp"
    tau = 1e-9
    ramp = lambda s: np.where(s > 0, s - tau * (1 - np.exp(-np.maximum(s, 0) / tau)), 0.0) / 1e-9
    vb = ramp(t) - ramp(t - 1e-9)
    assert np.max(np.abs(w["v(b)"] - vb)) < 2e-3, np.max(np.abs(w["v(b)"] - vb))
    close(w["v(b)"][-1], 1 - (math.e - 1) * math.exp(-5), 2e-3, "v(b) at 5 ns")


def test_read_raw_round_trip():
    """A written rawfile read back bit for bit, names lowered, in their columns."""
    rng = np.random.default_rng(7)
    cols = [np.sort(rng.uniform(0, 1e-6, 50)), rng.normal(size=50), rng.normal(size=50) + 3]
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "x.raw"
        write_raw(path, ["time", "V(CK)", "i(vdd)"], cols)
        w = read_raw(path)
    assert list(w) == ["time", "v(ck)", "i(vdd)"], list(w)
    for name, c in zip(w, cols):
        assert np.array_equal(w[name], c), name


def test_read_raw_garbled():
    """Not a rawfile, an empty file, a text rawfile, a short body, a header without its points: each fails."""
    cols = [np.linspace(0, 1e-9, 20), np.ones(20)]
    with tempfile.TemporaryDirectory() as folder:
        d = Path(folder)
        (d / "log.raw").write_text("Circuit: * a log, not a rawfile\nError: no such vector\n")
        (d / "empty.raw").write_bytes(b"")
        (d / "ascii.raw").write_text("Title: t\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n"
                                     "\t1\tv(a)\tvoltage\nValues:\n0\t0\n\t1\n")
        write_raw(d / "short.raw", ["time", "v(a)"], cols, points=40)        # the header claims 40 points
        write_raw(d / "nopoints.raw", ["time", "v(a)"], cols)
        (d / "nopoints.raw").write_bytes((d / "nopoints.raw").read_bytes().replace(b"No. Points: 20\n", b""))
        all_fail([(f"read_raw of {name}.raw", read_raw, (d / f"{name}.raw",))
                  for name in ("log", "empty", "ascii", "short", "nopoints", "missing")])


def test_read_raw_complex():
    """A complex (AC) rawfile that ngspice writes is not a real transient's: it fails, not read as real."""
    with tempfile.TemporaryDirectory() as folder:
        raw = _ngspice_raw(Path(folder), "ac", "* read_raw test: an AC rawfile\nv1 a 0 dc 0 ac 1\nr1 a b 1k\n"
                           "c1 b 0 1p\n.ac dec 5 1e6 1e9\n", "v(b)")
        assert b"Flags: complex" in raw.read_bytes()[:400]
        must_fail("read_raw of a complex rawfile", read_raw, raw)


def test_read_raw_nan():
    """A rawfile holding a NaN (a vector ngspice could not compute) fails: every waveform reader
    downstream takes its samples as numbers."""
    cols = [np.linspace(0, 1e-9, 20), np.ones(20)]
    cols[1][7] = np.nan
    with tempfile.TemporaryDirectory() as folder:
        write_raw(Path(folder) / "nan.raw", ["time", "v(a)"], cols)
        must_fail("read_raw of a rawfile with a NaN", read_raw, Path(folder) / "nan.raw")


# ---------------------------------------------------------------- loop.spur

def _spur_signal(lo, hi, far=0.0, t0=0.0):
    fc, fr = loop.TARGET, deck.F_REF
    t = t0 + np.arange(0, 9 * T_REF, 1 / (fc * 200))
    v = (0.9 + 0.8 * np.cos(2 * np.pi * fc * t + 0.3) + 0.8 * lo * np.cos(2 * np.pi * (fc - fr) * t)
         + 0.8 * hi * np.cos(2 * np.pi * (fc + fr) * t + 1.0)
         + 0.8 * far * (np.cos(2 * np.pi * (fc - 2 * fr) * t) + np.cos(2 * np.pi * (fc + 2 * fr) * t)))
    return t, v, (t0 + 0.5 * T_REF, t0 + 8.5 * T_REF)


def test_spur_known():
    """Sidebands at -60 and -70.5 dBc, the larger below the carrier, then above it: -60.0 dBc both ways."""
    for lo, hi in ((1e-3, 3e-4), (3e-4, 1e-3)):
        t, v, win = _spur_signal(lo, hi)
        close(loop.spur(t, v, win, loop.TARGET), -60.0, 0.1, f"spur, sidebands {lo:g} below and {hi:g} above")
    t, v, win = _spur_signal(2e-3, 0.0, t0=1.3e-6)                  # twice as large: 6 dB more
    close(loop.spur(t, v, win, loop.TARGET), 20 * math.log10(2e-3), 0.1, "spur of a sideband of 2e-3")


def test_spur_other_bins():
    """Sidebands at twice the reference (-40 dBc) are not the reference's (-60 dBc)."""
    t, v, win = _spur_signal(1e-3, 1e-3, far=1e-2)
    close(loop.spur(t, v, win, loop.TARGET), -60.0, 0.1, "spur beside larger sidebands at 2 F_REF")


def test_spur_garbled():
    """A stopped output (flat), a window past the waveform, an empty window or waveform: each fails."""
    t, v, win = _spur_signal(1e-3, 1e-3)
    all_fail([("spur of a flat output", loop.spur, (t, np.full_like(t, 0.9), win, loop.TARGET)),
              ("spur over a window after the run", loop.spur, (t, v, (t[-1] + 1e-6, t[-1] + 1.32e-6), loop.TARGET)),
              ("spur over an empty window", loop.spur, (t, v, (win[0], win[0]), loop.TARGET)),
              ("spur of an empty waveform", loop.spur, (np.array([]), np.array([]), win, loop.TARGET))])


# ---------------------------------------------------------------- loop.step_figures and model_errors

def _step(dev_ns, static=-0.3e-9, before=60, hold=2e-6, sign=1.0):
    """REF times and theta: `before` edges at the static phase error, then the deviations dev_ns
    (ns) at the edges from the step on, then zeros for `hold`."""
    t_step = 10e-6
    n_after = len(dev_ns) + int(round(hold / T_REF))
    r = t_step + np.arange(-before, n_after) * T_REF
    dev = np.r_[np.zeros(before), sign * np.array(dev_ns) * 1e-9, np.zeros(n_after - len(dev_ns))]
    return r, static + dev, t_step, r[-1]


def test_step_figures_known():
    """After a 2 ns step about a static -0.3 ns: peak |theta| 1.7 ns, overshoot the largest excursion past
    the static phase the other way, settling at the last edge outside 100 ps; the overshoot first, then
    last among the excursions."""
    for dev, overshoot, k_settle in (([2.0, 1.0, -0.45, 0.30, -0.20, 0.12, -0.05, 0.02], 0.45, 5),
                                     ([2.0, 1.0, -0.20, 0.30, -0.45, 0.15, 0.11, -0.05], 0.45, 6),
                                     ([2.0, 0.5, -0.15, 0.30, -0.25, 0.08, -0.35, 0.05], 0.35, 6)):
        r, th, t_step, t_end = _step(dev)
        fig = loop.step_figures(r, th, t_step, t_end, -0.3e-9)
        close(fig["peak"], 1.7e-9, 1e-15, "peak")
        close(fig["overshoot"], overshoot * 1e-9, 1e-15, f"overshoot of {dev}")
        close(fig["settle"], k_settle * T_REF, 1e-12, f"settling of {dev}")
        close(fig["tail"], t_end - (t_step + k_settle * T_REF), 1e-12, "tail")


def test_step_figures_negative_step():
    """The same step the other way (REF early): peak 2.3 ns about the static -0.3 ns, overshoot still 0.45 ns."""
    r, th, t_step, t_end = _step([2.0, 1.0, -0.45, 0.30, -0.20, 0.12, -0.05, 0.02], sign=-1.0)
    fig = loop.step_figures(r, th, t_step, t_end, -0.3e-9)
    close(fig["peak"], 2.3e-9, 1e-15, "peak")
    close(fig["overshoot"], 0.45e-9, 1e-15, "overshoot")
    close(fig["settle"], 5 * T_REF, 1e-12, "settling")


def test_step_figures_unsettled():
    """A run that ends 0.4 us after its last edge outside the band has no settling time (None)."""
    dev = [2.0, 1.0, -0.45, 0.30, -0.20, 0.12, -0.05, 0.02]
    r, th, t_step, t_end = _step(dev, hold=0.4e-6)
    assert loop.step_figures(r, th, t_step, t_end, -0.3e-9)["settle"] is None
    r, th, t_step, t_end = _step(dev, hold=0.6e-6)
    assert loop.step_figures(r, th, t_step, t_end, -0.3e-9)["settle"] is not None


def test_step_figures_garbled():
    """No edge or one edge after the step, empty arrays, a NaN in theta: each fails."""
    r, th, t_step, t_end = _step([2.0, 1.0, -0.45, 0.30, -0.20, 0.12, -0.05, 0.02])
    bad = th.copy()
    bad[60] = np.nan                                  # the first edge after the step
    all_fail([("step_figures, one edge after the step", loop.step_figures, (r, th, r[-1], r[-1], -0.3e-9)),
              ("step_figures, empty arrays", loop.step_figures, (np.array([]), np.array([]), t_step, t_end, 0.0)),
              ("step_figures, a NaN in theta", loop.step_figures, (r, bad, t_step, t_end, -0.3e-9))])


def test_model_errors_known():
    """The model 10 % over on the peak, 20 % under on the overshoot, 30 % over on the settling: 10, 20, 30 %
    (against the run's own, not the model's: 9.09, 25, 23.1 % would be the sides swapped)."""
    run = dict(peak=1.7e-9, overshoot=0.45e-9, settle=200e-9)
    model = dict(peak=1.87e-9, overshoot=0.36e-9, settle=260e-9)
    out, notes = loop.model_errors(run, model, 3e-6, 1e-6)
    close(out["model_peak_err_pct"], 10.0, 1e-9, "peak error")
    close(out["model_overshoot_err_pct"], 20.0, 1e-9, "overshoot error")
    close(out["model_settle_err_pct"], 30.0, 1e-9, "settling error")
    assert notes == [], notes


def test_model_errors_missing():
    """No overshoot in the run, a run held too short, no settling on one side: that error is None, with its note."""
    run = dict(peak=1.7e-9, overshoot=0.0, settle=200e-9)
    model = dict(peak=1.87e-9, overshoot=0.36e-9, settle=260e-9)
    out, notes = loop.model_errors(run, model, 3e-6, 1e-6)
    assert out["model_overshoot_err_pct"] is None and "no overshoot" in notes[0], (out, notes)
    out, notes = loop.model_errors(dict(run, overshoot=0.45e-9), model, 1.4e-6, 1e-6)
    assert out["model_settle_err_pct"] is None and "held 1.400 us" in notes[0], (out, notes)
    out, notes = loop.model_errors(dict(run, overshoot=0.45e-9), dict(model, settle=None), 3e-6, 1e-6)
    assert out["model_settle_err_pct"] is None and "no settling time" in notes[0], (out, notes)


def test_model_errors_garbled():
    """A run with no peak (0) or a figure left out: each fails."""
    model = dict(peak=1.87e-9, overshoot=0.36e-9, settle=260e-9)
    must_fail("model_errors with the run's peak 0", loop.model_errors,
              dict(peak=0.0, overshoot=0.45e-9, settle=200e-9), model, 3e-6, 1e-6)
    must_fail("model_errors without the model's peak", loop.model_errors,
              dict(peak=1.7e-9, overshoot=0.45e-9, settle=200e-9), dict(overshoot=0.36e-9, settle=260e-9), 3e-6, 1e-6)


# ---------------------------------------------------------------- loop: the transistor, ring and drift runs

VDD = 1.8
CORNER = types.SimpleNamespace(vdd=VDD)


def pulses(t, rises, high, edge=20e-12):
    """A 0 to VDD pulse train: linear edges of `edge` from each rise, `high` long; crossing VDD / 2
    edge / 2 after each rise."""
    r = np.sort(np.asarray(rises, dtype=float))
    assert np.all(np.diff(r) > high + edge), "pulses that overlap"
    corners = np.stack([r, r + edge, r + high, r + high + edge], axis=1).ravel()
    return np.interp(t, corners, np.tile([0.0, VDD, VDD, 0.0], len(r)), left=0.0, right=0.0)


def _tran(theta_ns, counts=None, extra_ref=0, up_at_release=False):
    """Run A's vectors: REF edges from T_RELEASE + 12 ns, FB theta_ns after each, `counts` output
    edges in each FB period (31), one FB edge before the release that the reader drops."""
    ref = loop.T_RELEASE + 12e-9 + np.arange(len(theta_ns) + extra_ref) * T_REF
    fb = ref[:len(theta_ns)] + np.asarray(theta_ns) * 1e-9
    counts = counts or [31] * (len(fb) - 1)
    out = np.concatenate([fb[j] + (np.arange(c) + 0.5) * (fb[j + 1] - fb[j]) / c for j, c in enumerate(counts)])
    t = np.arange(0, ref[-1] + 3e-9, 5e-12)
    up = np.zeros_like(t)
    if up_at_release:
        up[(t > loop.T_RELEASE - 1e-9) & (t < loop.T_RELEASE + 1e-9)] = VDD
    w = {"time": t, "v(xtop.refi)": pulses(t, ref, T_REF / 2), "v(fb)": pulses(t, np.r_[30e-9, fb], 5e-9),
         "v(clk_out)": pulses(t, out, 0.5e-9), "v(xtop.up)": up, "v(xtop.dn)": np.zeros_like(t),
         "v(vctr)": np.full_like(t, 0.9)}
    return w, ref + 10e-12, fb + 10e-12


THETA_NS = [-0.20, -0.15, -0.10, 0.05, 0.00, 0.05, 0.10, 0.15, 0.30, 0.25, 0.20]


def test_transistor_run_known():
    """Run A: theta at each REF edge (FB late positive), 31 output edges in each FB period, no slip; FB's first
    edge after the release for the first run."""
    w, ref, fb = _tran(THETA_NS)
    x = loop.read_transistor(CORNER, w)
    assert len(x["r"]) == len(ref) and np.allclose(x["r"], ref, rtol=0, atol=1e-15), \
        f"the edges returned are not REF's: {len(x['r'])} from {x['r'][0]:.4e} s"
    assert np.allclose(x["theta"], np.array(THETA_NS) * 1e-9, rtol=0, atol=1e-15), x["theta"]
    assert list(x["counts"]) == [31] * 10 and x["unpaired"] == 0 and x["slips"] == 0, (x["counts"], x["slips"])
    close(loop.read_transistor(CORNER, w, first_only=True), fb[0], 1e-15, "FB's first edge after the release")


def test_transistor_run_counts():
    """32 output cycles in FB period 3 and 30 in period 7: those two counts, the others 31; the cycles are
    counted in FB's periods, not REF's."""
    counts = [31] * 10
    counts[3], counts[7] = 32, 30
    w, _, _ = _tran(THETA_NS, counts)
    x = loop.read_transistor(CORNER, w)
    assert list(x["counts"]) == counts, list(x["counts"])
    assert int(np.sum(x["counts"] != deck.N_LOOP)) == 2
    # FB 0 and 2 ns late in turn (periods of 42 and 38 ns): 31 in each FB period, not in each REF period
    x = loop.read_transistor(CORNER, _tran([0.0, 2.0] * 5 + [0.0])[0])
    assert list(x["counts"]) == [31] * 10, list(x["counts"])


def test_transistor_run_slip():
    """Run C: a REF edge left without its FB edge is a slip, and so is |theta| of a period."""
    w, _, _ = _tran(THETA_NS, extra_ref=1)
    x = loop.read_transistor(CORNER, w, cycles=10, hop=True)
    assert x["unpaired"] == 1 and x["slips"] == 1, f"unpaired {x['unpaired']}, slips {x['slips']}: want 1 and 1"
    # FB a period late from REF edge 6: theta 40 ns more at edges 6 to 9, the last FB edge after the run's end
    th = list(THETA_NS[:6]) + [x + 40.0 for x in THETA_NS[6:]]
    w, _, _ = _tran(th)
    x = loop.read_transistor(CORNER, w, cycles=10, hop=True)
    assert x["unpaired"] == 1 and x["slips"] == 5, f"unpaired {x['unpaired']}, slips {x['slips']}: want 1 and 5"


def test_transistor_run_garbled():
    """UP held at the release, no FB edge after it, fewer REF edges than the cycles: BenchError."""
    w, _, _ = _tran(THETA_NS, up_at_release=True)
    no_fb = dict(_tran(THETA_NS)[0])
    no_fb["v(fb)"] = pulses(no_fb["time"], [30e-9], 5e-9)
    for what, args, kw in (("UP at the release", (CORNER, w), {}),
                           ("no FB edge after the release", (CORNER, no_fb), dict(first_only=True)),
                           ("7 REF edges for 10 cycles", (CORNER, _tran(THETA_NS[:7])[0]), {})):
        err = must_fail(f"read_transistor, {what}", loop.read_transistor, *args, **kw)
        assert isinstance(err, BenchError), f"{what}: {err!r}"


K_STEP, K_CLOSE, K_LOCK = 70, 10, 12


def _settle(step=True, close=True, off_band=False, lock_dip=False, refi=True, ripple=1e-3, slope=0.0, glitch=False):
    """The settling run's vectors: REF's pin from 5 ns every T_REF, 2 ns late from edge K_STEP, at the detector
    0.3 ns after the pin (its 1 % point 1 ps after the pin's edge starts); cp_en K_CLOSE edges in, LOCK from edge
    K_LOCK; FB at theta_k, -20 ps +- 5 ps before the step, then 2 ns early decaying; Vctr 0.85 V with `ripple`
    at 25 MHz and `slope` (V/s); band 21 on the bits."""
    t_step0 = 5e-9 + K_STEP * T_REF
    t_stop = t_step0 + 30 * T_REF
    pin = loop.settle_ref_edges(t_step0, t_stop, 2e-9 if step else 0.0)
    k = np.arange(len(pin))
    theta = -20e-12 + 5e-12 * np.sin(k) - np.where(k >= K_STEP, 2e-9 * np.exp(-(k - K_STEP) / 8.0), 0.0)
    t = np.arange(0, t_stop, 25e-12)
    edge = 100e-12                                     # every pulse's edge: VDD / 2 at 50 ps, 1 % at 1 ps
    refi_rise = pin + 0.25e-9
    fb_rise = refi_rise + theta
    cp_rise = refi_rise[K_CLOSE] + 2e-9
    lock_rise = refi_rise[K_LOCK] + 2e-9
    const = lambda x: np.full_like(t, x)
    lock = pulses(t, [lock_rise], 10.0, edge)
    if lock_dip:
        lock[(t > pin[K_STEP - 20]) & (t < pin[K_STEP - 20] + 10e-9)] = 0.0
    band_on = [VDD if 21 >> b & 1 else 0.0 for b in range(5)]
    w = {"time": t, "v(ref)": pulses(t, pin, T_REF / 2, edge),
         "v(xtop.refi)": (pulses(t, np.r_[[1e-9] if glitch else [], refi_rise], T_REF / 2 if not glitch else 3e-9, edge)
                          if refi else const(0.0)),
         "v(fb)": pulses(t, fb_rise, 5e-9, edge),
         "v(cp_en)": pulses(t, [cp_rise], 10.0, edge) if close else const(0.0),
         "v(lock)": lock,
         "v(off_band)": pulses(t, [cp_rise + 100e-9], 50e-9, edge) if off_band else const(0.0),
         "v(vctr)": 0.85 + ripple * np.sin(2 * np.pi * deck.F_REF * t) + slope * t,
         "v(vc)": const(0.84), "v(xtop.idac)": const(1.2), **{f"v(b{b})": const(band_on[b]) for b in range(5)}}
    return w, pin + 0.3e-9, theta


def test_settling_run_known():
    """The settling run's reader: the step at REF edge 70, the closing at edge 10, REF's path 0.299 ns, theta over
    the judged 2 us (REF edges 20 to 69) and its mean, 775 MHz out, LOCK held, no slip, 1 mV of Vctr at 25 MHz (5 %),
    band 21, the state half a cycle after edge 69, theta after the step; in a second run Vctr's slope, 0.2 mV/us."""
    w, ref, theta = _settle()
    s = loop.read_settling(CORNER, w, 21, 2e-9)
    assert s["k_step"] == K_STEP and s["k_close"] == K_CLOSE, (s["k_step"], s["k_close"])
    close(s["t_step"], ref[K_STEP], 1e-15, "t_step")
    close(s["t_close"], ref[K_CLOSE], 1e-15, "t_close")
    close(s["ref_path"], 0.299e-9, 1e-13, "REF's path")
    assert len(s["r"]) == 50 and np.allclose(s["r"], ref[K_STEP - 50:K_STEP], rtol=0, atol=1e-15), \
        f"the judged edges are not REF's {K_STEP - 50} to {K_STEP - 1}: {len(s['r'])} from {s['r'][0]:.6e} s"
    assert np.allclose(s["theta"], theta[K_STEP - 50:K_STEP], rtol=0, atol=1e-15), s["theta"][:3]
    close(s["static"], float(np.mean(theta[K_STEP - 50:K_STEP])), 1e-16, "static phase error")
    close(s["f_out"], 775e6, 1e-5 * 775e6, "f_out")
    assert s["lock_flag"] == 1 and s["slips"] == 0 and s["bands"] == {21}, (s["lock_flag"], s["slips"], s["bands"])
    # the window's ends fall between time points: 0.85 V leaks into the 25 MHz part by about 2e-5
    close(s["ripple_25"], 1e-3, 5e-5, "Vctr at 25 MHz")
    t_hand = ref[K_STEP - 1] + T_REF / 2
    close(s["state"]["vctr"], 0.85 + 1e-3 * math.sin(2 * math.pi * deck.F_REF * t_hand), 1e-6, "Vctr handed on")
    close(s["state"]["idac"], 1.2, 1e-12, "the iDAC line handed on")
    k = np.searchsorted(s["r_all"], ref[K_STEP] - 1e-12)
    assert np.allclose(s["th_all"][k:k + 5], theta[K_STEP:K_STEP + 5], rtol=0, atol=1e-15), s["th_all"][k:k + 5]
    assert not s["lock_at_ref"][0] and s["lock_at_ref"][K_LOCK - K_CLOSE + 1], s["lock_at_ref"][:4]
    s = loop.read_settling(CORNER, _settle(ripple=0.0, slope=200.0)[0], 21, 2e-9)
    close(s["vctr_slope"], 200.0, 0.5, "Vctr's slope, V/s")
    close(s["vctr_mean"], 0.85 + 200.0 * float(np.mean(s["win"])), 1e-6, "Vctr's mean")


def test_settling_run_ref_glitch():
    """The detector's REF crossing once as the deck starts, before any pin edge (ss, CI run of 3a8051f):
    REF's path still 0.299 ns, each pin edge against the first detector edge after it."""
    s = loop.read_settling(CORNER, _settle(glitch=True)[0], 21, 2e-9)
    close(s["ref_path"], 0.299e-9, 1e-13, "REF's path")


def test_settling_run_lock_dip():
    """LOCK low for 10 ns inside the judged 2 us: lock_flag 0."""
    assert loop.read_settling(CORNER, _settle(lock_dip=True)[0], 21, 2e-9)["lock_flag"] == 0


def test_settling_run_garbled():
    """No closing, no step, the band leaving the fitted ones, no REF edge at the detector: BenchError."""
    for what, kw in (("cp_en never rising", dict(close=False)), ("no step", dict(step=False)),
                     ("the band off the fitted ones", dict(off_band=True)), ("no REF at the detector", dict(refi=False))):
        err = must_fail(f"read_settling, {what}", loop.read_settling, CORNER, _settle(**kw)[0], 21, 2e-9)
        assert isinstance(err, BenchError), f"{what}: {err!r}"


def _ring_w(f0, chirp=0.0, stop=None, t_end=None, diff=True):
    """The ring run's vectors: f0 moving by `chirp` (fraction) across RING_WIN, stopped at `stop`."""
    a, b = loop.RING_WIN
    t_end = t_end or b + 1e-9
    t = np.arange(0, t_end, 1 / (f0 * 50))
    phase = f0 * t + 0.5 * chirp * f0 / (b - a) * (t - a) ** 2 * (t > a)
    if stop is not None:
        phase = np.minimum(phase, f0 * stop)
    x, ck = ring(t, phase, VDD)
    return {"time": t, "v(ck)": ck, **({"v(xvco.op)": 0.8 + 0.4 * x, "v(xvco.on)": 0.8 - 0.4 * x} if diff else {})}


def test_ring_run_known():
    """775 MHz over run A's spur window: f within 1 ppm, no drift, at the ring's output and at ck alone; a rise
    of 0.1 % across the window reads +0.1 % less a period's share either end, falling as much below 0."""
    for diff in (True, False):
        got = loop.read_ring(CORNER, _ring_w(775e6, diff=diff))
        close(got["f"], 775e6, 775.0, "f")
        close(got["drift_pct"], 0.0, 1e-3, "drift")
    for chirp in (1e-3, -1e-3):
        got = loop.read_ring(CORNER, _ring_w(775e6, chirp))
        span = loop.RING_WIN[1] - loop.RING_WIN[0]
        n = int(span * 775e6)                          # periods in the window
        want = 100 * chirp * (n - 1) / (775e6 * span)
        close(got["drift_pct"], want, 0.03 * abs(want), f"drift of a {chirp:+g} rise")


def test_ring_run_garbled():
    """A ring that stops early in the window (under 100 edges): BenchError."""
    err = must_fail("read_ring of a ring stopped at 150 ns", loop.read_ring, CORNER, _ring_w(775e6, stop=150e-9))
    assert isinstance(err, BenchError), repr(err)


def test_drift_run_known():
    """A frequency rising 1 MHz a us from 775 MHz: r = 1e12 Hz/s within 0.5 %, f its mean over the last 2 us;
    falling, -1e12 Hz/s."""
    for r in (1e12, -1e12):
        t = np.arange(0, loop.DRIFT_STOP, 1 / (775e6 * 50))
        w = {"time": t, "v(ck)": ring(t, 775e6 * t + 0.5 * r * t ** 2, VDD)[1]}
        got = loop.read_drift(CORNER, w)
        close(got["r"], r, 0.005 * abs(r), "r")
        close(got["f"], 775e6 + r * 2e-6, 1e-5 * 775e6, "f")


def test_drift_run_garbled():
    """A ring that stops 50 ns into the last 2 us, or never runs: BenchError."""
    t = np.arange(0, loop.DRIFT_STOP, 1 / (775e6 * 50))
    stopped = {"time": t, "v(ck)": ring(t, 775e6 * np.minimum(t, 1.05e-6), VDD)[1]}
    flat = {"time": t, "v(ck)": np.zeros_like(t)}
    for what, w in (("stopped at 1.05 us", stopped), ("flat", flat)):
        err = must_fail(f"read_drift, {what}", loop.read_drift, CORNER, w)
        assert isinstance(err, BenchError), f"{what}: {err!r}"


# ---------------------------------------------------------------- osc: the period reader

F0 = 800e6


def _osc_window(chirp=0.0, ck_div=1, f0=F0, vdd=1.8, ck_jitter=0.0):
    """A ring at f0 whose frequency moves by `chirp` (fraction) across the window, at 50 points a cycle;
    ck's edges moved at random by up to ck_jitter of a cycle (its scatter between time points)."""
    a = 30e-9
    b = a + osc.MEAS_CYCLES * 1.1 / f0
    t = np.arange(0, b + 2e-9, 1 / (f0 * 50))
    c = chirp * f0 / (b - a)                           # Hz/s
    phase = f0 * t + 0.5 * c * (t - a) ** 2 * (t > a)
    x, ck = ring(t, phase, vdd)
    if ck_div != 1:
        _, ck = ring(t, phase / ck_div, vdd)
    if ck_jitter:
        k = np.floor(phase).astype(int)
        jit = np.random.default_rng(3).uniform(-ck_jitter, ck_jitter, k.max() + 2)
        _, ck = ring(t, phase + jit[k], vdd)
    return t, ck, x, a, b


def test_period_known():
    """800 MHz at 50 points a cycle: f within 1 ppm, no drift, 50 points a cycle, from the ring's output and
    from ck alone (a behavioural VCO)."""
    t, ck, x, a, b = _osc_window()
    for xx in (x, None):
        f, drift, cycles, steps = osc.window_figures(t, ck, xx, 1.8, a, b, osc.MEAS_CYCLES, "test")
        close(f, F0, 1e-6 * F0, "f")
        close(drift, 0.0, 1e-3, "drift")
        assert cycles in (16, 17), cycles
        close(steps, 50.0, 1.0, "points a cycle")
        assert osc._checked((f, drift, cycles, steps), "test") == f


def test_period_at_ring_output():
    """ck's edges scattered by up to 2 % of a cycle: f and drift still read at the ring's output (1 ppm, 0.001 %)."""
    t, ck, x, a, b = _osc_window(ck_jitter=0.02)
    f, drift, cycles, steps = osc.window_figures(t, ck, x, 1.8, a, b, osc.MEAS_CYCLES, "test")
    close(f, F0, 1e-6 * F0, "f")
    close(drift, 0.0, 1e-3, "drift")


def test_period_drift_sign():
    """A frequency rising 0.2 % across the window (linear in time) reads the rise between the centres of
    the first and last periods, 0.2 % (cycles - 1) / 17.6 cycles; falling, as much below 0; 0.5 % is unsettled."""
    for chirp in (0.002, -0.002):
        t, ck, x, a, b = _osc_window(chirp)
        f, drift, cycles, steps = osc.window_figures(t, ck, x, 1.8, a, b, osc.MEAS_CYCLES, "test")
        want = 100 * chirp * (cycles - 1) / (F0 * (b - a))
        close(drift, want, 0.01 * abs(want), f"drift of a {chirp:+g} chirp over {cycles} periods")
        close(f, F0 * (1 + chirp / 2), 2e-4 * F0, "mean f")
    t, ck, x, a, b = _osc_window(0.005)
    must_fail("_checked of an unsettled point", osc._checked,
              osc.window_figures(t, ck, x, 1.8, a, b, osc.MEAS_CYCLES, "test"), "test")


def test_period_garbled():
    """A ring that stops, no samples, too few points a cycle, ck at half the ring's rate (too few periods):
    each point fails in _checked; ck at 3/4 of the ring's rate (the D2S not following): BenchError."""
    t, ck, x, a, b = _osc_window()
    read = lambda *w: osc._checked(osc.window_figures(*w, 1.8, a, b, osc.MEAS_CYCLES, "test"), "test")
    coarse = np.arange(0, len(t), 2)                   # 25 points a cycle
    half = _osc_window(ck_div=2)
    all_fail([("a stopped ring", read, (t, np.full_like(t, 0.1), np.zeros_like(t))),
              ("an empty waveform", read, (np.array([]), np.array([]), np.array([]))),
              ("25 points a cycle", read, (t[coarse], ck[coarse], x[coarse])),
              ("ck at half the ring's rate", read, half[:3])])
    t, ck, x, a, b = _osc_window(ck_div=4 / 3)
    err = must_fail("ck at 3/4 of the ring's rate", osc.window_figures, t, ck, x, 1.8, a, b, osc.MEAS_CYCLES, "test")
    assert isinstance(err, BenchError), repr(err)


# ---------------------------------------------------------------- osc: the band plan

VL_V, VH_V = 0.63, 1.116


def _plan(steps_mhz, span_mhz=30.0):
    f_vl = 400e6 + np.r_[0.0, np.cumsum(np.asarray(steps_mhz) * 1e6)]
    return f_vl, f_vl + span_mhz * 1e6


def test_band_figures_known():
    """Every span 30 MHz, every step 12 MHz: overlaps 60 %, Kvco 30 MHz / 0.486 V, steps 12 MHz over each band's f."""
    f_vl, f_vh = _plan(np.full(31, 12.0))
    span, ov, kvco, step = osc.band_figures(f_vl, f_vh, VL_V, VH_V)
    assert len(ov) == 31 and np.allclose(ov, 60.0, rtol=0, atol=1e-9), ov
    assert np.allclose(kvco, 30e6 / (VH_V - VL_V), rtol=1e-12), kvco
    assert np.allclose(step[:31], 1200 / (400 + 12 * np.arange(31)), rtol=1e-12), step[:31]
    assert np.allclose(step[31:], 1200 / (430 + 12 * np.arange(31)), rtol=1e-12), step[31:]
    # band 10 a third wider (40 MHz): pair 9 overlaps by 18 of 40 MHz, pair 10 by 28 of 40 (the larger span)
    f_vh2 = f_vh.copy()
    f_vh2[10] += 10e6
    _, ov2, kvco2, _ = osc.band_figures(f_vl, f_vh2, VL_V, VH_V)
    close(ov2[9], 45.0, 1e-9, "overlap of pair 9")
    close(ov2[10], 70.0, 1e-9, "overlap of pair 10")
    close(kvco2.max(), 40e6 / (VH_V - VL_V), 1e-3, "largest Kvco")
    # VL and VH swapped: no band overlaps
    _, ov_swapped, _, _ = osc.band_figures(f_vh, f_vl, VL_V, VH_V)
    assert np.all(ov_swapped == -100.0), ov_swapped


def test_band_figures_worst_both_orders():
    """Two narrow pairs, 20 % and 10 %, the narrower later, then earlier: the least overlap and its pair."""
    for k20, k10 in ((5, 20), (20, 5)):
        s = np.full(31, 12.0)
        s[k20], s[k10] = 24.0, 27.0
        span, ov, kvco, step = osc.band_figures(*_plan(s), VL_V, VH_V)
        close(ov.min(), 10.0, 1e-9, "least overlap")
        assert int(np.argmin(ov)) == k10 and abs(ov[k20] - 20.0) < 1e-9, (np.argmin(ov), ov[k20])
        f_vl = _plan(s)[0]
        close(step.max(), max(100 * 24e6 / f_vl[k20], 100 * 27e6 / f_vl[k10]), 1e-9, "largest step")


def test_band_figures_falling_pair():
    """A pair that falls (band 11 below band 10) has no overlap: -100 %."""
    s = np.full(31, 12.0)
    s[10] = -1.0
    _, ov, _, step = osc.band_figures(*_plan(s), VL_V, VH_V)
    assert ov[10] == -100.0 and int(np.argmin(ov)) == 10, ov
    assert step[10] < 0


def test_band_figures_garbled():
    """A table short of 32 bands, or empty: each fails."""
    f_vl, f_vh = _plan(np.full(31, 12.0))
    must_fail("band_figures of 31 bands", osc.band_figures, f_vl[:31], f_vh[:31], VL_V, VH_V)
    must_fail("band_figures of no band", osc.band_figures, np.array([]), np.array([]), VL_V, VH_V)


# ---------------------------------------------------------------- carries

def _carry_table(ov_pct):
    """f[band, tap] with spans of 30 MHz and each carry (a, b) overlapping by ov_pct."""
    f = {}
    for (a, b), ov in zip(carries.CARRIES, ov_pct):
        base = 400e6 + 30e6 * a
        f[a, "vl"], f[a, "vh"] = base, base + 30e6
        f[b, "vl"] = base + 30e6 * (1 - ov / 100)
        f[b, "vh"] = f[b, "vl"] + 30e6
    return f


def test_carries_known():
    """Overlaps of 35, 25 and 45 % read back at their carries; the least 25 %."""
    out, worst = carries.carry_overlaps(_carry_table([35.0, 25.0, 45.0]))
    assert [p for p, _ in out] == [(7, 8), (15, 16), (23, 24)], out
    for (_, ov), want in zip(out, (35.0, 25.0, 45.0)):
        close(ov, want, 1e-9, "overlap")
    close(worst, 25.0, 1e-9, "least overlap")


def test_carries_worst_both_orders():
    """The least overlap first, then last, of three unequal: the least both times."""
    for ovs in ([12.0, 30.0, 21.0], [21.0, 30.0, 12.0]):
        close(carries.carry_overlaps(_carry_table(ovs))[1], 12.0, 1e-9, f"least of {ovs}")


def test_carries_falling_and_larger_span():
    """Band b below band a: -100 %; a wider span on the upper band is the one divided by."""
    f = _carry_table([35.0, 25.0, 45.0])
    f[8, "vl"], f[8, "vh"] = f[7, "vl"] - 1e6, f[7, "vh"] - 1e6
    out, worst = carries.carry_overlaps(f)
    assert out[0][1] == -100.0 and worst == -100.0, out
    f = _carry_table([35.0, 25.0, 45.0])
    f[16, "vh"] = f[16, "vl"] + 60e6                  # span 60 MHz: 7.5 MHz of overlap over 60
    close(carries.carry_overlaps(f)[0][1][1], 12.5, 1e-9, "overlap over the wider span")


def test_carries_garbled():
    """A band missing from the table: it fails."""
    f = _carry_table([35.0, 25.0, 45.0])
    del f[24, "vh"]
    must_fail("carry_overlaps without band 24 at VH", carries.carry_overlaps, f)


# ---------------------------------------------------------------- the hop: osc._hop_figures

def _hop(fa, fb, t_s=110e-9):
    """A ring at fa hopping at t_hop to fb, its frequency moving linearly over t_s, then at fb
    exactly; (t, x, t_hop, t_end)."""
    t_hop = 80e-9
    t_end = t_hop + osc.HOP_AFTER
    t = np.arange(0, t_end + 1e-9, 1 / (max(fa, fb) * 50))
    s = np.clip(t - t_hop, 0.0, None)
    u = np.minimum(s, t_s)
    # f = fb + (fa - fb) (1 - s / t_s) while s < t_s
    phase = fa * np.minimum(t, t_hop) + fb * s + (fa - fb) * (u - u ** 2 / (2 * t_s))
    return t, np.sin(2 * np.pi * phase), t_hop, t_end


def test_hop_lost_known():
    """784 -> 800 MHz, the frequency moving linearly over 110 ns: (fb - fa) 110 ns / 2 / fb = 1.100 ns lost,
    1 % of the step left at 0.99 x 110 ns (the 4-period mean reads it 0.8 ns after 110 ns), 1 - 100 / 110
    of it left at 100 ns; back down, -1.122 ns."""
    t_s = 110e-9
    for fa, fb in ((784e6, 800e6), (800e6, 784e6)):
        t, x, t_hop, t_end = _hop(fa, fb, t_s)
        lost, settle, left, got_fa, got_fb = osc._hop_figures(t, x, t_hop, t_end)
        want = (fb - fa) * t_s / 2 / fb
        close(lost, want, 0.005 * abs(want), f"lost {fa / 1e6:g} -> {fb / 1e6:g} MHz")
        close(settle, t_s, 2e-9, "settling")
        close(left, 1 - osc.HOP_GOAL_T / t_s, 0.002, "left at 100 ns")
        close(got_fa, fa, 1e-6 * fa, "f before")
        close(got_fb, fb, 1e-6 * fb, "f after")


def test_hop_lost_scales():
    """Half the settling time loses half the phase (0.550 ns), and leaves nothing at 100 ns."""
    t, x, t_hop, t_end = _hop(784e6, 800e6, 55e-9)
    lost, settle, left, _, _ = osc._hop_figures(t, x, t_hop, t_end)
    close(lost, 16e6 * 55e-9 / 2 / 800e6, 0.005 * 0.55e-9, "lost over 55 ns")
    close(settle, 55e-9, 2e-9, "settling over 55 ns")
    close(left, 0.0, 1e-4, "left at 100 ns")


def test_hop_garbled():
    """A stopped ring, a hop 4 ns after the ring starts (3 periods to fit), no samples: BenchError."""
    t, x, t_hop, t_end = _hop(784e6, 800e6)
    for what, args in (("a stopped ring", (t, np.zeros_like(t), t_hop, t_end)),
                       ("a hop at 4 ns", (t, x, 4e-9, 4e-9 + osc.HOP_AFTER)),
                       ("no samples", (np.array([]), np.array([]), t_hop, t_end))):
        err = must_fail(f"_hop_figures of {what}", osc._hop_figures, *args)
        assert isinstance(err, BenchError), f"{what}: {err!r}"


# ---------------------------------------------------------------- the hop: modelbench

CARRY_HOPS = [(15, 16), (7, 8), (23, 24), (0, 1)]


def _hops(lost_ns, left, kick_uv=None, vcas_mv=None, settle_ns=None):
    """hop_run's dicts at -40 and 85 C: lost_ns[temp][i] for the i-th hop (each carry up, then back)."""
    out = {}
    for ti, temp in enumerate((-40.0, 85.0)):
        runs, i = [], 0
        for a, b in CARRY_HOPS:
            for fr, to in ((a, b), (b, a)):
                runs.append(dict(fr=fr, to=to, lost=lost_ns[ti][i] * 1e-9, left=left[ti][i],
                                 settle=(settle_ns[ti][i] if settle_ns else 40.0 + i) * 1e-9,
                                 fa=700e6 + fr * 1e6, fb=700e6 + to * 1e6,
                                 kick=(kick_uv[ti][i] if kick_uv else 10.0) * 1e-6,
                                 vcas=(vcas_mv[ti][i] if vcas_mv else 5.0) * 1e-3))
                i += 1
        out[temp] = (runs, 1.0)
    return out


def test_hop_arrays_placement():
    """Each hop's lost and settling in its temperature, way (up 0, down 1) and carry (sorted: 0, 7, 15, 23)."""
    lost = [[0.11, -0.12, 0.13, -0.14, 0.15, -0.16, 0.17, -0.18], [0.21, -0.22, 0.23, -0.24, 0.25, -0.26, 0.27, -0.28]]
    arrays = modelbench._hop_arrays(_hops(lost, np.zeros((2, 8))))
    assert np.array_equal(arrays["hop_bands"], [0.0, 7.0, 15.0, 23.0]) and np.array_equal(arrays["hop_temps"], [-40.0, 85.0])
    # carry order in the runs: 15, 7, 23, 0; sorted: 0, 7, 15, 23
    want_up = np.array([[0.17, 0.13, 0.11, 0.15], [0.27, 0.23, 0.21, 0.25]]) * 1e-9
    want_dn = np.array([[-0.18, -0.14, -0.12, -0.16], [-0.28, -0.24, -0.22, -0.26]]) * 1e-9
    assert np.allclose(arrays["hop_lost"][:, 0], want_up, rtol=0, atol=1e-21), arrays["hop_lost"][:, 0]
    assert np.allclose(arrays["hop_lost"][:, 1], want_dn, rtol=0, atol=1e-21), arrays["hop_lost"][:, 1]
    assert np.allclose(arrays["hop_settle"][0, 0], np.array([46, 42, 40, 44]) * 1e-9, rtol=0, atol=1e-21)


def _hop_printed(hops):
    params = types.SimpleNamespace(**modelbench._hop_arrays(hops), notes={})
    return printed(modelbench._hop_figures, params, hops)


def test_hop_figures_worst_both_orders():
    """The largest |lost| (a negative one), |left|, |kick|, |vcas| and settling first, then last: the largest both times."""
    small = np.full(8, 0.1)
    for first in (True, False):
        lost = [small.copy(), small.copy()]
        left = [np.full(8, 0.001), np.full(8, 0.001)]
        kick = [np.full(8, 3.0), np.full(8, 3.0)]
        vcas = [np.full(8, 2.0), np.full(8, 2.0)]
        settle = [np.full(8, 30.0), np.full(8, 30.0)]
        ti, i = (0, 0) if first else (1, 7)
        lost[ti][i], left[ti][i], kick[ti][i], vcas[ti][i], settle[ti][i] = -0.62, -0.004, -41.0, -7.5, 88.0
        lost[1 - ti][7 - i] = 0.55                     # the second largest, positive
        got = _hop_printed(_hops(lost, left, kick, vcas, settle))
        close(got["hop_lost_max_ns"], 0.62, 1e-4, "hop_lost_max_ns")
        close(got["hop_left_max_pct"], 0.4, 1e-3, "hop_left_max_pct")
        close(got["hop_kick_max_uv"], 41.0, 1e-2, "hop_kick_max_uv")
        close(got["hop_vcas_max_mv"], 7.5, 0.1, "hop_vcas_max_mv")
        close(got["hop_settle_max_ns"], 88.0, 1e-2, "hop_settle_max_ns")
        name = "hop_lost_ns_15_16_m40c" if first else "hop_lost_ns_1_0_85c"
        close(got[name], -0.62, 1e-4, name)


def test_hop_figures_garbled():
    """A NaN lost, a hop left out, a NaN left: each fails."""
    lost = [np.full(8, 0.1), np.full(8, 0.1)]
    left = [np.full(8, 0.001), np.full(8, 0.001)]
    bad = [lost[0].copy(), lost[1]]
    bad[0][3] = np.nan
    must_fail("_hop_arrays with a NaN lost", modelbench._hop_arrays, _hops(bad, left))
    hops = _hops(lost, left)
    hops[85.0][0].pop(2)
    must_fail("_hop_arrays with a hop left out", modelbench._hop_arrays, hops)
    must_fail("_hop_arrays of no hop", modelbench._hop_arrays, {})
    bad_left = [left[0].copy(), left[1]]
    bad_left[0][5] = np.nan
    hops = _hops(lost, bad_left)
    must_fail("_hop_figures with a NaN left", _hop_printed, hops)


# ---------------------------------------------------------------- model/jitter.py

def test_jitter_self_check():
    """model/jitter.py's own known answers: the kick fit, Hajimiri's white and flicker cases, the integration."""
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        jitter._self_check()
    assert "ok" in out.getvalue(), out.getvalue()


def test_jitter_kicks_garbled():
    """The kick fit with no kick, or kicks beyond the edges: each fails."""
    edges = np.arange(120) * 1.29e-9
    must_fail("kick_phase_shifts with no kick", jitter.kick_phase_shifts, edges, np.array([]))
    must_fail("kick_phase_shifts with a kick after the edges", jitter.kick_phase_shifts, edges, np.array([200e-9]))


if __name__ == "__main__":
    cases = [(name, fn) for name, fn in list(globals().items()) if name.startswith("test_") and callable(fn)]
    failed = 0
    for name, fn in cases:
        try:
            fn()
            print(f"case {name[5:]}: pass")
        except AssertionError as error:
            failed += 1
            print(f"case {name[5:]}: FAIL {error}")
        except Exception as error:                     # the case could not run: a failure too
            failed += 1
            print(f"case {name[5:]}: FAIL, could not run: {type(error).__name__}: {error}")
    print(f"failures = {failed}")
    print(f"{len(cases) - failed} passed, {failed} failed")
    # the failures are the figure (row reader_failures); the script fails only when it cannot run
