"""Mode model: the blocks measured at this corner (the oscillator, the pump and the
detector at both temperature ends too), then the loop model with the RTL in it
(specification, Figures, model), nothing read from another run.

`--plan` runs the model alone on the architecture's plan values: a design run, with no
transistor figure, table check or jitter, the hop's hit at the ring's budget.
"""

import copy
import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from deck import BenchError, ROOT, VL, VM, VH

sys.path.insert(0, str(ROOT))

from model import linear                                  # noqa: E402
from model.loop import step_response, step_figures       # noqa: E402
from model.osc import Osc                                 # noqa: E402
from model.params import BY_TEMP, LoopParams, plan_params, F_REF, N_MIN, N_MAX   # noqa: E402
from model.pump import Pump                               # noqa: E402
from model.store import save_params                       # noqa: E402

T_ENDS = (-40.0, 85.0)
COLD_LIMIT_US = 60.0          # the cocotb cold start's run (tests/model/cocotb_modelbench.py)
NOBAND_N = (16, 31)           # the no-band cases' N, each with every frequency halved and doubled (review M13)
BLOCK_FIELDS = ["cp_v", "i_up", "i_dn", "q_lock", "i_leak", "t_rst", "skew", "t_dead", "tau_late", "t_div",
                "r", "c", "cx", "vm", "t_park", "t_bias"]


def add_arguments(parser):
    parser.add_argument("--plan", action="store_true",
                        help="the architecture's plan values instead of this corner's measured figures (design run)")
    parser.add_argument("--cold", default=" ".join(str(n) for n in range(N_MIN, N_MAX + 1)),
                        help="divide ratios of the cold starts (default 16..31)")
    parser.add_argument("--ramp", default="16 24 31", help="divide ratios of the temperature ramps (default 16 24 31)")
    parser.add_argument("--jobs", type=int, default=5,
                        help="ngspice runs at once (the oscillator table's temperatures, the blocks, the hops, jitter); default 5")


def check_arguments(parser, args):
    if args.jobs < 1:
        parser.error("--jobs takes a count of 1 or more")
    for key in ("cold", "ramp"):
        try:
            values = [int(x) for x in getattr(args, key).split()]
        except ValueError:
            parser.error(f"--{key} takes divide ratios such as '16 24 31'")
        if any(not N_MIN <= n <= N_MAX for n in values):
            parser.error(f"--{key}: every N must lie in {N_MIN}..{N_MAX}")


def _say(name, value, fmt="{:.4g}"):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        raise BenchError(f"{name} has no value in this run")
    print(f"{name} = {fmt.format(value)}", flush=True)


