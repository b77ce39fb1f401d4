"""The crossings table: each block's budget figures from `make crossings`'s runs.

    python3 doc/crossings_table.py build/crossings doc/crossings.md

Reads, for every block bench and crossing, the figures its deck printed ("name =
number" lines of the run's run.log), its exit code and wall time, and writes one
table of block by crossing, each figure against its budget (architecture, Blocks),
and the benches' wall times. Exit 0: the table is written and every run printed
its figures (budgets may be missed: they are listed); 1: the table is written and
a run stopped working; 2: a run's output is missing or unreadable.
"""
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = ["tuning", "d2s", "pfd", "cp", "div", "obuf", "bias", "park", "cmp"]
CROSSINGS = ["ss_cold", "ff_hot_low", "ss_rc_low", "ff_rc_high"]
CORNER_WORDS = {
    "ss_cold": "ss, 1.71 V, -40 °C, res and cap high",
    "ff_hot_low": "ff, 1.71 V, 85 °C, res and cap low",
    "ss_rc_low": "ss, 1.71 V, 85 °C, res and cap low",
    "ff_rc_high": "ff, 1.89 V, -40 °C, res and cap high",
}
DIV_TESTS = (775, 1500, 2200)
# simulated as extracted (the configuration's [[cell]] layout), not as in analog/
EXTRACTED = {"zarin_ring"}


def between(lo, hi):
    return lambda v: (lo is None or v >= lo) and (hi is None or v <= hi)


def absmax(hi):
    return lambda v: abs(v) <= hi


# block, what, bench, figures, budget words, judge (None: printed only), format
ROWS = [
    ("zarin_ring", "f_0(VL), MHz", "tuning", ["f_b0_vl_mhz"], "≤ 365", between(None, 365), "{:.1f}"),
    ("", "f_31(VH), MHz", "tuning", ["f_b31_vh_mhz"], "≥ 850", between(850, None), "{:.1f}"),
    ("", "least overlap of adjacent bands, %", "tuning", ["overlap_min_pct"], "≥ 20", between(20, None), "{:.1f}"),
    ("", "Kvco least, greatest, MHz/V", "tuning", ["kvco_min_mhz_per_v", "kvco_max_mhz_per_v"], "80–250",
     between(80, 250), "{:.1f}"),
    ("", "largest band step / span", "tuning", ["step_span_max"], "≤ 0.6", between(None, 0.6), "{:.3f}"),
    ("", "band 0 at Vctr = 0, MHz", "tuning", ["f_b0_v0_mhz"], "runs", between(1e-9, None), "{:.1f}"),
    ("", "points that did not oscillate", "tuning", ["failed_points"], "0", between(None, 0), "{:.0f}"),
    ("zarin_v2i", "Gm deviation over [VL − 0.1, VH + 0.1], %", "tuning", ["v2i_gm_dev_pct"], "≤ 15",
     between(None, 15), "{:.2f}"),
    ("zarin_d2s", "duty at 775 MHz from the ring, %", "d2s", ["duty_775_pct"], "45–55", between(45, 55), "{:.2f}"),
    ("", "duty alone at 775 MHz, %", "d2s", ["duty_d2s_775_pct"], "45–55", between(45, 55), "{:.2f}"),
    ("", "duty alone at 1.1 × band 31 at Vctr = VDD, %", "d2s", ["duty_1p1_pct"], "45–55", between(45, 55),
     "{:.2f}"),
    ("", "band 31 at Vctr = VDD, f_31(VDD), MHz", "d2s", ["f_b31_vdd_mhz"], "", None, "{:.1f}"),
    ("zarin_div23", "highest tested fin that N = 31 and 16 divide right, MHz", "div", None,
     "≥ 1.1 × f_31(VDD)", None, "{:.0f}"),
    ("zarin_obuf", "duty into 100 fF, %", "obuf", ["duty_pct"], "45–55", between(45, 55), "{:.2f}"),
    ("", "rise, fall (10–90 %), ps", "obuf", ["rise_ps", "fall_ps"], "≤ 150", between(None, 150), "{:.1f}"),
    ("zarin_pfd", "reset pulse up, down, ps", "pfd", ["reset_ps", "reset_dn_ps"], "400–1000",
     between(400, 1000), "{:.1f}"),
    ("", "skew, DN less UP, ps", "pfd", ["skew_ps"], "≤ 20", absmax(20), "{:.1f}"),
    ("", "lock window τ − t_rst up, down, ns", "pfd", ["window_up_ns", "window_dn_ns"], "1.5–3",
     between(1.5, 3), "{:.2f}"),
    ("zarin_cp", "up-down mismatch over [VL − 0.1, VH + 0.1], N = 16 and 31, %", "cp", ["mismatch_max_pct"],
     "≤ 2", between(None, 2), "{:.2f}"),
    ("", "off leakage, nA", "cp", ["leak_na"], "≤ 5", between(None, 5), "{:.3g}"),
    ("zarin_bias", "start, µs", "bias", ["start_us"], "≤ 1", between(None, 1), "{:.3f}"),
    ("", "own power, mW", "bias", ["power_mw"], "≤ 0.3", between(None, 0.3), "{:.3f}"),
    ("", "off current, µA", "bias", ["off_ua"], "< 1", lambda v: v < 1, "{:.3g}"),
    ("zarin_ladder", "park from a rail: vc, Vctr within ±10 mV of the vm tap as it moves, µs", "park", ["park_vc_us", "park_vctr_us"], "≤ 2",
     between(None, 2), "{:.3f}"),
    ("", "ladder current, µA", "park", ["i_ua"], "≤ 100", between(None, 100), "{:.1f}"),
    ("zarin_cmp_lo", "hysteresis, mV", "cmp", ["lo_hyst_mv"], "20–40", between(20, 40), "{:.1f}"),
    ("", "offset, mV", "cmp", ["lo_offset_mv"], "≤ 10", absmax(10), "{:.1f}"),
    ("zarin_cmp_hi", "hysteresis, mV", "cmp", ["hi_hyst_mv"], "20–40", between(20, 40), "{:.1f}"),
    ("", "offset, mV", "cmp", ["hi_offset_mv"], "≤ 10", absmax(10), "{:.1f}"),
    ("zarin_cmp_lo, _hi", "output toggles under 25 MHz ripple 15 mV inside", "cmp", ["ripple_toggles"], "0",
     between(None, 0), "{:.0f}"),
]

FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


def read_run(out, bench, corner):
    """figures, exit code, wall seconds, why no figures (or None); raises on a missing file."""
    txt = out / f"{bench}_{corner}.txt"
    status = out / f"{bench}_{corner}.status"
    if not txt.is_file() or not status.is_file():
        raise FileNotFoundError(f"{txt} or {status}")
    words = status.read_text().split()
    if len(words) != 3:
        raise ValueError(f"{status}: not 'code start end'")
    code, start, end = int(words[0]), float(words[1]), float(words[2])
    text = txt.read_text(errors="replace")
    if "SIGNOFF ERROR" in text:
        raise ValueError(f"{txt}: signoff could not read the configuration: {text.strip()[-300:]}")
    figures = {}
    log = out / f"{bench}_{corner}" / "spec" / bench / corner / "run.log"
    if log.is_file():
        for line in log.read_text(errors="replace").splitlines():
            m = FIGURE.fullmatch(line.strip())
            if m:
                figures[m.group(1)] = float(m.group(2))
    why = None
    if code != 0 or not figures:
        lines = [l.strip() for l in text.splitlines() if l.strip()]
        if log.is_file():
            lines += [l.strip() for l in log.read_text(errors="replace").splitlines()
                      if re.search(r"error|too small|abort|singular|failed", l, re.I)]
        why = (lines[-1] if lines else "no output")[:160]
    return figures, code, end - start, why


def subckts(text):
    """each subcircuit's device lines, comments dropped, as signoff copies them"""
    found = {}
    for m in re.finditer(r"^\.subckt (\S+).*?^\.ends\b", text, re.M | re.S):
        lines = [re.sub(r"\s*\$.*", "", l).strip() for l in m.group(0).splitlines()]
        body = "\n".join(l for l in lines if l and not l.startswith("*"))
        found[m.group(1)] = hashlib.sha1(body.encode()).hexdigest()[:8]
    return found


