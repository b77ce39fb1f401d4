"""Fold Magic's extraction of the ring core into the netlist the benches simulate.

Usage: python3 layout/fold.py MAGIC.spice SCHEMATIC.spice OUT.spice

Parallel fingers (same model, W, L and nets, drain and source either way round) become
one instance with m = their count: the kit takes its bin from one finger's width, so
w = 1.5 with m = 160 simulates as 160 fingers (review L8). Each instance takes its
schematic device's name, so that probes and the jitter bench's split by device work
alike on both netlists; a group that is no schematic device, or whose finger count
differs from its nf, stops the script. Every capacitor of the extraction is kept.
"""
import re
import sys
from collections import OrderedDict


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def num(v):
    """a SPICE number with its scale suffix (Magic writes 3.394k)"""
    m = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpf])?", v.lower())
    if not m:
        raise SystemExit(f"fold.py: not a number: {v}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def parse(path):
    head, devs, mims, caps, tail = None, [], [], [], []
    for line in open(path):
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.lower().startswith(".subckt"):
            head = s
        elif s.lower().startswith(".ends"):
            tail.append(s)
        elif s[0] in "Xx" and "cap_mim" in s.split()[3]:
            p = s.split()
            mims.append((p[1], p[2], p[3], dict(re.findall(r"(\w+)=([^\s]+)", s))))
        elif s[0] in "Xx":
            p = s.split()
            kv = dict(re.findall(r"(\w+)=([^\s]+)", s))
            nets = p[1:5]
            devs.append((nets, p[5], kv))
        elif s[0] in "Cc":
            caps.append(s)
        else:
            raise SystemExit(f"fold.py: a line it does not know in {path}: {s}")
    if head is None or not tail:
        raise SystemExit(f"fold.py: no .subckt ... .ends in {path}")
    return head, devs, mims, caps


def schematic(path):
    """{(model, {d, s}, g, b, finger w, l): (name, d, s, nf)} of the schematic's MOSFETs"""
    out = {}
    for line in open(path):
        s = line.split("$")[0].strip()
        if not s or s[0] not in "Xx" or "fet" not in s:
            continue
        p = s.split()
        kv = dict(re.findall(r"(\w+)=([^\s]+)", s))
        nf = int(num(kv.get("nf", "1")))
        wf = num(kv["w"]) / nf
        key = (p[5], frozenset((p[1], p[3])), p[2], p[4], round(wf, 4), round(num(kv["l"]), 4))
        if key in out:
            raise SystemExit(f"fold.py: two schematic devices alike: {out[key][0]} and {p[0]}")
        out[key] = (p[0], p[1], p[3], nf)
    return out


def schematic_mims(path):
    """{(model, top, bottom, w, l): name} of the schematic's MIM capacitors"""
    out = {}
    for line in open(path):
        s = line.split("$")[0].strip()
        if not s or s[0] not in "Xx" or "cap_mim" not in s:
            continue
        p = s.split()
        kv = dict(re.findall(r"(\w+)=([^\s]+)", s))
        out[(p[3], p[1], p[2], round(num(kv["w"]), 4), round(num(kv["l"]), 4))] = p[0]
    return out


def fold(devs):
    groups = OrderedDict()
    for (d, g, s, b), model, kv in devs:
        unknown = set(kv) - {"w", "l", "ad", "as", "pd", "ps", "nf", "m"}
        if unknown or num(kv.get("m", "1")) != 1 or num(kv.get("nf", "1")) != 1:
            raise SystemExit(f"fold.py: a device it cannot fold: {d} {g} {s} {b} {model} {kv}")
        ad, as_, pd, ps = (num(kv.get(k, "0")) for k in ("ad", "as", "pd", "ps"))
        if s < d:                       # drain and source either way round
            d, s, ad, as_, pd, ps = s, d, as_, ad, ps, pd
        key = (model, d, g, s, b, kv["w"], kv["l"])
        grp = groups.setdefault(key, [0, 0.0, 0.0, 0.0, 0.0])
        grp[0] += 1
        for i, v in enumerate((ad, as_, pd, ps)):
            grp[i + 1] += v
    return groups


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    head, devs, mims, caps = parse(sys.argv[1])
    groups = fold(devs)
    sch = schematic(sys.argv[2])
    named, seen = [], set()
    for (model, d, g, s, b, w, l), (n, ad, as_, pd, ps) in groups.items():
        key = (model, frozenset((d, s)), g, b, round(num(w), 4), round(num(l), 4))
        if key not in sch:
            raise SystemExit(f"fold.py: {n} fingers {model} d={d} g={g} s={s} b={b} w={w} l={l} "
                             "are no device of the schematic")
        name, sd, ss, nf = sch[key]
        if nf != n:
            raise SystemExit(f"fold.py: {name} has {n} fingers in the layout, nf={nf} in the schematic")
        if sd != d:                     # the schematic's drain first
            d, s, ad, as_, pd, ps = s, d, as_, ad, ps, pd
        seen.add(key)
        named.append((name, d, g, s, b, model, w, l, n, ad, as_, pd, ps))
    caps_sch, mim_out = schematic_mims(sys.argv[2]), []
    for top, bot, model, kv in mims:
        key = (model, top, bot, round(num(kv["w"]), 4), round(num(kv["l"]), 4))
        if key not in caps_sch:
            raise SystemExit(f"fold.py: MIM {top} {bot} {model} {kv} is no capacitor of the schematic")
        if key in seen:
            raise SystemExit(f"fold.py: {caps_sch[key]} is drawn twice")
        seen.add(key)
        mim_out.append(f"{caps_sch[key]} {top} {bot} {model} w={kv['w']} l={kv['l']}")
    missing = [v[0] for k, v in sch.items() if k not in seen] + \
        [v for k, v in caps_sch.items() if k not in seen]
    if missing:
        raise SystemExit(f"fold.py: schematic devices with no fingers in the layout: {missing}")
    out = [f"* {head.split()[1]}: generated by layout/fold.py from Magic's extraction of",
           "* layout/zarin_ring.py's GDS; do not edit. Parallel fingers of equal model, W, L",
           f"* and nets folded into m, mult = m for the kit's mismatch: {len(devs)} fingers as {len(groups)} instances;",
           f"* {len(mims)} MIM capacitors and {len(caps)} wiring capacitors as extracted.", head]
    for name, d, g, s, b, model, w, l, n, ad, as_, pd, ps in named:
        out.append(f"{name} {d} {g} {s} {b} {model} w={w} l={l} m={n} mult={n} "
                   f"ad={ad / n:.6g} as={as_ / n:.6g} pd={pd / n:.6g} ps={ps / n:.6g}")
    out += mim_out + caps
    out.append(".ends")
    with open(sys.argv[3], "w") as f:
        f.write("\n".join(out) + "\n")
    print(f"fold.py: {len(devs)} fingers -> {len(groups)} instances, {len(mims)} MIM, "
          f"{len(caps)} capacitors -> {sys.argv[3]}")


if __name__ == "__main__":
    main()