def _measured_params(corner, pool):
    """This run's LoopParams from bench/osc.py and bench/blocks.py: the trip points first
    (the table's grid follows them), then the rest side by side."""
    try:
        import osc
        import blocks
    except ModuleNotFoundError as error:
        raise BenchError(f"the model bench needs {error.name}.py beside it (bench/), which is not there yet")
    for module, names in ((osc, ("osc_table", "trip_points", "direct_f", "hop_run")),
                          (blocks, ("measure", "pump_at", "v2i_gm"))):
        for name in names:
            if not hasattr(module, name):
                raise BenchError(f"bench/{module.__name__}.py has no {name}()")
    t0 = time.time()
    trips = osc.trip_points(corner, corner.temp)
    missing = [k for k in ("vl_fall", "vl_rise", "vh_rise", "vh_fall", "t_cmp", "vm_tap") if k not in trips]
    if missing:
        raise BenchError(f"osc.trip_points gave no {', '.join(missing)}")
    print(f"# trip points in {time.time() - t0:.0f} s: VL {trips['vl_fall']:.4f} V, VH {trips['vh_rise']:.4f} V", flush=True)
    temps = sorted({float(corner.temp), *T_ENDS})
    v_list = table_grid(corner.vdd, trips["vl_fall"], trips["vh_rise"])
    t0 = time.time()
    # 8 periods a window, not 16: a third cheaper; the table check judges the cost
    tables = {temp: pool.submit(osc.osc_table, corner, [temp], v_list, 1, TABLE_CYCLES) for temp in temps}
    meas_job = pool.submit(blocks.measure, corner)
    # the pump and detector at each end that is not the corner's own, a folder a temperature
    pump_jobs = {temp: pool.submit(_pump_at, blocks, corner, temp) for temp in temps if temp != corner.temp}
    hop_jobs = {temp: pool.submit(_hop_run, osc, corner, temp, trips["vm_tap"]) for temp in T_ENDS}
    gm_jobs = {temp: pool.submit(blocks.v2i_gm, corner, temp) for temp in temps}
    table = np.concatenate([np.asarray(tables[temp].result(), dtype=float) for temp in temps])
    meas = meas_job.result()
    pumps = {temp: job.result() for temp, job in pump_jobs.items()}
    hops = {temp: job.result() for temp, job in hop_jobs.items()}
    gm = {temp: job.result() for temp, job in gm_jobs.items()}
    print(f"# oscillator table ({len(temps)} temperatures x 32 bands x {len(v_list)} Vctr points), block figures, "
          f"the pump and detector at {', '.join(f'{t:g}' for t in pumps) or 'no other'} C, "
          f"hops and V-to-I Gm in {time.time() - t0:.0f} s wall", flush=True)
    for temp, pd in sorted(pumps.items()):
        print(f"# pump and detector at {temp:g} C (blocks.pump_at): {pd['notes']['time']}", flush=True)
    if table.shape != (len(temps), 32, len(v_list)) or not np.all(np.isfinite(table)):
        raise BenchError(f"osc_table returned shape {table.shape} or a non-finite value")
    missing = [k for k in BLOCK_FIELDS if k not in meas]
    if missing:
        raise BenchError(f"blocks.measure gave no {', '.join(missing)}")
    notes = dict(meas.get("notes", {}))
    notes["f_table"] = f"osc.osc_table at {temps} C, Vctr at {', '.join(f'{v:.3f}' for v in v_list)} V"
    notes["trips"] = f"osc.trip_points at {corner.temp} C"
    notes["hop"] = f"osc.hop_run at {', '.join(f'{t:g}' for t in T_ENDS)} C, Vctr {trips['vm_tap']:.4f} V (VM tap)"
    notes["by_temp"] = (f"the pump and detector at {temps} C: blocks.measure at the corner's own "
                        f"{float(corner.temp):g} C, blocks.pump_at at {', '.join(f'{t:g}' for t in pumps)} C")
    for temp, pd in pumps.items():
        for key, text in pd["notes"].items():
            notes[f"{key}_{_tag(temp)}"] = text
    params = LoopParams(
        source=f"measured: corner {corner.name}, run {corner.dir}", vdd=corner.vdd,
        temps=np.array(temps), v_grid=v_list, f_table=table, temp_nominal=float(corner.temp),
        **{k: (np.asarray(meas[k], dtype=float) if k in ("cp_v", "i_up", "i_dn", "q_lock") else float(meas[k]))
           for k in BLOCK_FIELDS},
        **{k: float(trips[k]) for k in ("vl_fall", "vl_rise", "vh_rise", "vh_fall", "t_cmp")},
        **_hop_arrays(hops), **_by_temp(temps, corner.temp, meas, pumps), notes=notes)
    return params, osc, gm, hops


def _tag(temp):
    """A temperature in figure names: m40c, 85c."""
    return f"{'m' if temp < 0 else ''}{abs(int(temp))}c"


def _pump_at(blocks, corner, temp):
    """blocks.pump_at in a folder of its own a temperature (its decks' names do not change)."""
    return blocks.pump_at(_subfolder(corner, f"pump_{temp:g}".replace("-", "m")), temp)


def _subfolder(corner, name):
    sub = copy.copy(corner)
    sub.dir = corner.dir / name
    sub.dir.mkdir(exist_ok=True)
    if (corner.dir / ".spiceinit").exists():          # --standalone's start-up file
        shutil.copy(corner.dir / ".spiceinit", sub.dir / ".spiceinit")
    return sub


def _by_temp(temps, own, meas, pumps):
    """LoopParams' NAME_t rows on the table's temperatures: the corner's own from
    blocks.measure, each other from blocks.pump_at on the same Vctr grid."""
    rows = {}
    for temp in temps:
        src = meas if temp == own else pumps.get(temp)
        if src is None:
            raise BenchError(f"no pump and detector figures at {temp:g} C")
        if not np.array_equal(np.asarray(src["cp_v"], dtype=float), np.asarray(meas["cp_v"], dtype=float)):
            raise BenchError(f"the pump's Vctr grid at {temp:g} C is not the corner's own")
        for k in BY_TEMP:
            rows.setdefault(f"{k}_t", []).append(np.asarray(src[k], dtype=float))
    return {k: np.array(v) for k, v in rows.items()}