def cell_versions(out):
    """the cells that some run simulated other than as committed: {cell: {hash: [runs]}}, HEAD's hashes"""
    seen = {}
    for run in sorted(out.glob("*/spec/*/*/cells.spice")):
        name = f"{run.parts[-3]} at {run.parts[-2]}"
        for cell, h in subckts(run.read_text(errors="replace")).items():
            if cell in EXTRACTED:
                continue
            seen.setdefault(cell, {}).setdefault(h, []).append(name)
    head = {}
    for cell in seen:
        git = subprocess.run(["git", "show", f"HEAD:analog/{cell}.spice"], capture_output=True, text=True)
        head[cell] = subckts(git.stdout).get(cell) if git.returncode == 0 else None
    changed = {c: v for c, v in seen.items() if set(v) != {head[c]}}
    return changed, head


def fmt(fmt_, values):
    return ", ".join(fmt_.format(v) for v in values)


def div_top(figs):
    """the highest tested fin at which both ratios are N, after the restart too where printed
    (a miscount moves a ratio by one)"""
    top = None
    for f in DIV_TESTS:
        n31 = figs.get(f"div_n31_at{f}_ratio")
        n16 = figs.get(f"div_n16_at{f}_ratio")
        ok = n31 is not None and n16 is not None and abs(n31 - 31) < 0.1 and abs(n16 - 16) < 0.1
        for n in (31, 16):
            rs = figs.get(f"div_n{n}_at{f}_restart_ratio")
            if rs is not None and abs(rs - n) >= 0.1:
                ok = False
        if not ok:
            break
        top = f
    return top


