"""The reset case (design review, M9: the requirement's reset test that fails on any
unknown output), shared by reset_no_unknown on the RTL and reset_no_unknown_gates on the
gates. Its combinations and reads: the logic's description, section The bench.
"""

import re
from pathlib import Path

from cocotb.clock import Clock
from cocotb.handle import HierarchyArrayObject, HierarchyObject, LogicObject
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.types import Logic, LogicArray

ROOT = Path(__file__).resolve().parents[2]

INPUTS = ("ref", "rst_n", "en", "we", "addr", "wdata", "fb", "lo", "hi", "up_late", "dn_late")
OUTPUTS = ("band", "p", "n", "mmd_rst", "cp_en", "park", "parkb", "bias_en", "lock", "lol", "rdata")
EN_MODES = ("low", "high", "toggling")
REF_MODES = ("running", "stopped_high", "stopped_low")
FB_MODES = ("running", "stopped_low", "stopped_high")
WDATA = (0x00, 0x10, 0x1F, 0x20, 0xFF)
BUS = [(we, addr, wdata) for we in (0, 1) for addr in range(4) for wdata in WDATA]

T_REF_NS = 40
T_FB_PS = 37_300          # FB running: 26.81 MHz
T_EN_NS = 346             # EN toggling: 173 ns low, 173 ns high
POWERUP_NS = 5            # every pin (and on the RTL every flop) at x, before RST_N falls
SETTLE_NS = 20            # RST_N's fall to the first read while it is held
HOLD_NS = 300             # RST_N held low, plus the release phase (0..39 ns)
READ_NS = 10              # reads while RST_N is held
STOPPED_NS = 1000         # REF stopped after the release: read every 40 ns, then REF starts
CYCLES = 400              # REF rising edges read after the release
MAX_REPORTED = 12         # failures reported in full (all are counted)


def combinations():
    """The combinations as dicts, in order: EN, REF and the bus crossed in full, FB and
    lo, hi, up_late, dn_late varying with them."""
    rows = []
    for e, en in enumerate(EN_MODES):
        for r, ref in enumerate(REF_MODES):
            for b, (we, addr, wdata) in enumerate(BUS):
                bits = (b + 5 * e + 3 * r) % 16
                rows.append({"en": en, "ref": ref, "we": we, "addr": addr, "wdata": wdata,
                             "fb": FB_MODES[(b + e + r) % 3],
                             "lo": bits & 1, "hi": bits >> 1 & 1, "up_late": bits >> 2 & 1, "dn_late": bits >> 3 & 1,
                             "phase_ns": (7 * len(rows)) % T_REF_NS})
    return rows


def uncovered(rows):
    """What the combinations miss of every pair of two inputs' values and the triples
    EN x REF x FB and EN x REF x (lo, hi, up_late, dn_late)."""
    factors = {"en": EN_MODES, "ref": REF_MODES, "we": (0, 1), "addr": range(4), "wdata": WDATA, "fb": FB_MODES,
               "lo": (0, 1), "hi": (0, 1), "up_late": (0, 1), "dn_late": (0, 1)}
    missing = []
    names = list(factors)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            seen = {(row[a], row[b]) for row in rows}
            missing += [f"{a}={x} with {b}={y}" for x in factors[a] for y in factors[b] if (x, y) not in seen]
    seen = {(row["en"], row["ref"], row["fb"]) for row in rows}
    missing += [f"en={e} ref={r} fb={f}" for e in EN_MODES for r in REF_MODES for f in FB_MODES
                if (e, r, f) not in seen]
    seen = {(row["en"], row["ref"], (row["lo"], row["hi"], row["up_late"], row["dn_late"])) for row in rows}
    missing += [f"en={e} ref={r} bits={k:04b}" for e in EN_MODES for r in REF_MODES for k in range(16)
                if (e, r, (k & 1, k >> 1 & 1, k >> 2 & 1, k >> 3 & 1)) not in seen]
    return missing


def flop_names():
    """{module: flop names} from rtl/*.sv: every variable written with <= (every always_ff
    of the RTL writes with <=, every always_comb with =)."""
    flops = {}
    for path in sorted((ROOT / "rtl").glob("*.sv")):
        text = re.sub(r"//[^\n]*", "", path.read_text())
        for m in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", text, re.S):
            names = set(re.findall(r"(?:^|\)|\belse|\bbegin)\s*(\w+)\s*(?:\[[^\]]*\]\s*)?<=", m.group(2), re.M))
            flops[m.group(1)] = names - {"if", "else", "begin", "end"}
    return flops


def scopes(handle):
    """The module instances under a handle, through generate blocks (cocotb's warning that
    it cannot map zarin_slip's function gray2bin, which Icarus offers as a child, is harmless)."""
    for child in handle:
        if isinstance(child, HierarchyArrayObject):
            for element in child:
                yield from _scope(element)
        elif isinstance(child, HierarchyObject):
            yield from _scope(child)


def _scope(handle):
    yield handle
    yield from scopes(handle)