def _hop_run(osc, corner, temp, vctr):
    """osc.hop_run in a folder of its own a temperature: (hops, s of wall)."""
    # its rawfiles are hop_N.raw whatever the tag: two runs in one folder would share them
    sub = _subfolder(corner, f"hop_{temp:g}".replace("-", "m"))
    t0 = time.time()
    hops = osc.hop_run(sub, temp, vctr)
    return hops, time.time() - t0


def _hop_arrays(hops):
    """LoopParams' hop fields from hop_run's dicts at each end: every carry both ways."""
    temps = sorted(hops)
    carries = sorted({(min(h["fr"], h["to"]), max(h["fr"], h["to"])) for temp in temps for h in hops[temp][0]})
    if not carries or any(b != a + 1 for a, b in carries):
        raise BenchError(f"hop_run's carries are not single steps: {carries}")
    lost = np.full((len(temps), 2, len(carries)), np.nan)
    settle = np.full_like(lost, np.nan)
    for i, temp in enumerate(temps):
        for h in hops[temp][0]:
            k = carries.index((min(h["fr"], h["to"]), max(h["fr"], h["to"])))
            way = 0 if h["to"] > h["fr"] else 1
            lost[i, way, k], settle[i, way, k] = h["lost"], h["settle"]
    if not np.all(np.isfinite(lost)) or not np.all(np.isfinite(settle)):
        raise BenchError("hop_run gave no figure for some carry, way or temperature")
    return dict(hop_temps=np.array(temps, dtype=float), hop_bands=np.array([a for a, _ in carries], dtype=float),
                hop_lost=lost, hop_settle=settle)


def _search_settle():
    """The search's SETTLE (REF cycles a trial band): zarin_seq's default, which
    zarin_logic must not override."""
    seq = (ROOT / "rtl" / "zarin_seq.sv").read_text()
    found = re.search(r"parameter\s+int\s+SETTLE\s*=\s*(\d+)", seq)
    if not found:
        raise BenchError("rtl/zarin_seq.sv has no parameter SETTLE")
    if re.search(r"\.SETTLE\s*\(", (ROOT / "rtl" / "zarin_logic.sv").read_text()):
        raise BenchError("rtl/zarin_logic.sv sets zarin_seq's SETTLE: read it there")
    return int(found.group(1))


def _hop_figures(params, hops):
    """The hop figures, each hop at each end (measured runs), and the search's SETTLE
    against the slowest settling (architecture, Budgets, Band hop)."""
    for temp, (runs, wall) in sorted(hops.items()):
        tag = f"{'m' if temp < 0 else ''}{abs(int(temp))}c"
        print(f"# hops at {temp:g} C (osc.hop_run, {wall:.0f} s of wall):", flush=True)
        for h in runs:
            name = f"{h['fr']}_{h['to']}_{tag}"
            print(f"# hop {h['fr']} -> {h['to']} at {temp:g} C: {h['fa'] / 1e6:.2f} -> {h['fb'] / 1e6:.2f} MHz, "
                  f"lost {h['lost'] * 1e9:+.3f} ns, settled to 1 % in {h['settle'] * 1e9:.1f} ns, "
                  f"{100 * h['left']:.2f} % of the step left at 100 ns, iDAC line kick {h['kick'] * 1e3:+.2f} mV, "
                  f"vcas peak {h['vcas'] * 1e3:+.1f} mV", flush=True)
            _say(f"hop_lost_ns_{name}", h["lost"] * 1e9, "{:.4f}")
            _say(f"hop_settle_ns_{name}", h["settle"] * 1e9, "{:.2f}")
            _say(f"hop_left_pct_{name}", 100 * h["left"], "{:.3f}")
            _say(f"hop_kick_uv_{name}", h["kick"] * 1e6, "{:.2f}")
            _say(f"hop_vcas_mv_{name}", h["vcas"] * 1e3, "{:.1f}")
    lost, settle = np.asarray(params.hop_lost), np.asarray(params.hop_settle)
    _say("hop_lost_max_ns", float(np.max(np.abs(lost))) * 1e9, "{:.4f}")
    _say("hop_settle_max_ns", float(np.max(settle)) * 1e9, "{:.2f}")
    if hops:
        # the ring's hop rows (hop_phase, hop_settling) and the iDAC line's budget
        every = [h for runs, _ in hops.values() for h in runs]
        _say("hop_left_max_pct", max(abs(h["left"]) for h in every) * 100, "{:.3f}")
        _say("hop_kick_max_uv", max(abs(h["kick"]) for h in every) * 1e6, "{:.2f}")
        _say("hop_vcas_max_mv", max(abs(h["vcas"]) for h in every) * 1e3, "{:.1f}")
    cycles = _search_settle()
    _say("search_settle_ns", cycles / F_REF * 1e9, "{:.0f}")
    covered = float(np.max(settle)) <= cycles / F_REF
    print(f"# the search's SETTLE, {cycles} REF cycles, {'covers' if covered else 'does NOT cover'} the slowest "
          f"hop's settling {float(np.max(settle)) * 1e9:.1f} ns ({params.notes.get('hop', 'plan')})", flush=True)
    print(f"hop_settle_covered = {1 if covered else 0}", flush=True)


