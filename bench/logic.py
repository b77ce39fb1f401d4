#!/usr/bin/env python3
"""The logic's bench (signoff bench `logic`, no corners): Verilator's lint, a Yosys
synthesis on the kit's tt Liberty, and the cocotb cases on the RTL and on the gates.

Every lint warning, latch, undriven output bit, unmapped cell and problem of Yosys's
check counts as a failure, beside the failed cases. A tool that cannot run, a
simulation that crashes or leaves a case without a verdict, or output that cannot be
parsed is an error (exit 1), never a pass.
"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "zarin_logic"
TESTS = ROOT / "tests" / "logic"
TEST_MODULE = "test_logic"
GATE_MODULE = "test_logic_gates"
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
# Latch cells of the library (and Yosys's own, if any were left unmapped).
LATCH = re.compile(r"(^\$_?dlatch|^\$_DLATCH|sky130_fd_sc_hd__(dl|lpflow_inputisolatch|sdl))", re.I)


class BenchError(Exception):
    pass


def rtl_files():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise BenchError("no SystemVerilog under rtl/")
    return [str(f) for f in files]


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH; the logic bench needs it")
    return path


def lint(run):
    """Verilator -Wall: the number of warnings (an error is a bench error)."""
    cmd = [tool("verilator"), "--lint-only", "-Wall", "--top-module", TOP, *rtl_files()]
    p = subprocess.run(cmd, cwd=run, capture_output=True, text=True, timeout=120)
    log = p.stdout + p.stderr
    (run / "lint.log").write_text(" ".join(cmd) + "\n" + log)
    warnings = [l for l in log.splitlines() if l.startswith("%Warning")]
    errors = [l for l in log.splitlines() if l.startswith("%Error") and "Exiting due to" not in l]
    if errors:
        raise BenchError("Verilator lint stopped on an error:\n" + "\n".join(errors[:10]))
    if p.returncode != 0 and not warnings:
        raise BenchError(f"Verilator lint exited {p.returncode} with no warning:\n{log[-2000:]}")
    for w in warnings:
        print(f"lint: {w}")
    return len(warnings)


def synth(run):
    """Yosys with read_slang onto the kit's tt Liberty: (cells, latches, faults)."""
    pdk = os.environ.get("PDK_ROOT")
    lib = Path(pdk or "", "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", LIBERTY)
    if not pdk or not lib.is_file():
        raise BenchError(f"the Liberty {LIBERTY} is not under $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/ "
                         f"(PDK_ROOT = {pdk})")
    script = run / "synth.ys"
    netlist = run / "synth.json"
    script.write_text("\n".join([
        f"read_liberty -lib {lib}",
        f"read_slang {' '.join(rtl_files())} --top {TOP}",
        f"synth -top {TOP}",
        f"dfflibmap -liberty {lib} -dont_use *lpflow*",
        f"abc -liberty {lib} -dont_use *lpflow*",
        "opt_clean",
        "check",
        f"tee -o {run / 'synth_stat.txt'} stat -liberty {lib}",
        f"write_json {netlist}",
        f"write_verilog -noattr {run / 'synth.v'}",
        ""]))
    p = subprocess.run([tool("yosys"), "-q", "-l", str(run / "synth.log"), "-s", str(script)],
                       cwd=run, capture_output=True, text=True, timeout=300)
    if p.returncode != 0:
        raise BenchError(f"Yosys failed ({p.returncode}):\n{(p.stdout + p.stderr)[-3000:]}")
    log = (run / "synth.log").read_text()
    m = re.search(r"Found and reported (\d+) problems", log)
    if not m:
        raise BenchError("Yosys's check gave no count of problems (synth.log)")
    problems = int(m.group(1))
    for line in log.splitlines():
        if line.startswith("Warning:"):
            print(f"synth: {line}")
    try:
        design = json.loads(netlist.read_text())
        mod = design["modules"][TOP]
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"cannot read the synthesised netlist {netlist}: {error}")
    cells = mod["cells"]
    types = [c["type"] for c in cells.values()]
    latches = sum(1 for t in types if LATCH.search(t))
    unmapped = sum(1 for t in types if t.startswith("$"))
    # every output bit driven by a cell, an input or a constant
    driven = set()
    for c in cells.values():
        for pin, bits in c["connections"].items():
            if c.get("port_directions", {}).get(pin) == "output":
                driven.update(b for b in bits if isinstance(b, int))
    for port in mod["ports"].values():
        if port["direction"] == "input":
            driven.update(b for b in port["bits"] if isinstance(b, int))
    undriven = [(name, i) for name, port in mod["ports"].items() if port["direction"] == "output"
                for i, b in enumerate(port["bits"]) if isinstance(b, int) and b not in driven]
    for name, i in undriven:
        print(f"synth: output {name}[{i}] undriven")
    if unmapped:
        print(f"synth: {unmapped} cells left unmapped: {sorted(set(t for t in types if t.startswith('$')))}")
    return len(cells), latches, latches + len(undriven) + unmapped + problems


