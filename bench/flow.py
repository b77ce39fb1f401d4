#!/usr/bin/env python3
"""The logic's flow bench (signoff bench `flow`, no corners): the stock OpenROAD flow
scripts on flow/config.mk through routing, the routed design timed at the kit's slow and
fast corners, and its power at tt in lock from a VCD of the routed netlist.

An SDC name that matches nothing is an error, and check_setup may list only the first
stages of the asynchronous inputs' synchronisers. The routed netlist's outputs must
equal the RTL's at every REF cycle, and every cell pin must take its activity from the
VCD; the cell models switch with no delay but the flops' unit delay, so glitch power is
not counted. A tool that fails, or a report or figure missing or not parsed, is an
error (exit 1), never a default figure.
"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "zarin_logic"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "zarin_logic.sdc"
TESTBENCH = ROOT / "bench" / "flow_tb.sv"
TB_TOP = "zarin_flow_tb"
LIBS = ("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
CORNERS = [("slow", "sky130_fd_sc_hd__ss_100C_1v60.lib"),
           ("fast", "sky130_fd_sc_hd__ff_n40C_1v95.lib")]
TT_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
WINDOW_CYCLES = 500
# The first stages of the asynchronous inputs' synchronisers: every path into
# them is false (the SDC), so check_setup lists them as unconstrained.
ASYNC_FIRST_STAGES = re.compile(r"^u_(lo|hi|up|dn)\.meta\S*/D$")
# No wall-clock limit of the bench's own: beside the other benches the flow
# ran past 720 s (CI run of e022ff2) where it takes about 230 s alone; the
# bench's minutes in signoff/zarin.toml stop a tool that hangs.
FLOW_TIMEOUT = None
TOOL_TIMEOUT = None


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH; the flow bench needs it")
    return path


def env_dir(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise BenchError(f"${name} ({value}) is not a folder; the flow bench needs it")
    return Path(value)


def run_tool(cmd, log, cwd, timeout, what):
    """Run cmd with its output in log; a non-zero exit or a time-out is an error."""
    with open(log, "w") as out:
        out.write(" ".join(str(c) for c in cmd) + "\n")
        out.flush()
        try:
            p = subprocess.run([str(c) for c in cmd], cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                               timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{what} did not finish within {timeout} s; see {log}")
    text = Path(log).read_text(errors="replace")
    if p.returncode != 0:
        raise BenchError(f"{what} failed ({p.returncode}); see {log}:\n{text[-2000:]}")
    return text


def flow(run, flow_home):
    """The stock flow from an emptied WORK_HOME: the results and logs folders."""
    work = run / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    run_tool([tool("make"), "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={flow_home}",
              f"WORK_HOME={work}", "NUM_CORES=2", "finish"],
             run / "flow.log", run, FLOW_TIMEOUT, "the OpenROAD flow (make finish)")
    sub = Path("sky130hd") / TOP / "base"
    results, logs, reports = work / "results" / sub, work / "logs" / sub, work / "reports" / sub
    for f in (results / "6_final.odb", results / "6_final.spef", results / "6_final.v",
              logs / "5_2_route.json", logs / "5_2_route.log", reports / "5_route_drc.rpt"):
        if not f.is_file():
            raise BenchError(f"the flow left no {f}")
    return results, logs, reports


def drc(logs, reports):
    """Detailed route's DRC count and the antenna check's violating nets, from the flow's reports."""
    try:
        metrics = json.loads((logs / "5_2_route.json").read_text())
        route = int(metrics["detailedroute__route__drc_errors"])
        antenna = int(metrics["detailedroute__antenna__violating__nets"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"cannot read the route's DRC and antenna counts from {logs / '5_2_route.json'}: {error}")
    # the router's own report lists each violation it left
    listed = len(re.findall(r"^\s*violation type:", (reports / "5_route_drc.rpt").read_text(), re.M))
    if listed != route:
        raise BenchError(f"5_route_drc.rpt lists {listed} violations, the route's metrics {route}")
    log = (logs / "5_2_route.log").read_text(errors="replace")
    found = re.findall(r"ANT-0002\] Found (\d+) net violations", log)
    if not found:
        raise BenchError(f"no antenna check (ANT-0002) in {logs / '5_2_route.log'}")
    if int(found[-1]) != antenna:
        raise BenchError(f"the antenna check found {found[-1]} nets, the route's metrics {antenna}")
    return route, antenna


def session(run, name, lib, results, body):
    """One OpenROAD session on the routed design at one Liberty: the log's text."""
    script = run / f"{name}.tcl"
    script.write_text("\n".join([
        f"read_liberty {lib}",
        f"read_db {results / '6_final.odb'}",
        "set ::clock_tree_built 1",
        f"read_sdc {SDC}",
        f"read_spef {results / '6_final.spef'}",
        # every driver with a load annotated from the extraction
        "with_output_to_variable parasitics { report_parasitic_annotation -report_unannotated }",
        "set loaded 0",
        "foreach line [split $parasitics \\n] {",
        "    if {![regexp {^ (\\S+)$} $line -> name]} continue",
        "    set pin [get_pins -quiet $name]",
        "    set net [expr {$pin eq \"\" ? \"\" : [$pin net]}]",
        "    if {$pin eq \"\" || ($net ne \"NULL\" && [llength [get_pins -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] > 1)} {",
        "        puts \"zarin: unannotated $name\"; incr loaded",
        "    }",
        "}",
        "puts \"zarin: unannotated_loaded $loaded\"",
        *body,
        ""]))
    text = run_tool([tool("openroad"), "-exit", "-no_init", "-threads", "1", script], run / f"{name}.log",
                    run, TOOL_TIMEOUT, f"OpenROAD ({name})")
    warnings = [l for l in text.splitlines() if re.search(r"\[(WARNING|ERROR) (STA|ORD|ODB)-", l)]
    if warnings:
        raise BenchError(f"OpenROAD ({name}) warned (an SDC name that matches nothing?):\n" + "\n".join(warnings[:10]))
    if value(text, "unannotated_loaded", name) != 0:
        raise BenchError(f"nets with loads lack parasitics at {name}; see {run / (name + '.log')}")
    return text


def value(text, key, name):
    found = re.findall(rf"^zarin: {re.escape(key)} (\S+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"OpenROAD ({name}) printed {len(found)} values of {key}")
    try:
        number = float(found[0])
    except ValueError:
        raise BenchError(f"OpenROAD ({name}) printed {key} = {found[0]}")
    if abs(number) >= 1e29:
        raise BenchError(f"OpenROAD ({name}): {key} = {found[0]}: no path was timed")
    return number


def timing(run, results, libdir):
    """Worst setup and hold slack at each corner, one session each: {corner: (setup, hold)}."""
    slacks = {}
    for corner, libname in CORNERS:
        lib = libdir / libname
        if not lib.is_file():
            raise BenchError(f"the {corner} Liberty {lib} is not there")
        text = session(run, f"sta_{corner}", lib, results, [
            "with_output_to_variable setup_check { check_setup -verbose }",
            "puts \"zarin: check_setup begin\"; puts $setup_check; puts \"zarin: check_setup end\"",
            f"report_checks -path_delay max -group_path_count 5 -fields {{slew cap}} -digits 3 > {run / f'setup_{corner}.rpt'}",
            f"report_checks -path_delay min -group_path_count 5 -fields {{slew cap}} -digits 3 > {run / f'hold_{corner}.rpt'}",
            f"report_check_types -max_slew -max_capacitance -max_fanout -violators > {run / f'electrical_{corner}.rpt'}",
            "puts \"zarin: setup [sta::time_sta_ui [sta::worst_slack_cmd max]]\"",
            "puts \"zarin: hold [sta::time_sta_ui [sta::worst_slack_cmd min]]\"",
            "puts \"zarin: electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]\"",
        ])
        m = re.search(r"^zarin: check_setup begin\n(.*?)^zarin: check_setup end$", text, re.M | re.S)
        if not m:
            raise BenchError(f"no check_setup output at {corner}")
        problems, listed = [], 0
        lines = m.group(1).splitlines()
        for i, line in enumerate(lines):
            if not line.strip():
                continue
            if re.match(r"^Warning: There (is|are) \d+ unconstrained endpoints?\.$", line):
                continue
            if line.startswith("  ") and ASYNC_FIRST_STAGES.match(line.strip()):
                listed += 1
                continue
            problems.append(line)
        if problems:
            raise BenchError(f"check_setup at {corner}:\n" + "\n".join(problems[:20]))
        slacks[corner] = (value(text, "setup", corner), value(text, "hold", corner),
                          int(value(text, "electrical", corner)))
    return slacks


def power(run, results, libdir, pdk):
    """The routed logic's power at tt in lock (mW) and the number of pins the VCD annotated."""
    models = pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    cells = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for f in cells:
        if not f.is_file():
            raise BenchError(f"the kit's cell model {f} is not there")
    # OpenROAD writes the port `ref` unescaped: read the netlist as Verilog-2005,
    # where ref is no keyword.
    netlist = run / "netlist_2005.v"
    netlist.write_text(f'`begin_keywords "1364-2005"\n`include "{results / "6_final.v"}"\n`end_keywords\n')
    rtl = sorted(str(f) for f in (ROOT / "rtl").glob("*.sv"))
    iverilog, vvp = tool("iverilog"), tool("vvp")
    traces = {}
    for name, sources, defines in (("rtl", rtl, []),
                                   ("routed", [*cells, netlist], ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])):
        image = run / f"tb_{name}.vvp"
        run_tool([iverilog, "-g2012", *defines, "-s", TB_TOP, "-o", image, *sources, TESTBENCH],
                 run / f"iverilog_{name}.log", run, TOOL_TIMEOUT, f"Icarus's compile of the {name} test")
        trace = run / f"trace_{name}.txt"
        args = [vvp, "-n", image, f"+trace={trace}", f"+cycles={WINDOW_CYCLES}"]
        if name == "routed":
            args.append(f"+vcd={run / 'lock.vcd'}")
        text = run_tool(args, run / f"sim_{name}.log", run, TOOL_TIMEOUT, f"the {name} test in Icarus")
        if "zarin_flow_tb: PASS" not in text:
            raise BenchError(f"the {name} test did not pass; see {run / f'sim_{name}.log'}")
        traces[name] = trace.read_text().splitlines()
    if not traces["rtl"] or traces["rtl"] != traces["routed"]:
        first = next((i for i, (a, b) in enumerate(zip(traces["rtl"], traces["routed"])) if a != b),
                     min(len(traces["rtl"]), len(traces["routed"])))
        raise BenchError(f"the routed netlist's outputs differ from the RTL's at REF cycle {first} "
                         f"(trace_rtl.txt, trace_routed.txt)")
    text = session(run, "power_tt", libdir / TT_LIB, results, [
        f"read_vcd -scope {TB_TOP}/dut {run / 'lock.vcd'}",
        "report_activity_annotation",
        "report_power -digits 6",
    ])
    m = re.search(r"^vcd\s+(\d+)\s*\nunannotated\s+(\d+)", text, re.M)
    if not m:
        raise BenchError("no activity annotation report in power_tt.log")
    annotated, left = int(m.group(1)), int(m.group(2))
    if left != 0 or annotated == 0:
        raise BenchError(f"the VCD annotated {annotated} pins and left {left}; see {run / 'power_tt.log'}")
    total = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%", text, re.M)
    if not total:
        raise BenchError("no total in the power report (power_tt.log)")
    return float(total.group(1)) * 1e3, annotated


def design(run, results, libdir):
    """Cells (not fill, tap or decap), their area and the die's area."""
    text = session(run, "design", libdir / TT_LIB, results, [
        "set block [ord::get_db_block]",
        "set dbu [$block getDbUnitsPerMicron]",
        "set die [$block getDieArea]",
        "puts \"zarin: die_w [expr {double([$die dx]) / $dbu}]\"",
        "puts \"zarin: die_h [expr {double([$die dy]) / $dbu}]\"",
        "set n 0; set area 0.0",
        "foreach inst [$block getInsts] {",
        "    set master [$inst getMaster]",
        "    if {[regexp {__(fill|tapvpwrvgnd|decap)_} [$master getName]]} continue",
        "    incr n",
        "    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]",
        "}",
        "puts \"zarin: cells $n\"",
        "puts \"zarin: cell_area $area\"",
    ])
    w, h = value(text, "die_w", "design"), value(text, "die_h", "design")
    return int(value(text, "cells", "design")), value(text, "cell_area", "design"), w, h


def main():
    start = time.monotonic()
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    run.mkdir(parents=True, exist_ok=True)
    try:
        flow_home = env_dir("FLOW_HOME")
        pdk = env_dir("PDK_ROOT")
        libdir = pdk.joinpath(*LIBS)
        results, logs, reports = flow(run, flow_home)
        route, antenna = drc(logs, reports)
        slacks = timing(run, results, libdir)
        power_mw, annotated = power(run, results, libdir, pdk)
        cells, cell_area, die_w, die_h = design(run, results, libdir)
    except (BenchError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for corner, (setup, hold, electrical) in slacks.items():
        print(f"setup_slack_{corner}_ns = {setup:.3f}")
        print(f"hold_slack_{corner}_ns = {hold:.3f}")
        print(f"electrical_violations_{corner} = {electrical}")
    print(f"setup_slack_ns = {min(s for s, _, _ in slacks.values()):.3f}")
    print(f"hold_slack_ns = {min(h for _, h, _ in slacks.values()):.3f}")
    print(f"route_drc = {route}")
    print(f"antenna_nets = {antenna}")
    print(f"drc_violations = {route + antenna}")
    print(f"vcd_pins = {annotated}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {cell_area:.1f}")
    print(f"die_w_um = {die_w:.2f}")
    print(f"die_h_um = {die_h:.2f}")
    print(f"area_um2 = {die_w * die_h:.1f}")
    print(f"time_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