def _pump_figures(params):
    """The pump and detector at each of the table's temperatures: the blocks' names for the
    corner's own, with _m40c or _85c for an end that is not it."""
    vdd = params.vdd
    v = np.asarray(params.cp_v)
    win = (v >= VL * vdd - 0.1 - 1e-9) & (v <= VH * vdd + 0.1 + 1e-9)
    for temp in params.temps:
        pump = Pump(params, temp)
        p = pump.p
        tag = "" if temp == params.temp_nominal else f"_{_tag(temp)}"
        up, dn = p.i_up[:, win], p.i_dn[:, win]
        _say(f"cp_mismatch_max_pct{tag}", float((200 * np.abs(up - dn) / (up + dn)).max()), "{:.3f}")
        _say(f"i_up_n31_vm_ua{tag}", pump.i_up(N_MAX, VM * vdd) * 1e6, "{:.3f}")
        _say(f"i_dn_n31_vm_ua{tag}", pump.i_dn(N_MAX, VM * vdd) * 1e6, "{:.3f}")
        for n in (N_MIN, N_MAX):
            _say(f"q_lock_n{n}_fc{tag}", float(p.q_lock[params.n_index(n)]) * 1e15, "{:.4f}")
        _say(f"i_leak_pa{tag}", p.i_leak * 1e12, "{:.3f}")
        _say(f"t_rst_ps{tag}", p.t_rst * 1e12, "{:.1f}")
        _say(f"skew_ps{tag}", p.skew * 1e12, "{:.2f}")
        _say(f"t_dead_ps{tag}", p.t_dead * 1e12, "{:.1f}")
        _say(f"tau_late_ns{tag}", p.tau_late * 1e9, "{:.4f}")
        # the charge balance at N = 31, Vctr = VM (model/pump.py)
        _say(f"pump_static_phase_ps{tag}", pump.static_phase(N_MAX, VM * vdd) * 1e12, "{:.2f}")


TABLE_CYCLES = 8


def table_grid(vdd, vl, vh):
    """The table's Vctr points: the rails, the window's ends and middle, and 0.2 V outside
    either end (closure and hops take Vctr past the window)."""
    # seven: about 5 s a point on a loaded machine (-40 C, tt), 19 minutes a temperature;
    # the table check (review L10) judges the linear interpolation between them
    points = [0.0, vl - 0.2, vl, 0.5 * (vl + vh), vh, vh + 0.2, vdd]
    return np.array(sorted({round(min(max(v, 0.0), vdd), 5) for v in points}))


