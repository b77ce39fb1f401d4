"""Random jitter of ZARIN's output by source (specification, Figures, model: jitter_ps;
architecture, Budgets, Jitter): the arithmetic on bench/jitter.py's vectors. Phase in
rad, charge in C, current densities as amplitudes in A/sqrt(Hz) (as ngspice's .noise
gives each contribution), power densities single-sided.

1. ISF from kicks: one least-squares fit over the kicked ring's edges, leaving out
   `skip` edges after each kick,
       e_k = t0 + T k + c2 k^2 + sum_i a_i exp(-k / tau_i) + sum_j D_j [k >= k_j + skip]
   then h(x_j) = -2 pi D_j / (T q) in rad/C.
2. The ring's phase noise (Hajimiri and Lee, "A general theory of phase noise in
   electrical oscillators"), cyclostationary: a device's channel noise leaves its drain
   and enters its source, so its effective ISF sums the held nodes' with signs (-1 at
   the drain, +1 at the source, +1 for a node reached through a free node), and
       S_phi(f) = sum_j [ mean_x G_w,j(x, f)^2  +  (mean_x G_f,j(x, f))^2 ] / (2 pi f)^2
   (flicker moves the phase only through Gamma_dc); four stages give four times one's.
3. The other sources through their own transfers (model/linear.py); the pump's noise,
   gated by its on-time d = t_on f_ref, folds in as d (white) and d^2 (flicker). Each
   source's rms jitter over 10 kHz to 100 MHz is sqrt(integral S_phi df) / (2 pi f0),
   the total their root sum of squares.
"""

import math

import numpy as np
from scipy.integrate import trapezoid

F_LO, F_HI = 10e3, 100e6         # integration band (specification)
# the settling ring's slow states in the kick fit, cycles (at ss 0.15 % from cycle 60 to 120; failure
# note "jitter: kicks leaked into the bias lines and drifted the phase for many cycles")
DRIFT_TAUS = (15.0, 40.0, 120.0)


# ---------------------------------------------------------------- 1. ISF from kicks