def rtl_flops(dut):
    """Handles of every flip-flop variable of the RTL's hierarchy."""
    flops = flop_names()
    handles = []
    for scope in [dut, *scopes(dut)]:
        for name in sorted(flops.get(scope._def_name, ())):
            try:
                handles.append(getattr(scope, name))
            except AttributeError:
                raise RuntimeError(f"flop {name} of module {scope._def_name} not found under {scope._path}")
    return handles


def powerup(flops):
    """Every flop to x (as at power-up). Returns the number of bits."""
    bits = 0
    for h in flops:
        h.value = Logic("X") if isinstance(h, LogicObject) else LogicArray("X" * len(h))
        bits += len(h)
    return bits


def unknown(outputs):
    """The outputs with a bit that is not 0 or 1: [(name, value string)]."""
    bad = []
    for name, handle in outputs:
        s = str(handle.value)
        if s.strip("01"):
            bad.append((name, s))
    return bad


async def run(dut, log, rtl=True):
    """The case: (combinations, reads, combinations failed, failure lines); rtl: the RTL's
    flops set to x before each combination."""
    rows = combinations()
    missing = uncovered(rows)
    if missing:
        return len(rows), 0, len(rows), [f"the combinations miss {len(missing)} pairs or triples: "
                                         f"{', '.join(missing[:10])}"]
    flops = rtl_flops(dut) if rtl else []
    if rtl and not flops:
        return len(rows), 0, len(rows), ["no flip-flop of the RTL found to set to x"]
    failures, reads, n_failed = [], 0, 0
    ref, fb, en = dut.ref, dut.fb, dut.en
    outputs = [(name, getattr(dut, name)) for name in OUTPUTS]
    for k, c in enumerate(rows):
        tag = (f"#{k} en {c['en']}, ref {c['ref']}, we {c['we']} addr {c['addr']} wdata 0x{c['wdata']:02X}, "
               f"fb {c['fb']}, lo {c['lo']} hi {c['hi']} up_late {c['up_late']} dn_late {c['dn_late']}"
               + (f", release {c['phase_ns']} ns after REF's rise" if c["ref"] == "running" else ""))
        seen = []

        def read(when):
            nonlocal reads
            reads += 1
            for name, s in unknown(outputs):
                seen.append(f"{when}: {name} = {s}")

        # power-up: every flop and every input pin at x (as at time 0), nothing read
        bits = powerup(flops) if rtl else 0
        for name in INPUTS:
            h = getattr(dut, name)
            h.value = Logic("X") if isinstance(h, LogicObject) else LogicArray("X" * len(h))
        if k == 0 and rtl:
            log.info("reset case: %d combinations, %d flop bits of the RTL set to x before each", len(rows), bits)
        await Timer(POWERUP_NS, unit="ns")
        # the combination, RST_N low
        dut.rst_n.value = 0
        dut.we.value, dut.addr.value, dut.wdata.value = c["we"], c["addr"], c["wdata"]
        for name in ("lo", "hi", "up_late", "dn_late"):
            getattr(dut, name).value = c[name]
        clocks = []
        if c["en"] == "toggling":
            clocks.append(Clock(en, T_EN_NS, unit="ns", impl="gpi"))
            clocks[-1].start(start_high=bool(k % 2))
        else:
            en.value = int(c["en"] == "high")
        if c["fb"] == "running":
            clocks.append(Clock(fb, T_FB_PS, unit="ps", impl="gpi"))
            clocks[-1].start(start_high=False)
        else:
            fb.value = int(c["fb"] == "stopped_high")
        ref_clock = Clock(ref, T_REF_NS, unit="ns", impl="gpi")
        if c["ref"] == "running":
            ref_clock.start(start_high=True)     # rises now: the release falls phase_ns after a rise
        else:
            ref.value = int(c["ref"] == "stopped_high")
        # RST_N held: every output known once the reset has taken effect
        hold = HOLD_NS + (c["phase_ns"] - HOLD_NS) % T_REF_NS
        await Timer(SETTLE_NS, unit="ns")
        t = SETTLE_NS
        while True:
            await ReadOnly()
            read(f"RST_N low, {t} ns after its fall")
            if t + READ_NS >= hold:
                break
            await Timer(READ_NS, unit="ns")
            t += READ_NS
        await Timer(hold - t, unit="ns")
        dut.rst_n.value = 1
        # REF stopped: read on a 40 ns grid until it starts
        if c["ref"] != "running":
            for i in range(STOPPED_NS // T_REF_NS):
                await Timer(T_REF_NS, unit="ns")
                await ReadOnly()
                read(f"REF stopped, {(i + 1) * T_REF_NS} ns after the release")
            await Timer(1, unit="ns")
            ref_clock.start(start_high=c["ref"] == "stopped_low")
        # 400 REF rising edges
        for i in range(CYCLES):
            await RisingEdge(ref)
            await ReadOnly()
            read(f"REF edge {i + 1} after the release")
        await Timer(1, unit="ns")
        ref_clock.stop()
        for clock in clocks:
            clock.stop()
        if seen:
            n_failed += 1
            if len(failures) < MAX_REPORTED:
                failures.append(f"{tag}: {len(seen)} unknown reads, first {seen[0]}")
    if n_failed > len(failures):
        failures.append(f"... {n_failed} combinations failed in all")
    return len(rows), reads, n_failed, failures