def _table_check(corner, params, osc):
    """Review L10: the table against direct oscillator runs at the bands that hold
    400 and 775 MHz nearest VM, 50 mV either side of the lock voltage."""
    model_osc = Osc(params)
    points, pairs = [], []
    for n in (N_MIN, N_MAX):
        held = linear.bands_holding(params, n)
        if not held:
            raise BenchError(f"no band's window holds {25 * n} MHz: the table check has no point")
        band, v = min(held, key=lambda bv: abs(bv[1] - params.vm))
        pairs.append((band, v - 0.05, v + 0.05))
        points += [(band, v - 0.05), (band, v + 0.05)]
    # a run a point, side by side
    tag = f"direct_{float(corner.temp):g}".replace("-", "m")
    with ThreadPoolExecutor(len(points)) as pool:
        direct = [float(x) for job in [pool.submit(osc.direct_f, corner, corner.temp, [p], tag=f"{tag}_{k}")
                                       for k, p in enumerate(points)] for x in job.result()]
    if len(direct) != len(points) or not all(math.isfinite(x) and x > 0 for x in direct):
        raise BenchError(f"osc.direct_f returned {direct} for {points}")
    err_lsb, gain_err = 0.0, 0.0
    for k, (band, va, vb) in enumerate(pairs):
        fa, fb = direct[2 * k], direct[2 * k + 1]
        for v, fd in ((va, fa), (vb, fb)):
            ft = model_osc.f(band, v, corner.temp)
            other = band + 1 if band < 31 else band - 1
            lsb = abs(model_osc.f(other, v, corner.temp) - ft)
            err_lsb = max(err_lsb, abs(ft - fd) / lsb)
            print(f"# table check: band {band} at {v:.3f} V: table {ft / 1e6:.2f} MHz, direct {fd / 1e6:.2f} MHz, "
                  f"{(ft - fd) / lsb:+.3f} LSB", flush=True)
        g_tab = (model_osc.f(band, vb, corner.temp) - model_osc.f(band, va, corner.temp)) / (vb - va)
        g_dir = (fb - fa) / (vb - va)
        gain_err = max(gain_err, 100 * abs(g_tab - g_dir) / abs(g_dir))
    return err_lsb, gain_err


def _cocotb(corner, params, cold, ramp, skip_band=None):
    """The RTL against the model: tests/model/cocotb_modelbench.py under Icarus."""
    from cocotb_tools.runner import get_runner
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(p.name == "zarin_logic.sv" for p in sources):
        raise BenchError("rtl/zarin_logic.sv is not there: the model bench runs the RTL")
    run_dir = corner.dir / "model_cocotb"
    run_dir.mkdir(parents=True, exist_ok=True)
    params_file = run_dir / "params.npz"
    out_file = run_dir / "results.json"
    for stale in (params_file, out_file):
        if stale.exists():
            stale.unlink()
    save_params(params_file, params)
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="zarin_logic", build_dir=run_dir / "build",
                 timescale=("1ns", "1ps"), always=True, log_file=run_dir / "build.log")
    env = {"PYTHONPATH": os.pathsep.join([str(ROOT), str(ROOT / "tests" / "model")]),
           "ZARIN_MODEL_PARAMS": str(params_file), "ZARIN_MODEL_OUT": str(out_file),
           "ZARIN_MODEL_COLD": " ".join(map(str, cold)), "ZARIN_MODEL_RAMP": " ".join(map(str, ramp)),
           "ZARIN_MODEL_NOBAND": " ".join(map(str, NOBAND_N)),
           "ZARIN_MODEL_SKIP_BAND": "" if skip_band is None else str(skip_band)}
    t0 = time.time()
    xml = runner.test(hdl_toplevel="zarin_logic", test_module="cocotb_modelbench", build_dir=run_dir / "build",
                      test_dir=ROOT / "tests" / "model", extra_env=env, log_file=run_dir / "cocotb.log",
                      results_xml=str(run_dir / "results.xml"))
    text = Path(xml).read_text() if xml and Path(xml).exists() else ""
    if not text or "<failure" in text or "<error" in text or not out_file.exists():
        raise BenchError(f"the cocotb run failed or wrote no results: see {run_dir / 'cocotb.log'}")
    print(f"# cocotb run (cold starts at N = {cold}, ramps at N = {ramp}): {time.time() - t0:.0f} s", flush=True)
    return json.loads(out_file.read_text())


