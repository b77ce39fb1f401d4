"""The datasheet's table of every band at VL and VH, extracted ring against schematic
(review R6), from the osc bench's command.logs.

Usage: python3 doc/band_table.py EXT_TT EXT_SS EXT_FF SCH_TT SCH_SS SCH_FF
Each argument is an osc bench command.log at 27 C, the schematic's from --schematic.
"""
import re
import sys


def read(path):
    f = {}
    for line in open(path):
        m = re.match(r"f_b(\d+)_(vl|vh)_mhz = ([-+0-9.eE]+)\s*$", line)
        if m:
            f[(int(m.group(1)), m.group(2))] = float(m.group(3))
    if len(f) != 64:
        raise SystemExit(f"band_table.py: {path} holds {len(f)} of the 64 band figures")
    return f


def main():
    if len(sys.argv) != 7:
        raise SystemExit(__doc__)
    ext = [read(p) for p in sys.argv[1:4]]
    sch = [read(p) for p in sys.argv[4:7]]
    print("| band | tt VL | tt VH | ss VL | ss VH | ff VL | ff VH |")
    print("|---|---|---|---|---|---|---|")
    for k in range(32):
        cells = []
        for e, s in zip(ext, sch):
            for v in ("vl", "vh"):
                cells.append(f"{e[(k, v)]:.1f} ({e[(k, v)] / s[(k, v)]:.3f})")
        print(f"| {k} | " + " | ".join(cells) + " |")
    for name, i in (("tt", 0), ("ss", 1), ("ff", 2)):
        r = [ext[i][key] / sch[i][key] for key in ext[i]]
        print(f"\n{name}: extracted / schematic {min(r):.3f} to {max(r):.3f}", end="")
    print()


if __name__ == "__main__":
    main()