def cell_models():
    """The kit's sky130_fd_sc_hd cell models for Icarus (gate-level case)."""
    pdk = os.environ.get("PDK_ROOT")
    folder = Path(pdk or "", "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    missing = [f.name for f in files if not f.is_file()]
    if not pdk or missing:
        raise BenchError(f"the cell models {', '.join(missing) or 'of sky130_fd_sc_hd'} are not under {folder} "
                         f"(PDK_ROOT = {pdk})")
    return [str(f) for f in files]


def cases(run):
    """The cocotb cases with Icarus, on the RTL and on the gates: (cases, failed)."""
    tool("iverilog")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb_tools is not importable: {error}")
    netlist = run / "synth.v"
    if not netlist.is_file():
        raise BenchError(f"the synthesis wrote no netlist ({netlist})")
    suites = [
        # (test module, sources, defines, file suffix)
        (TEST_MODULE, rtl_files(), {}, ""),
        (GATE_MODULE, [*cell_models(), str(netlist)], {"FUNCTIONAL": 1, "UNIT_DELAY": "#1"}, "_gates"),
    ]
    n_cases, n_failed = 0, 0
    for module, sources, defines, suffix in suites:
        expected = re.findall(r"^@cocotb\.test\([^)]*\)\s*\nasync def (\w+)",
                              (TESTS / f"{module}.py").read_text(), re.M)
        if not expected:
            raise BenchError(f"no cocotb case found in tests/logic/{module}.py")
        build = run / f"sim_build{suffix}"
        results = run / f"results{suffix}.xml"
        if results.exists():
            results.unlink()
        runner = get_runner("icarus")
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=str(build), build_args=["-g2012"],
                     defines=defines, timescale=("1ns", "1ps"), always=True, log_file=str(run / f"build{suffix}.log"))
        env = {"PYTHONPATH": os.pathsep.join([str(ROOT), str(TESTS), os.environ.get("PYTHONPATH", "")]),
               "COCOTB_RANDOM_SEED": "1"}
        try:
            runner.test(test_module=module, hdl_toplevel=TOP, build_dir=str(build), test_dir=str(TESTS),
                        results_xml=str(results), extra_env=env, log_file=str(run / f"sim{suffix}.log"))
        except SystemExit as error:       # the runner exits on a simulator that failed to run
            raise BenchError(f"the cocotb run of {module} failed to start or crashed ({error}); "
                             f"see {run / f'sim{suffix}.log'}")
        if not results.is_file():
            raise BenchError(f"the cocotb run left no results ({results}); see {run / f'sim{suffix}.log'}")
        try:
            tree = ET.parse(results)
        except ET.ParseError as error:
            raise BenchError(f"cannot parse {results}: {error}")
        verdicts, crashed = {}, []
        for case in tree.iter("testcase"):
            name = case.get("name")
            bad = case.findall("failure") + case.findall("error")
            verdicts[name] = "FAIL" if bad else "PASS"
            if any(b.get("type") == "SimFailure" for b in bad):
                crashed.append(name)
        if crashed:
            raise BenchError(f"the simulation ended before these cases finished (SimFailure): {', '.join(crashed)}; "
                             f"see {run / f'sim{suffix}.log'}")
        missing = [e for e in expected if e not in verdicts]
        if missing:
            raise BenchError(f"cases with no verdict (the simulation crashed?): {', '.join(missing)}; "
                             f"see {run / f'sim{suffix}.log'}")
        for name in expected:
            print(f"case {name}: {verdicts[name]}")
        n_cases += len(expected)
        n_failed += sum(1 for e in expected if verdicts[e] == "FAIL")
    return n_cases, n_failed


def main():
    start = time.monotonic()
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    run.mkdir(parents=True, exist_ok=True)
    try:
        warnings = lint(run)
        print(f"lint_warnings = {warnings}")
        cells, latches, faults = synth(run)
        print(f"synth_cells = {cells}")
        print(f"synth_latches = {latches}")
        print(f"synth_faults = {faults}")
        n_cases, failed = cases(run)
        print(f"case_failures = {failed}")
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"cases = {n_cases}")
    print(f"failures = {failed + warnings + faults}")
    print(f"bench_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