def run(corner, args):
    t_start = time.time()
    cold = [int(x) for x in args.cold.split()]
    ramp = [int(x) for x in args.ramp.split()]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        if args.plan:
            params, osc, gm, hops = plan_params(corner.vdd), None, {}, {}
            print("# plan values of the architecture (section Loop plan): a design run, no transistor figure", flush=True)
        else:
            params, osc, gm, hops = _measured_params(corner, pool)
            # beside the cocotb run: in turn they were the critical path (`sim model
            # --corner tt` on d9ca0bf: jitter 281 s, the check most of 400 s more)
            check_job = pool.submit(_table_check, corner, params, osc)
            jitter_job = pool.submit(_jitter, corner, params)
        _hop_figures(params, hops)
        if not args.plan:
            _pump_figures(params)
        _model_checks()
        _linear_figures(params)
        band31 = _step_figures(params)
        res = _cocotb(corner, params, cold, ramp, band31)
        _print_cocotb(res, cold, ramp)
        if not args.plan:
            err_lsb, gain_err = check_job.result()
            _say("table_err_lsb", err_lsb, "{:.3f}")
            _say("table_gain_err_pct", gain_err, "{:.2f}")
            print(f"table_ok = {1 if err_lsb <= 0.25 and gain_err <= 5.0 else 0}", flush=True)
            for temp, g in gm.items():
                tag = "" if temp == corner.temp else f"_{'m' if temp < 0 else ''}{abs(int(temp))}c"
                for key in ("gm_min_us", "gm_max_us", "gm_dev_pct"):
                    _say(f"v2i_{key}{tag}", float(g[key]))
            jit = jitter_job.result()
            _say("jitter_ps", float(jit["total_ps"]), "{:.3f}")
            for source, ps in sorted(jit.get("shares", {}).items()):
                _say(f"jitter_{re.sub(r'[^a-z0-9]+', '_', source.lower())}_ps", float(ps), "{:.3f}")
            for key, value in jit.items():
                if key not in ("total_ps", "shares") and isinstance(value, (int, float)) and not isinstance(value, bool):
                    _say(f"jitter_{key}", float(value))
    print(f"# model bench: {time.time() - t_start:.0f} s wall, up to {args.jobs} ngspice runs at once beside the cocotb run", flush=True)


def _model_checks():
    """tests/model/test_model.py: the model against its equations (plan values)."""
    import subprocess
    t0 = time.time()
    proc = subprocess.run([sys.executable, str(ROOT / "tests" / "model" / "test_model.py")],
                          capture_output=True, text=True)
    for line in proc.stdout.splitlines():
        print(f"# check: {line}", flush=True)
    found = re.search(r"^failures = (\d+)$", proc.stdout, re.M)
    if not found:
        raise BenchError(f"tests/model/test_model.py did not finish (exit {proc.returncode}): {proc.stderr.strip()[-300:]}")
    print(f"model_check_failures = {found.group(1)}", flush=True)
    print(f"# model checks in {time.time() - t0:.0f} s", flush=True)


def _jitter(corner, params):
    try:
        import jitter as jitter_bench
    except ModuleNotFoundError as error:
        if error.name != "jitter":
            raise
        raise BenchError("bench/jitter.py is not there yet: no jitter figure")
    t0 = time.time()
    jit = jitter_bench.jitter(corner, params, n=N_MAX)
    print(f"# jitter (bench/jitter.py) in {time.time() - t0:.0f} s", flush=True)
    return jit


def _linear_figures(params):
    """The linear loop: every N, every band whose window holds 25N MHz."""
    sw = linear.sweep(params)
    for n in sw["uncovered"]:
        print(f"# no band's window holds {25 * n} MHz at {params.temp_nominal} C", flush=True)
    for pt in sw["below"]:
        print(f"# N = {pt['n']}, band {pt['band']}, Vctr {pt['vctr']:.3f} V: {pt['why']}; its bandwidth counts as "
              f"{linear.F_LOW:g} Hz, an upper bound", flush=True)
    if sw["pm_min"] is None:
        raise BenchError("no (N, band) point of the linear loop has a crossover: no phase margin")
    sw_td = linear.sweep(params, sample_delay=True)
    print(f"# linear loop: {len(sw['points'])} (N, band) points, no sampling delay (model/linear.py: the edge model's "
          f"step agrees with it); with a delay of T_ref / 2 the least phase margin would be {sw_td['pm_min']['pm']:.1f} deg", flush=True)
    for key in ("fc_min", "fc_max", "f3db_min", "f3db_max", "pm_min"):
        pt = sw[key]
        print(f"# {key}: N = {pt['n']}, band {pt['band']}, Vctr {pt['vctr']:.3f} V, Kvco {pt['kvco'] / 1e6:.0f} MHz/V, "
              f"Icp {pt['icp'] * 1e6:.1f} uA: fc {pt['fc'] / 1e6:.3f} MHz, pm {pt['pm']:.1f} deg, f3db {pt['f3db'] / 1e6:.3f} MHz", flush=True)
    _say("bw_min_mhz", sw["fc_min"]["fc"] / 1e6, "{:.4f}")
    _say("bw_max_mhz", sw["fc_max"]["fc"] / 1e6, "{:.4f}")
    _say("bw3db_min_mhz", sw["f3db_min"]["f3db"] / 1e6, "{:.4f}")
    _say("bw3db_max_mhz", sw["f3db_max"]["f3db"] / 1e6, "{:.4f}")
    _say("pm_min_deg", sw["pm_min"]["pm"], "{:.2f}")
    print(f"uncovered_n = {len(sw['uncovered'])}", flush=True)


