"""The loop model's own checks, on plan values (model.params.plan_params()): no bench's
result is read. pytest tests/model/test_model.py, or python3 tests/model/test_model.py.
"""

import dataclasses
import math
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy import integrate, linalg, signal

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.filt import Filter, coeffs, state_at                       # noqa: E402
from model.linear import LinearLoop, bands_holding                    # noqa: E402
from model.loop import EdgeLoop, step_response, step_figures          # noqa: E402
from model.osc import Osc, f_of_v, phase_advance                      # noqa: E402
from model.state import H, PHI                                        # noqa: E402
from model.params import BY_TEMP, plan_params, F_REF                  # noqa: E402
from model.pump import Pump                                           # noqa: E402
from model.store import load_params, save_params                      # noqa: E402


def _plan_point(params, n=31):
    band, v = min(bands_holding(params, n), key=lambda bv: abs(bv[1] - params.vm))
    return band, v


def test_filter_state_space():
    """The filter's step against scipy's expm of the augmented system and the charge/difference form."""
    f = Filter(16e3, 45e-12, 3e-12)
    aug = np.zeros((3, 3))
    aug[:2, :2] = f.a
    aug[:2, 2] = f.b
    for x0, i, t in (((0.9, 0.85), 93e-6, 0.6e-9), ((0.5, 0.9), -40e-6, 40e-9), ((1.2, 0.3), 5e-6, 2e-6)):
        ref = (linalg.expm(aug * t) @ np.array([*x0, i]))[:2]
        for got in (f.step(x0, i, t), f.closed_form(x0, i, t),
                    np.array(state_at(*coeffs(f.r, f.c, f.cx, x0[0], x0[1], i), t))):
            assert np.allclose(got, ref, rtol=1e-9, atol=1e-12), (got, ref)


def test_ring_phase_closed_form():
    """The ring's phase in closed form against numerical integration of f(Vctr(t))."""
    v = np.linspace(0, 1.8, 37)
    row = 330e6 + 125e6 * v + 20e6 * np.sin(3 * v)     # a curved row
    a, b, g, ac, gc, tau = coeffs(16e3, 45e-12, 3e-12, 0.9, 0.88, 20e-6)
    t = 3e-9
    vt = lambda s: a + b * s + g * math.exp(-s / tau)
    f0, kv = f_of_v(v, row, 0.9)
    exact = integrate.quad(lambda s: np.interp(vt(s), v, row), 0, t, epsabs=1e-12)[0]
    closed = phase_advance(f0, kv, 0.9, a, b, g, tau, 0.0, 0.0, t)
    # the linearisation's error over a move of vt(t) - 0.9 V is second order
    assert abs(closed - exact) < 1e-4, (closed, exact)


def _linear_step(loop, t):
    """theta after a 2 ns late REF step from the continuous model, Td = 0:
    theta(s) = -D / s / (1 + G(s)), G = K (1 + s R C) / (s^2 (C + Cx) (1 + s tau))."""
    k = loop.icp * loop.kvco / loop.n
    p = loop.p
    num = k * np.array([p.r * p.c, 1.0])
    den = np.polymul([(p.c + p.cx) * loop.filt.tau, p.c + p.cx], [1.0, 0.0, 0.0])
    _, y = signal.step((den, np.polyadd(den, num)), T=t)
    return -2e-9 * y


def test_linear_against_edge_step():
    """The linear loop against the edge model's 2 ns step, plan pump and twice it: model/linear.py's Td = 0."""
    base = plan_params()
    for scale in (1.0, 2.0):
        params = dataclasses.replace(base, i_up=base.i_up * scale, i_dn=base.i_dn * scale)
        band, v = _plan_point(params)
        lin = LinearLoop(params, 31, band, v)
        r = step_response(params, 31, band, v, t_step=4e-6, t_after=6e-6)
        edge = step_figures(r["t_ref"], r["theta"], r["t_step"])
        k = r["k_step"]
        y = _linear_step(lin, r["t_ref"][k:] - r["t_ref"][k])
        theta_lin = np.r_[np.full(k, edge["static"]), y + edge["static"]]
        cont = step_figures(r["t_ref"], theta_lin, r["t_step"])
        print(f"plan x{scale}: fc {lin.fc() / 1e6:.3f} MHz, pm {lin.pm():.1f} deg; overshoot edge "
              f"{edge['overshoot'] * 1e12:.0f} ps, linear {cont['overshoot'] * 1e12:.0f} ps; settling edge "
              f"{edge['settle'] * 1e6:.3f} us, linear {cont['settle'] * 1e6:.3f} us")
        assert abs(edge["overshoot"] - cont["overshoot"]) <= 0.10 * cont["overshoot"]
        assert abs(edge["settle"] - cont["settle"]) <= 0.10 * cont["settle"]