def main(out, md):
    out = Path(out)
    runs, missing = {}, []
    for b in BENCHES:
        for c in CROSSINGS:
            try:
                runs[b, c] = read_run(out, b, c)
            except (OSError, ValueError) as e:
                missing.append(str(e))
    if missing:
        for m in missing:
            print(f"crossings_table: {m}", file=sys.stderr)
        return 2
    meta = {}
    changed, reruns = [], []
    record = out / "run.txt"
    if not record.is_file():
        print(f"crossings_table: {record} (the run's date, commit and command) is missing", file=sys.stderr)
        return 2
    for line in record.read_text().splitlines():
        key, _, rest = line.partition(" ")
        if key == "changed":
            changed.append(rest.split()[-1])
        elif key == "rerun":
            reruns.append(rest)
        else:
            meta[key] = rest
    if not {"date", "commit", "command"} <= meta.keys():
        print(f"crossings_table: {record} lacks the date, commit or command", file=sys.stderr)
        return 2
    tree = f"commit {meta['commit']}" if not changed else \
        f"working tree on commit {meta['commit']} (changed: {', '.join(changed)})"
    misses, stopped = [], []
    lines = [
        f"Generated by doc/crossings_table.py from the run of `{meta['command']}` on {meta['date']}, "
        f"{tree}{''.join('; rerun ' + r for r in reruns)}; do not edit.",
        "",
        "# ZARIN at the corners' crossings",
        "",
        "Each block's shortest bench once at each crossing (specification, Corners; architecture, "
        "Benches and sign-off: Crossings), configuration tests/cases/crossings/zarin_crossings.toml, "
        "every run `signoff sim tests/cases/crossings/zarin_crossings.toml BENCH --corner CROSSING`, "
        f"{meta.get('jobs', 'two')} at a time. The budgets are the architecture's (Blocks). **Bold** marks a figure that "
        "misses its budget; \"stops working\" a bench that printed no figure there. The ring is the "
        "extracted one; the tuning bench's window is the plan's 0.35 and 0.62 VDD, the comparator "
        "bench's taps ideal at the same ratios. The divider's top frequency is set against "
        "1.1 × f_31(VDD) from the d2s bench at the same crossing; the div bench tests fin at "
        "775, 1500 and 2200 MHz only. The pfd bench finds the lock window to 30 ps. The park bench "
        "times vc and Vctr against the vm tap as it moves, not against its settled value.",
        "",
        "| block | figure | " + " | ".join(CROSSINGS) + " | budget |",
        "|---|---|" + "---|" * len(CROSSINGS) + "---|",
    ]
    owner = ""
    for block, what, bench, names, budget, judge, f_ in ROWS:
        owner = block or owner
        cells = []
        for c in CROSSINGS:
            figs, code, wall, why = runs[bench, c]
            if bench == "div":
                f31 = runs["d2s", c][0].get("f_b31_vdd_mhz")
                need = None if f31 is None else 1.1*f31
                if not figs:
                    cell = "stops working"
                    stopped.append(f"zarin_div23 at {c}: {why}")
                else:
                    top = div_top(figs)
                    txt = "none" if top is None else f_.format(top)
                    if need is None:
                        cell = f"{txt} (no f_31(VDD) from d2s)"
                        misses.append(f"zarin_div23 at {c}: top {txt} MHz, 1.1 × f_31(VDD) not measured")
                    elif top is not None and top >= need:
                        cell = f"{txt} (need {need:.0f})"
                    else:
                        nxt = [f for f in DIV_TESTS if top is None or f > top]
                        cell = f"**{txt}** (need {need:.0f})"
                        misses.append(f"zarin_div23 at {c}: divides right to {txt} MHz of those tested "
                                      f"(next tested {nxt[0] if nxt else '-'} fails), 1.1 × f_31(VDD) = "
                                      f"{need:.0f} MHz")
                cells.append(cell)
                continue
            vals = [figs.get(n) for n in names]
            if any(v is None for v in vals):
                cells.append("stops working")
                gone = ", ".join(n for n, v in zip(names, vals) if v is None)
                stopped.append(f"{owner}, {what}, at {c}: {gone} not printed (bench {bench})"
                               + (f" ({why})" if why else ""))
                continue
            cell = fmt(f_, vals)
            if judge is not None and not all(judge(v) for v in vals):
                cell = f"**{cell}**"
                misses.append(f"{owner}, {what}, at {c}: {fmt(f_, vals)} against {budget} (bench {bench})")
            cells.append(cell)
        lines.append(f"| {block} | {what} | " + " | ".join(cells) + f" | {budget} |")
    lines += [
        "",
        "The crossings: " + "; ".join(f"{c}: {CORNER_WORDS[c]}" for c in CROSSINGS) + ".",
        "",
        "## Wall time of each bench (s), two runs at a time",
        "",
        f"Beside the other work on the machine ({os.cpu_count()} cores); load average (1, 5, 15 "
        f"minutes) {meta.get('load', 'not recorded')} at the start, "
        f"{meta.get('load_end', 'not recorded')} at the end.",
        "",
        "| bench | " + " | ".join(CROSSINGS) + " |",
        "|---|" + "---|" * len(CROSSINGS),
    ]
    for b in BENCHES:
        cells = []
        for c in CROSSINGS:
            figs, code, wall, why = runs[b, c]
            cells.append(f"{wall:.1f}" + ("" if code == 0 else f" (exit {code})"))
        lines.append(f"| {b} | " + " | ".join(cells) + " |")
    total = sum(r[2] for r in runs.values())
    lines += ["", f"Sum of the runs' wall times: {total:.0f} s.", ""]
    changed_cells, head = cell_versions(out)
    if changed_cells:
        lines += ["Blocks that a run simulated other than as committed; each run simulated the "
                  "version in its own cells.spice (short hash of its device lines):", ""]
        for c, vers in sorted(changed_cells.items()):
            lines.append(f"- {c}: " + "; ".join(
                f"{h}{' (as committed at HEAD)' if head.get(c) == h else ' (not as at HEAD)'} in {', '.join(r)}"
                for h, r in vers.items()))
        lines.append("")
    if misses or stopped:
        lines += ["## Missed at a crossing", ""]
        lines += [f"- stops working: {s}" for s in stopped]
        lines += [f"- {m}" for m in misses]
        lines.append("")
    Path(md).write_text("\n".join(lines))
    for s in stopped:
        print(f"zarin: stops working: {s}")
    for m in misses:
        print(f"zarin: missed: {m}")
    print(f"zarin: wrote {md}")
    return 1 if stopped else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2]))