def _step_figures(params):
    """The model's static phase error and 2 ns step response at N = 31 (review L9)."""
    held = linear.bands_holding(params, N_MAX)
    if not held:
        raise BenchError(f"no band's window holds {25 * N_MAX} MHz: no step response")
    band, v = min(held, key=lambda bv: abs(bv[1] - params.vm))
    static_formula = Pump(params).static_phase(N_MAX, v)
    t0 = time.time()
    resp = step_response(params, N_MAX, band, v, step_s=2e-9, t_step=6e-6, t_after=8e-6)
    fig = step_figures(resp["t_ref"], resp["theta"], resp["t_step"])
    settle_text = "unsettled" if fig["settle"] is None else f"{fig['settle'] * 1e6:.3f} us"
    print(f"# step response at N = 31, band {band}, Vctr {v:.3f} V (edge model, {time.time() - t0:.1f} s): "
          f"static {fig['static'] * 1e12:.1f} ps (charge balance: {static_formula * 1e12:.1f} ps), peak "
          f"{fig['peak'] * 1e9:.3f} ns, overshoot {fig['overshoot'] * 1e9:.3f} ns, settle {settle_text}", flush=True)
    _say("model_static_phase_ps", abs(fig["static"]) * 1e12, "{:.2f}")
    _say("model_step_overshoot_ns", fig["overshoot"] * 1e9, "{:.4f}")
    if fig["settle"] is None:
        raise BenchError("the model's step response did not settle within 8 us")
    _say("model_step_settle_us", fig["settle"] * 1e6, "{:.4f}")
    return band