def test_static_phase_with_switching_charge():
    """The edge model's static phase error against the charge balance with a switching charge (review L9)."""
    params = plan_params()
    params.q_lock = np.full(16, -2.38e-15)      # the first cut's switching charge at tt (review L9)
    band, v = _plan_point(params)
    r = step_response(params, 31, band, v, t_step=8e-6, t_after=0.2e-6)
    fig = step_figures(r["t_ref"], r["theta"], r["t_step"])
    expect = Pump(params).static_phase(31, v)
    print(f"static phase: edge model {fig['static'] * 1e12:.2f} ps, charge balance {expect * 1e12:.2f} ps")
    assert abs(fig["static"] - expect) < 1e-12


def test_plan_loop_acquires():
    """A plan loop acquiring from 3 % off in frequency without a slip."""
    params = plan_params()
    band, v = _plan_point(params)
    kvco = LinearLoop(params, 31, band, v).kvco
    v0 = v - 0.03 * F_REF * 31 / kvco            # 3 % slow
    r = step_response(params, 31, band, v0, step_s=0.0, t_step=10e-6, t_after=0.1e-6)
    theta = r["theta"]
    print(f"acquisition from 3 % off: peak |theta| {np.max(np.abs(theta)) * 1e9:.2f} ns, "
          f"last 2 us within {np.max(np.abs(theta[-50:])) * 1e12:.1f} ps")
    assert np.max(np.abs(theta)) < 1 / F_REF
    assert np.max(np.abs(theta[-50:])) < 100e-12


def test_hop_hit():
    """A band hop's own hit (design review, N1): the loss its figures give, tau_h, never backwards."""
    base = plan_params()
    up = np.array([0.2, 0.5, 1.0, 0.6]) * 1e-9         # lost at bands 0, 7, 15, 23, -40 C
    lost = np.stack([np.stack([up, -0.5 * up]), np.stack([2 * up, -up])])     # 85 C twice -40 C's
    settle = np.stack([np.full((2, 4), 60e-9), np.full((2, 4), 120e-9)])
    params = dataclasses.replace(base, i_up=0 * base.i_up, i_dn=0 * base.i_dn, hop_temps=np.array([-40.0, 85.0]),
                                 hop_lost=lost, hop_settle=settle)
    # a hit as large as the first steered ring's (design review, N1): the floor of tau_h binds
    big = dataclasses.replace(params, hop_lost=40 * lost)
    temp, v = 22.5, params.vm                           # half way between the ends
    for p, fr, to, want_lost, want_settle in (
            (params, 11, 12, 1.5 * 0.75e-9, 90e-9), (params, 12, 11, -0.75 * 0.75e-9, 90e-9),
            (params, 29, 30, 1.5 * 0.6e-9, 90e-9), (params, 10, 12, 1.5 * (0.6875 + 0.75) * 1e-9, 90e-9),
            (big, 15, 16, 60e-9, 90e-9)):
        step = EdgeLoop(p, 31, to, v, temp=temp)        # an instant step
        hop = EdgeLoop(p, 31, fr, v, temp=temp)
        hop.band = to
        f = step.osc.f(to, v, temp)
        h0, tau_h = hop.osc.hop_deficit(fr, to, temp, f)[:2]
        phi, h = [0.0], []
        for t in np.arange(1, 301) * 1e-8:              # 10 ns windows to 3 us
            step.run(t)
            hop.run(t)
            phi.append(hop.st[PHI])
            h.append(hop.st[H])
        got = (step.st[PHI] - hop.st[PHI]) / f
        print(f"hop {fr} -> {to} at {temp} C: lost {got * 1e9:.4f} ns (figures {want_lost * 1e9:.4f} ns), "
              f"deficit {h0 / f:+.3f} f, tau_h {tau_h * 1e9:.2f} ns, {h[8] / h0:.4f} of it left at 90 ns")
        assert abs(got - want_lost) < 1e-4 * abs(want_lost) + 1e-15, (got, want_lost)
        assert hop.hops[0][1:3] == (fr, to) and abs(hop.hops[0][3] - want_lost) < 1e-18
        assert abs(hop.hops[0][4] - want_settle) < 1e-18
        assert abs(h0) <= f * (1 + 1e-12) and np.all(np.diff(phi) > 0)      # never backwards
        assert math.isclose(tau_h, max(want_settle / math.log(100), abs(want_lost)), rel_tol=1e-9)
        assert abs(h[8] - h0 * math.exp(-90e-9 / tau_h)) <= 1e-9 * abs(h0)      # at 90 ns


def _by_temp(params, rows):
    """params with the pump's and detector's figures by temperature: rows maps a
    temperature of params.temps to {figure: value}, the corner's own figures elsewhere."""
    out = {}
    for name in BY_TEMP:
        own = np.asarray(getattr(params, name), dtype=float)
        out[f"{name}_t"] = np.array([np.asarray(rows.get(float(t), {}).get(name, own), dtype=float)
                                     for t in params.temps])
    return dataclasses.replace(params, **out)