def kick_phase_shifts(edges, kick_times, skip=2):
    """The kicks' phase shifts from the kicked ring's rising edges (s) and the kick times (s):
    (dphi rad, x cycles after the edge before each kick, period s, rms residual s)."""
    edges = np.asarray(edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if len(kick_times) == 0:
        raise ValueError("no kicks")
    k_after = np.searchsorted(edges, kick_times)          # first edge after each kick
    if k_after[0] < 4 or k_after[-1] + skip + 3 > len(edges):
        raise ValueError("the edges do not cover the kicks with 4 clean edges either side")
    if np.any(np.diff(k_after) < skip + 2):
        raise ValueError(f"kicks closer than {skip + 2} edges apart")
    k = np.arange(len(edges), dtype=float)
    use = np.ones(len(edges), bool)
    for ka in k_after:
        use[ka:ka + skip] = False
    cols = [np.ones_like(k), k, (k / len(k)) ** 2] + [np.exp(-k / tau) for tau in DRIFT_TAUS]
    for ka in k_after:
        cols.append((k >= ka).astype(float))
    a = np.stack(cols, axis=1)
    sol, *_ = np.linalg.lstsq(a[use], edges[use], rcond=None)
    period = sol[1]
    resid = edges[use] - a[use] @ sol
    delays = sol[3 + len(DRIFT_TAUS):]
    dphi = -2 * math.pi * delays / period
    x = ((kick_times - edges[k_after - 1]) / period) % 1.0
    return dphi, x, period, float(np.sqrt(np.mean(resid ** 2)))


def periodic_interp(x_samples, y_samples, x):
    """Linear interpolation of a 1-periodic function given at scattered phases."""
    order = np.argsort(x_samples)
    xs, ys = np.asarray(x_samples)[order], np.asarray(y_samples)[order]
    xs = np.concatenate([xs - 1, xs, xs + 1])
    ys = np.concatenate([ys, ys, ys])
    return np.interp(np.asarray(x) % 1.0, xs, ys)


def isf_summary(x, h):
    """rms and dc (mean) of a sampled ISF h(x), from its periodic interpolation."""
    fine = np.linspace(0, 1, 512, endpoint=False)
    hf = periodic_interp(x, h, fine)
    return dict(rms=float(np.sqrt(np.mean(hf ** 2))), dc=float(np.mean(hf)), peak=float(np.max(np.abs(hf))))


# ---------------------------------------------------------------- 2. device noise

def device_contributions(vectors):
    """A .noise plot's vectors (onoise.m.<path>.<part>, onoise_<name>_<part>) as {device: (white,
    flicker)} amplitude densities; a device's total vector (parent of its parts) is skipped."""
    names = [n for n in vectors if n.startswith("onoise") and n != "onoise_spectrum"]
    parts = {}
    for n in names:
        if any(m != n and (m.startswith(n + ".") or m.startswith(n + "_")) for m in names):
            continue                                    # the device's total
        if "." in n and n.startswith("onoise."):
            dev, part = n.rsplit(".", 1)
        else:
            dev, part = n.rsplit("_", 1)
        w, f = parts.get(dev, (0.0, 0.0))
        v = np.asarray(vectors[n], dtype=float)
        if part.endswith("1overf"):
            f = f + v ** 2
        else:
            w = w + v ** 2
        parts[dev] = (w, f)
    return {d: (np.sqrt(w) * np.ones_like(vectors["frequency"]), np.sqrt(f) * np.ones_like(vectors["frequency"]))
            for d, (w, f) in parts.items()}


def ring_phase_noise(freq, h_nodes, contributions, signs, stages=4):
    """The free-running ring's phase noise, rad^2/Hz single-sided, from h_nodes {node: ISF rad/C at
    the M phases}, contributions {node: [M {device: (white, flicker)}]} and signs {(node, device)}."""
    nodes = list(h_nodes)
    m = len(h_nodes[nodes[0]])
    devices = sorted({d for n in nodes for pt in contributions[n] for d in pt})
    nf = len(freq)
    s_w = np.zeros(nf)
    s_f = np.zeros(nf)
    by_device = {}
    for dev in devices:
        gw = np.zeros((m, nf))
        gf = np.zeros((m, nf))
        # white parts at different nodes are the same source (one channel): add
        # them with their signs, as the flicker parts
        for n in nodes:
            s = signs.get((n, dev), 1.0)
            for x in range(m):
                pt = contributions[n][x].get(dev)
                if pt is None:
                    continue
                gw[x] += s * h_nodes[n][x] * pt[0]
                gf[x] += s * h_nodes[n][x] * pt[1]
        white = np.mean(gw ** 2, axis=0)                # Gamma_rms^2 i_n^2 / q_max^2
        flick = np.mean(gf, axis=0) ** 2                # Gamma_dc^2 i_n^2 / q_max^2
        by_device[dev] = stages * (white + flick) / (2 * math.pi * freq) ** 2
        s_w += stages * white
        s_f += stages * flick
    w2 = (2 * math.pi * np.asarray(freq)) ** 2
    return dict(s_phi=(s_w + s_f) / w2, s_white=s_w / w2, s_flicker=s_f / w2, by_device=by_device)


def corner_1f3(freq, s_white, s_flicker):
    """The 1/f^3 corner: the offset where the flicker part falls to the white part
    (None if flicker stays below or above across the grid)."""
    d = np.log(s_flicker) - np.log(s_white)
    k = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    if len(k) == 0:
        return None
    k = k[0]
    lf = np.log(freq)
    return float(np.exp(lf[k] + (lf[k + 1] - lf[k]) * d[k] / (d[k] - d[k + 1])))


# ---------------------------------------------------------------- 3. through the loop

def loglog(f_src, y_src, f):
    """Interpolate a positive density log-log (clamped at the ends)."""
    y = np.maximum(np.asarray(y_src, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(f), np.log(f_src), np.log(y)))


def integrate_jitter(f, s_phi, f0):
    """rms jitter in s of a single-sided phase density s_phi over f (the band
    F_LO..F_HI): sqrt(2 * integral L df) / (2 pi f0), L = s_phi / 2."""
    sel = (f >= F_LO * (1 - 1e-9)) & (f <= F_HI * (1 + 1e-9))
    var = trapezoid(s_phi[sel], f[sel])
    return math.sqrt(var) / (2 * math.pi * f0)


def shape_sources(loop, f, ring, tail, pump, r_noise, f0):
    """Each source's output phase density through its own transfer: ring s_phi, tail {name: (S_I A^2/Hz,
    df/dI Hz/A)}, pump (S_w, S_f, duty), r_noise S_V V^2/Hz open circuit at Vctr."""
    one_minus_h = np.abs(loop.vco_to_out(f)) ** 2
    out = {"ring": ring * one_minus_h}
    t2o = np.abs(loop.tail_to_out(f)) ** 2
    for name, (s_i, dfdi) in tail.items():
        out[name] = dfdi ** 2 * s_i * t2o
    s_w, s_f, duty = pump
    out["pump"] = (duty * s_w + duty ** 2 * s_f) * np.abs(loop.current_to_out(f)) ** 2
    out["R"] = r_noise * np.abs(loop.vctr_to_out(f) * loop.vco_to_out(f)) ** 2
    return out


def jitter_by_source(f, shaped, f0):
    """{source: ps} and the total in ps (root sum of squares)."""
    shares = {k: integrate_jitter(f, v, f0) * 1e12 for k, v in shaped.items()}
    total = math.sqrt(sum(v ** 2 for v in shares.values()))
    return total, shares


def l_dbc(s_phi):
    """L(f) in dBc/Hz of a single-sided phase density."""
    return 10 * np.log10(np.asarray(s_phi) / 2)


# ---------------------------------------------------------------- self-check

def _self_check():
    """Synthetic cases with known answers: python3 -m model.jitter"""
    rng = np.random.default_rng(1)
    # kick fit: a ring of period 1.29 ns with a slow drift, three known delays
    period, k = 1.29e-9, np.arange(120)
    kicks = np.array([30.4, 60.7, 90.2]) * period
    delays = np.array([1.5e-12, -0.8e-12, 0.3e-12])
    e = k * period + 2e-12 * (k / 120) ** 2
    for tk, dk in zip(kicks, delays):
        e = e + dk * (e > tk)
    e = e + rng.normal(0, 20e-15, len(e))
    dphi, x, p, _ = kick_phase_shifts(e, kicks)
    assert np.allclose(dphi, -2 * math.pi * delays / period, atol=2 * math.pi * 30e-15 / period), dphi
    assert np.allclose(x, [0.4, 0.7, 0.2], atol=0.01), x
    # Hajimiri: constant h, white S -> h^2 S / w^2; sinusoidal h, flicker only -> 0
    f = np.array([1e5, 1e6])
    m = 16
    ph = np.arange(m) / m
    h = {"a": np.full(m, 3e12)}
    c = {"a": [{"d": (np.full(2, 1e-11), np.zeros(2))} for _ in range(m)]}
    r = ring_phase_noise(f, h, c, {}, stages=1)
    assert np.allclose(r["s_phi"], (3e12 * 1e-11) ** 2 / (2 * math.pi * f) ** 2)
    h = {"a": 3e12 * np.sin(2 * math.pi * ph)}
    c = {"a": [{"d": (np.zeros(2), np.full(2, 1e-11))} for _ in range(m)]}
    r = ring_phase_noise(f, h, c, {}, stages=1)
    assert np.all(r["s_flicker"] < 1e-20 * (3e12 * 1e-11) ** 2)
    # integration: S = A / f^2 gives A (1/F_LO - 1/F_HI)
    ff = np.logspace(math.log10(F_LO), math.log10(F_HI), 4001)
    sig = integrate_jitter(ff, 1e-2 / ff ** 2, 775e6)
    ref = math.sqrt(1e-2 * (1 / F_LO - 1 / F_HI)) / (2 * math.pi * 775e6)
    assert abs(sig / ref - 1) < 1e-3, (sig, ref)
    print("model.jitter self-check: kick fit, Hajimiri white and flicker, integration: ok")


if __name__ == "__main__":
    _self_check()