def _print_cocotb(res, cold, ramp):
    worst, fails = 0.0, 0
    for entry in res["cold"]:
        ok = entry["lock_s"] is not None and entry["slips_after_lock"] == 0
        lock_us = entry["lock_s"] * 1e6 if ok else COLD_LIMIT_US
        fails += 0 if ok else 1
        worst = max(worst, lock_us)
        print(f"# cold start N = {entry['n']}: " + (f"LOCK at {lock_us:.2f} us, band {entry['band']}" if ok else
              f"not locked (LOCK {'never rose' if entry['lock_s'] is None else 'rose, then a slip'}): counts as {COLD_LIMIT_US} us")
              + f", bands while closed {entry['bands_seen_after_close']}, {entry['triggers_per_cycle']:.2f} triggers a REF cycle", flush=True)
    if cold:
        _say("lock_us", worst, "{:.3f}")
        print(f"lock_fails = {fails}", flush=True)
    if ramp:
        errs, slips, drops = [], 0, 0
        for entry in res["ramp"]:
            if not entry["locked_at_start"]:
                # LOCK low through the ramp: counted as one fall, and no phase error to read
                print(f"# ramp N = {entry['n']}: LOCK never rose within {COLD_LIMIT_US:g} us at 85 C, so no ramp ran; "
                      f"counts as one LOCK fall", flush=True)
                drops += 1
                continue
            print(f"# ramp N = {entry['n']}: peak |theta| {entry['err_s'] * 1e9:.3f} ns, slips {entry['slips']}, "
                  f"LOCK falls {entry['lock_drops']}, band {entry['band_start']} within {entry['band_min']}..{entry['band_max']}, "
                  f"{entry['hops']} hops, {entry['hop_hits']} hits applied (largest {entry['hop_lost_max_s'] * 1e9:.3f} ns), "
                  f"{entry['open_edges']} edges with the loop open, "
                  f"{entry['triggers_per_cycle']:.2f} triggers a REF cycle", flush=True)
            errs.append(entry["err_s"] * 1e9)
            slips += entry["slips"]
            drops += entry["lock_drops"]
        if errs:
            _say("ramp_err_ns", max(errs), "{:.3f}")
        else:
            print("# no ramp locked: no ramp_err_ns, so its row has no figure", flush=True)
        print(f"ramp_slips = {slips}", flush=True)
        print(f"ramp_lock_drops = {drops}", flush=True)
    # the no-band cases (review M13), judged by the pins (review Q2)
    got = {(e["n"], e["f_scale"]): e for e in res.get("noband", [])}
    wrong = 0
    for n in NOBAND_N:
        for scale, word in ((0.5, "half"), (2.0, "double")):
            e = got.get((n, scale))
            if e is None:
                raise BenchError(f"the cocotb run has no no-band case at N = {n}, f_scale {scale}")
            case = f"n{n}_{word}"
            band = e["band"]
            reach = (f"band {band} reaches {25 * n} MHz at Vctr {e['vctr_reach']:.3f} V in [0, VDD] "
                     f"({e['f_0v'] / 1e6:.1f} MHz at 0 V, {e['f_vdd'] / 1e6:.1f} at VDD): LOCK wanted high" if e["reach"]
                     else f"no Vctr in [0, VDD] brings band {band} to {25 * n} MHz ({e['f_0v'] / 1e6:.1f} MHz at 0 V, "
                          f"{e['f_vdd'] / 1e6:.1f} at VDD): LOCK wanted low")
            end = {0: "lo", 31: "hi"}.get(band)
            range_text = (f"{end} held up to {e['comparator_run']} cycles after the blanking" if end
                          else "not an end band") + f": RANGE_ERR wanted {e['want_range_err']}"
            window = (f"last 4096 cycles before the read: {e['window_edges']} with theta, {e['window_slips']} slips, "
                      f"peak |theta| " + ("none" if e["window_theta_peak_s"] is None else
                                          f"{e['window_theta_peak_s'] * 1e9:.3f} ns")
                      + (f" (from {e['window_whole_periods']} whole periods at its start)" if e["window_whole_periods"] else ""))
            print(f"# no band, N = {n}, every frequency x {scale}: bands whose window holds {25 * n} MHz "
                  f"{e['bands_holding']}; " + (f"closed, at band {band} at the read, Vctr {e['vctr_read']:.3f} V; "
                  if e["closed"] else "never closed; ") + f"{reach}; {range_text}; {window}; "
                  f"RANGE_ERR {e['range_err']}, LOCK {e['lock']} (rose {e['lock_rose']}, fell {e['lock_fell']}), "
                  f"LOL {e['lol']}; {'right' if e['right'] else 'WRONG'}", flush=True)
            for key in ("reach", "want_lock", "want_range_err", "range_err", "lock", "lock_rose", "lock_fell", "lol",
                        "wd_trips", "starts"):
                print(f"noband_{key}_{case} = {e[key]}", flush=True)
            print(f"noband_slips_4096_{case} = {e['window_slips']}", flush=True)
            if e["window_theta_peak_s"] is not None:
                _say(f"noband_theta_4096_ns_{case}", e["window_theta_peak_s"] * 1e9, "{:.4f}")
            wrong += 0 if e["right"] else 1
    print(f"noband_fails = {wrong}", flush=True)
    skip = res.get("skip")
    if skip:
        ok = skip["lock_s"] is not None and skip["slips_after_lock"] == 0
        print(f"# start band {skip['band']} in register 3 at N = 31 (the loop bench's lock deck): "
              + (f"LOCK at {skip['lock_s'] * 1e6:.2f} us" if ok else f"not locked: counts as {COLD_LIMIT_US} us")
              + f", bands {skip['bands']}", flush=True)
        _say("model_lock_skip_us", skip["lock_s"] * 1e6 if ok else COLD_LIMIT_US, "{:.3f}")
    print(f"# cocotb: {res['wall_s']:.0f} s in the test", flush=True)