def test_pump_by_temperature():
    """The pump and detector linear in T between the rows and clamped, as the oscillator's table."""
    base = plan_params()                                 # temps -40, 27, 85; its own 27
    cold = dict(i_up=1.2 * base.i_up, q_lock=np.full(16, -3e-15), t_rst=0.8e-9, skew=-6e-12, tau_late=3.0e-9)
    hot = dict(i_dn=0.9 * base.i_dn, i_leak=2e-12, t_dead=20e-12)
    params = _by_temp(base, {-40.0: cold, 85.0: hot})
    for temp, w_cold, w_hot in ((-60.0, 1, 0), (-40.0, 1, 0), (-6.5, 0.5, 0), (27.0, 0, 0), (56.0, 0, 0.5),
                                (85.0, 0, 1), (120.0, 0, 1)):
        p = Pump(params, temp).p
        assert math.isclose(p.t_rst, base.t_rst + w_cold * (0.8e-9 - base.t_rst), rel_tol=1e-12)
        assert math.isclose(p.skew, w_cold * -6e-12, rel_tol=1e-12, abs_tol=1e-30)
        assert math.isclose(p.i_leak, w_hot * 2e-12, rel_tol=1e-12, abs_tol=1e-30)
        assert math.isclose(p.t_dead, w_hot * 20e-12, rel_tol=1e-12, abs_tol=1e-30)
        assert np.allclose(p.i_up, base.i_up * (1 + 0.2 * w_cold), rtol=1e-12)
        assert np.allclose(p.i_dn, base.i_dn * (1 - 0.1 * w_hot), rtol=1e-12)
        assert np.allclose(p.q_lock, w_cold * -3e-15, rtol=1e-12, atol=1e-30)
        assert p.i_up_t is None
        # the edge model's own path: one N's rows, the same numbers
        pump = Pump(params, temp)
        for n in (16, 23, 31):
            got = Pump(params).edge_figures(n, temp)
            want = (*pump.rows(n), pump.q_switch(n), p.t_rst, p.skew, p.t_dead, p.tau_late, p.i_leak)
            assert all(np.array_equal(a, b) for a, b in zip(got, want)), (temp, n)
    # at its own temperature, and where no row is held, the corner's own figures exactly
    own = Pump(params, 27.0).p
    assert all(np.array_equal(getattr(own, k), getattr(base, k)) for k in BY_TEMP)
    assert Pump(base, -40.0).p is base
    # the edge model at -40 C balances the cold pump's charge
    osc = Osc(params)
    band = 22
    v40 = osc.lock_voltage(band, 31 * F_REF, -40.0)
    r = step_response(params, 31, band, v40, t_step=8e-6, t_after=0.2e-6, temp=-40.0)
    fig = step_figures(r["t_ref"], r["theta"], r["t_step"])
    expect = Pump(params, -40.0).static_phase(31, v40)
    warm = Pump(params).static_phase(31, v40)
    print(f"static phase at -40 C: edge model {fig['static'] * 1e12:.2f} ps, the cold pump's charge balance "
          f"{expect * 1e12:.2f} ps (the corner's own pump: {warm * 1e12:.2f} ps)")
    assert abs(fig["static"] - expect) < 0.1e-12 and abs(expect - warm) > 20e-12
    # a row that does not hold the corner's own figures at its own temperature is refused
    bad = dataclasses.replace(params, t_rst_t=params.t_rst_t + 1e-12)
    try:
        Pump(bad)
    except ValueError:
        pass
    else:
        raise AssertionError("a row by temperature off the corner's own figures was taken")
    with tempfile.TemporaryDirectory() as folder:
        for p in (params, base):
            save_params(Path(folder) / "p.npz", p)
            back = load_params(Path(folder) / "p.npz")
            for k in BY_TEMP:
                a, b = getattr(back, f"{k}_t"), getattr(p, f"{k}_t")
                assert (a is None and b is None) or np.array_equal(a, b), k


def test_equal_rows_change_nothing():
    """Rows by temperature equal to the corner's own figures give the model's figures without them,
    through a step at -40 C and a temperature moving every window."""
    base = plan_params()
    params = _by_temp(base, {})
    band, v = _plan_point(base)
    a = step_response(base, 31, band, v, t_step=2e-6, t_after=2e-6, temp=-40.0)
    b = step_response(params, 31, band, v, t_step=2e-6, t_after=2e-6, temp=-40.0)
    assert np.array_equal(a["theta"], b["theta"]) and np.array_equal(a["vctr"], b["vctr"])
    runs = []
    for p in (base, params):
        loop = EdgeLoop(p, 31, band, v, temp=85.0, t0=-1e-12)
        thetas = []
        for k in range(200):
            loop.temp = 85.0 - 125.0 * k / 200
            events = loop.run(k / F_REF + 0.1e-9, k / F_REF)
            thetas.append(events[:, 1].copy())
        runs.append(np.concatenate(thetas))
    assert np.array_equal(runs[0], runs[1])


if __name__ == "__main__":
    failed = 0
    for name, fn in list(globals().items()):
        if name.startswith("test_") and callable(fn):
            try:
                fn()
                print(f"{name}: pass")
            except AssertionError as error:
                failed += 1
                print(f"{name}: FAIL {error}")
    print(f"failures = {failed}")
    sys.exit(1 if failed else 0)
