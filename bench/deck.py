"""ZARIN's command bench, shared parts: the corner's decks (Corner), ngspice,
binary rawfiles and edge arithmetic.

A run with stand-ins (`--behavioural`) is a design run, never a sign-off figure.
"""

import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["analog/zarin_vco.spice", "analog/zarin_mmd.spice", "analog/zarin_top.spice"]
STAND_INS = ["bias", "pfd", "cp", "lpf", "vco", "mmd", "obuf", "ladder", "cmp_lo", "cmp_hi"]
# leaves that a level's stand-in replaces
LEAVES_OF = {"vco": ["zarin_v2i", "zarin_ring", "zarin_d2s"], "mmd": ["zarin_div23"]}

F_REF = 25e6          # reference (specification)
N_LOOP = 31           # the loop bench runs at 775 MHz
VL, VM, VH = 0.35, 0.48, 0.62   # window taps as fractions of VDD (architecture, Loop plan)
C_LOAD = 100e-15      # output load (specification, Figures, loop)


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- context

class Corner:
    """Where the decks come from and where they run."""

    def __init__(self, args):
        behavioural = getattr(args, "behavioural", None)
        self.behavioural = STAND_INS if behavioural == "all" else [b for b in (behavioural or "").split(",") if b]
        unknown = [b for b in self.behavioural if b not in STAND_INS]
        if unknown:
            raise BenchError(f"no stand-in for {', '.join(unknown)}; there are: {', '.join(STAND_INS)}")
        if args.standalone:
            self.dir = Path(args.out or ROOT / "build" / "zarin_bench" / args.mode).resolve()
            self.dir.mkdir(parents=True, exist_ok=True)
            self.vdd, self.name = 1.8, "tt"
            pdk = os.environ.get("PDK_ROOT")
            if not pdk or not Path(pdk, "sky130A").is_dir():
                raise BenchError("PDK_ROOT does not hold sky130A; set it to the kit's folder")
            self.header = self.dir / "header.spice"
            self.header.write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                                   ".temp 27\n.param vdd=1.8\n")
            # signoff's start-up settings for this kit
            (self.dir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n")
            self.netlist = self.dir / "cells.spice"
            cells = sorted(ROOT.glob("analog/zarin_*.spice"))
            self.netlist.write_text("".join(p.read_text() for p in cells if p.name not in
                                            [Path(level).name for level in LEVELS]))
        else:
            missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(k)]
            if missing:
                raise BenchError(f"{', '.join(missing)} not set: run under signoff, or with --standalone")
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.name = os.environ.get("SIGNOFF_CORNER", "?")
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        self.cells = self.dir / "cells_used.spice"
        self.cells.write_text(self._cells())

    def _cells(self):
        """The leaf netlist, less the leaves that a stand-in replaces, plus the stand-ins."""
        text = self.netlist.read_text()
        for block in self.behavioural:
            for leaf in LEAVES_OF.get(block, ["zarin_" + block]):
                text, count = re.subn(rf"(?ims)^\.subckt\s+{leaf}\b.*?^\.ends\b[^\n]*\n?", "", text)
                if count > 1:
                    raise BenchError(f"the netlist has {count} definitions of {leaf}")
        return text

    def includes(self, without=()):
        """Deck lines that bring in the models, the kit's cells, the leaves and the levels;
        `without` names levels (vco, mmd) that the deck defines itself."""
        lines = [f".include {self.header}", f".include {kit_cells()}", f".include {self.cells}"]
        for block in self.behavioural:
            if block not in without:
                lines.append(f".include {ROOT / 'bench/behavioural' / ('zarin_' + block + '.spice')}")
        for level in LEVELS:
            name = Path(level).stem.replace("zarin_", "")
            if name not in self.behavioural and name not in without:
                lines.append(f".include {ROOT / level}")
        return "\n".join(lines)


def kit_cells():
    """The kit's sky130_fd_sc_hd cells as spice subcircuits (review M4)."""
    pdk = os.environ.get("PDK_ROOT")
    path = Path(pdk or "", "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    if not pdk or not path.is_file():
        raise BenchError(f"the kit's standard cells are not at {path}: PDK_ROOT must hold sky130A")
    return path


# The logic drives the blocks as synthesised (review M4): the controls that switch in
# a run pass a kit buf_2 on the logic's own supply vddl (not in the blocks' power_mw).
# The codes that hold still come through R_STATIC, which bounds a buf_2's 0.3-0.7 kohm
# (by hand): the cells would add a third to each deck's devices for no moving edge.
SWITCHING = ("mmd_rst", "cp_en", "park", "parkb", "bias_en")
R_STATIC = 1e3


def logic_drivers(names, v, supply="vddl", switching=SWITCHING):
    """Deck lines: the supply vddl and, from each NAME_l to NAME, a buf_2 for a control
    that switches or R_STATIC for a code."""
    lines = [f"v{supply} {supply} 0 {v}"]
    for n in names:
        if n in switching:
            lines.append(f"xdrv_{n} {n}_l 0 0 {supply} {supply} {n} sky130_fd_sc_hd__buf_2")
        else:
            lines.append(f"rdrv_{n} {n}_l {n} {R_STATIC:g}")
    return "\n".join(lines)


def ngspice(corner, deck, name):
    """Run one deck in the corner's folder; raise if ngspice reports any error."""
    path = corner.dir / f"{name}.sp"
    path.write_text(deck)
    log = corner.dir / f"{name}.log"
    print(f"# run {name}: started", flush=True)
    began = time.monotonic()
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", path.name], cwd=corner.dir, stdout=out, stderr=subprocess.STDOUT)
    print(f"# run {name}: ended, exit {code}, {time.monotonic() - began:.0f} s", flush=True)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|failed!|Unable to open|non-increasing PWL", line)]
    if code or bad:
        raise BenchError(f"ngspice failed on {path.name} (exit {code}): {bad[0] if bad else 'see ' + str(log)}")
    return text


# ---------------------------------------------------------------- waveforms

def read_raw(path):
    """Vectors of an ngspice binary rawfile (real transient) as a dict of arrays."""
    data = path.read_bytes()
    head, sep, body = data.partition(b"Binary:\n")
    if not sep:
        raise BenchError(f"{path} is not a binary rawfile")
    lines = head.decode().splitlines()
    flags = [line.split(":", 1)[1].split() for line in lines if line.startswith("Flags:")]
    if not flags or "real" not in flags[0]:
        raise BenchError(f"{path} is not a real rawfile (Flags: {' '.join(flags[0]) if flags else 'none'})")
    count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables")))
    points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points")))
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split()[1].lower() for k in range(count)]
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path} holds a value that is not finite")
    return {name: values[:, k].copy() for k, name in enumerate(names)}


def crossings(t, v, level, rising=True):
    """Times at which v crosses level in one direction, by linear interpolation."""
    above = v >= level
    k = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def pair_edges(ref, fb, start, stop):
    """Phase error theta_k = t_fb,k - t_ref,k over the REF edges in [start, stop], FB
    paired from the edge nearest the first (specification, Figures, loop)."""
    r = ref[(ref >= start) & (ref <= stop)]
    if len(r) < 2 or len(fb) == 0:
        raise BenchError(f"too few edges to pair between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    first = int(np.argmin(np.abs(fb - r[0])))
    f = fb[first:first + len(r)]
    r = r[:len(f)]
    return r, f - r
