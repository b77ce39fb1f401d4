"""zarin_ring layout: the ring core drawn with klayout.db from analog/zarin_ring.spice,
every finger of every device, flat in one cell (floorplan: datasheet, section The ring
core's layout).

Run:  $PYTHON_EXE layout/zarin_ring.py [OUT.gds]   (default build/layout/zarin_ring.gds)

What the drawing holds to, and why:
- metal 1 on a source or drain strip only where it meets its own line, and a cell's two
  output tracks 0.5 um apart: stubs side by side over every finger put 31 fF on each
  ring node in a first drawing (doc/failures/ring-extracted-band-top.md), now 18-21 fF;
- idac's rail and link line between vss's and vdd's: beside vcas's they took 44 fF
  from vcas;
- a hop's switch-gate charge comes into vcas through the NMOS drivers' sources, so the
  sink XMC lies right under bit 4's drivers; XCC has metal 1 along its gate bar, since
  li1 alone along its 103 um is about 8 kohm, too slow for a hop's kick;
- the lines the drivers swing (gt_k, gd_k: up to 1.6 pF of gates) leave on 0.8 um
  metal-3 risers with paired vias, and gt4, gd4 and vcas are doubled on metal 4;
- an n-well tap along XCB's top and down its right end: its middle fingers were over
  15 um from a tap (Magic, LU.3).
Measured on this drawing (signoff run signoff/zarin_ring.toml, design run of
2026-12-22, SIGNOFF PASS): 103.9 x 197.5 um, 20,519 um2; Magic extracts 4,441 fingers
and the MIM (fold.py: 132 instances and XCK); 4,875 fF of wiring, 18.4-20.8 fF on each
ring node, 131 fF on each tail, 416 fF on vcas, 115 fF on gq, 574 fF on idac, whose
largest couplings to a switching line are the legs' gate bars (gt4 53 fF, gt3 26 fF,
gd4 27 fF, gd3 13 fF; vcas 1.6 fF); f_top 875.0 MHz at ss, -40 C.
"""
import os
import sys

import klayout.db as kdb

# ---- layers (SKY130 GDS numbers)
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44),
}
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}
PIN = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16)}

# ---- rules used (nm); each from the kit's periphery rules
SD = 290        # contacted source/drain strip between gates (licon 170 + 2 x 60 to the gate)
ENDCAP = 130    # poly past diffusion (poly.8)
BAR_OFF = 340   # gate bar from the diffusion edge: an endcap (130) + poly spacing (210)
BAR_H = 370     # gate bar height: licon 170 + 2 x 100 (npc enclosure of the licon)
LC = 170        # licon / mcon size
STUB = 260      # metal-1 stub on a strip: a via (150) + 2 x 55
TRACK = 300     # metal-2 bus width
M3W = 400       # metal-3 rail width
M3P = 700       # metal-3 pitch (width 400 + space 300)
GRID = 5


def g(v):
    """snap to the 5 nm manufacturing grid (down)"""
    return int(v) // GRID * GRID


class Layout:
    def __init__(self):
        self.ly = kdb.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("zarin_ring")
        self.li = {k: self.ly.layer(*v) for k, v in L.items()}
        self.raw = {k: kdb.Region() for k in ("nsdm", "psdm", "nwell", "npc")}
        self.tf = (1, 1, 0, 0)   # the current tile's mirror (sx, sy) and offset

    def at(self, x, y):
        sx, sy, dx, dy = self.tf
        return sx * x + dx, sy * y + dy

    def box(self, layer, x0, y0, x1, y1):
        x0, y0 = self.at(x0, y0)
        x1, y1 = self.at(x1, y1)
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        b = kdb.Box(int(x0), int(y0), int(x1), int(y1))
        if layer in self.raw:
            self.raw[layer].insert(b)
        else:
            self.top.shapes(self.li[layer]).insert(b)

    def label(self, metal, text, x, y, w=300, h=300):
        x, y = self.at(x, y)
        self.top.shapes(self.ly.layer(*PIN[metal])).insert(
            kdb.Box(int(x - w // 2), int(y - h // 2), int(x + w // 2), int(y + h // 2)))
        self.top.shapes(self.ly.layer(*LABEL[metal])).insert(kdb.Text(text, int(x), int(y)))

    def finish(self):
        # implants: close gaps under the minimum spacing (380), then keep them apart
        n = self.raw["nsdm"].merged().sized(200).sized(-200)
        p = self.raw["psdm"].merged().sized(200).sized(-200) - n
        self.top.shapes(self.li["nsdm"]).insert(n)
        self.top.shapes(self.li["psdm"]).insert(p)
        w = self.raw["nwell"].merged().sized(700).sized(-700)
        self.top.shapes(self.li["nwell"]).insert(w)
        c = self.raw["npc"].merged().sized(140).sized(-140)
        self.top.shapes(self.li["npc"]).insert(c)


# ---- contacts
def via1(ly, x, y):
    """via (150): its metal-1 pad as wide as a stub (0.055 across, 0.085 along), its
    metal-2 pad as high as a track (0.085 along, 0.075 across)"""
    ly.box("via", x - 75, y - 75, x + 75, y + 75)
    ly.box("m1", x - 130, y - 160, x + 130, y + 160)
    ly.box("m2", x - 160, y - 150, x + 160, y + 150)


def via2(ly, x, y):
    """via2 (200): its metal-2 pad as high as a track, its metal-3 pad as wide as a rail"""
    ly.box("via2", x - 100, y - 100, x + 100, y + 100)
    ly.box("m2", x - 185, y - 150, x + 185, y + 150)
    ly.box("m3", x - 200, y - 185, x + 200, y + 185)


def via2w(ly, x, y):
    """two via2s side by side for a wide riser (0.8 um of metal 3)"""
    for d in (-200, 200):
        ly.box("via2", x + d - 100, y - 100, x + d + 100, y + 100)
    ly.box("m2", x - 385, y - 150, x + 385, y + 150)
    ly.box("m3", x - 400, y - 185, x + 400, y + 185)


def via3w(ly, x, y):
    """two via3s side by side, metal 3 to metal 4"""
    for d in (-200, 200):
        ly.box("via3", x + d - 100, y - 100, x + d + 100, y + 100)
    ly.box("m3", x - 400, y - 185, x + 400, y + 185)
    ly.box("m4", x - 400, y - 185, x + 400, y + 185)


def li_m1(ly, x, y):
    """mcon with its metal-1 pad, on li1 already drawn at (x, y)"""
    ly.box("mcon", x - 85, y - 85, x + 85, y + 85)
    ly.box("m1", x - 160, y - 160, x + 160, y + 160)


def contacts(a, b):
    """a contacted strip from a to b: the starts of its licons (0.34 um pitch) and of
    the mcons over them (0.36 um pitch), each row centred, 60 nm or more inside"""
    n = (b - a - 120 - LC) // 340 + 1
    s = g(a + ((b - a) - (n * LC + (n - 1) * 170)) // 2)
    span = (n - 1) * 340 + LC
    nm = (span - LC) // 360 + 1
    sm = g(s + (span - (nm * LC + (nm - 1) * 190)) // 2)
    return [s + k * 340 for k in range(n)], [sm + k * 360 for k in range(nm)]


# ---- a transistor island: nf vertical fingers sharing diffusion
class Island:
    """strips: each source/drain strip's net, left to right; gates: (net, side 'b' or 't')
    a finger; a bar's contact sits past the island's end given by cend ('l' or 'r')."""

    def __init__(self, ly, x0, y0, l, w, strips, gates, pmos, cend="r", stub=None, win=None,
                 bar_m1=False):
        self.ly, self.x0, self.y0, self.l, self.w = ly, x0, y0, l, w
        self.nf = len(gates)
        assert len(strips) == self.nf + 1
        self.strips, self.gates = strips, gates
        self.pitch = l + SD
        self.x1 = x0 + self.nf * self.pitch + SD
        self.y1 = y0 + w
        ly.box("diff", x0, y0, self.x1, self.y1)
        imp = "psdm" if pmos else "nsdm"
        ly.box(imp, x0 - 125, y0 - 125, self.x1 + 125, self.y1 + 125)
        if pmos:
            ly.box("nwell", x0 - 180, y0 - 180, self.x1 + 180, self.y1 + 180)
        self.bar = {}
        # gates and their bars
        for i, (net, side) in enumerate(gates):
            gx = x0 + SD + i * self.pitch
            lo = y0 - (BAR_OFF + BAR_H if side == "b" else ENDCAP)
            hi = self.y1 + (BAR_OFF + BAR_H if side == "t" else ENDCAP)
            ly.box("poly", gx, lo, gx + l, hi)
            self.bar.setdefault(side, [net, gx, gx + l])
            b = self.bar[side]
            assert b[0] == net, "one net a bar"
            b[1], b[2] = min(b[1], gx), max(b[2], gx + l)
        for side, (net, bx0, bx1) in self.bar.items():
            by0 = y0 - BAR_OFF - BAR_H if side == "b" else self.y1 + BAR_OFF
            # the bar runs past the island's end to its contact
            if cend == "r":
                bx1 = self.x1 + 520
                cx = self.x1 + 350
            else:
                bx0 = x0 - 520
                cx = x0 - 350
            ly.box("poly", bx0, by0, bx1, by0 + BAR_H)
            cy = by0 + BAR_H // 2
            # licons along the bar every 0.68 um and at the contact
            xs = list(range(bx0 + 100, bx1 - 100 - LC + 1, 680))
            for x in xs:
                ly.box("licon", x, cy - 85, x + LC, cy + 85)
            ly.box("npc", bx0, by0, bx1, by0 + BAR_H)
            ly.box("li", min(xs[0], cx - 85) - 80, cy - 85, max(xs[-1] + LC, cx + 85) + 80, cy + 85)
            li_m1(ly, cx, cy)
            if bar_m1:
                # metal 1 along a long bar: its fingers' gate charge needs no li1 path
                for x in xs:
                    if x + LC + 190 <= cx - 85 or x >= cx + 85 + 190:
                        ly.box("mcon", x, cy - 85, x + LC, cy + 85)
                ly.box("m1", min(xs[0], cx - 85) - 60, cy - 145, max(xs[-1] + LC, cx + 85) + 60, cy + 145)
            self.bar[side] = (net, cx, cy)
        # source/drain strips: licons, li1, mcons, a metal-1 stub
        lcs, mcs = contacts(y0, self.y1)
        self.sx = []
        for i in range(self.nf + 1):
            sx = x0 + i * self.pitch + SD // 2
            sx = g(sx)
            self.sx.append(sx)
            for yy in lcs:
                ly.box("licon", sx - 85, yy, sx + 85, yy + LC)
            ly.box("li", sx - 85, lcs[0] - 80, sx + 85, lcs[-1] + LC + 80)
            ys = list(mcs)
            if win and strips[i] in win:
                # metal 1 only where the strip meets its line: the li1 strip carries
                # the rest, so drain and source stubs do not run side by side
                lo, hi = win[strips[i]]
                ys = [yy for yy in ys if lo <= yy and yy + LC <= hi] or \
                    [min(ys, key=lambda yy: abs(yy + LC // 2 - (lo + hi) // 2))]
            for yy in ys:
                ly.box("mcon", sx - 85, yy, sx + 85, yy + LC)
            s0, s1 = ys[0] - 60, ys[-1] + LC + 60
            if not (win and strips[i] in win):
                s0, s1 = min(s0, y0), max(s1, self.y1)
            if stub and strips[i] in stub:
                a, b = stub[strips[i]]
                s0, s1 = min(s0, a), max(s1, b)
            ly.box("m1", sx - STUB // 2, s0, sx + STUB // 2, s1)

    def strip_x(self, net):
        return [x for x, n in zip(self.sx, self.strips) if n == net]

    def bus(self, net, y, x_from=None, x_to=None):
        """a metal-2 bus at y with a via on each strip of the net; it spans the
        strips and reaches out to x_from / x_to"""
        xs = self.strip_x(net)
        for x in xs:
            via1(self.ly, x, y)
        a = min(xs + ([x_from] if x_from is not None else []))
        b = max(xs + ([x_to] if x_to is not None else []))
        self.ly.box("m2", a - 160, y - TRACK // 2, b + 160, y + TRACK // 2)
        return a, b


def alt(nf, a, b):
    """strips of an nf-finger device: a, b, a, b, ..."""
    return [a if i % 2 == 0 else b for i in range(nf + 1)]




def tap(ly, x0, y0, x1, y1, ntap):
    """a tap strip with licons, li1, mcons and metal 1 along its length"""
    ly.box("tap", x0, y0, x1, y1)
    ly.box("nsdm" if ntap else "psdm", x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    if ntap:
        ly.box("nwell", x0 - 180, y0 - 180, x1 + 180, y1 + 180)
    vert = (y1 - y0) >= (x1 - x0)
    c = g((x0 + x1) // 2) if vert else g((y0 + y1) // 2)
    lcs, mcs = contacts(*((y0, y1) if vert else (x0, x1)))

    def along(p0, p1, half):
        """a box from p0 to p1 along the strip, half wide either side of its centre line"""
        return (c - half, p0, c + half, p1) if vert else (p0, c - half, p1, c + half)
    for p in lcs:
        ly.box("licon", *along(p, p + LC, 85))
    ly.box("li", *along(lcs[0] - 80, lcs[-1] + LC + 80, 85))
    for p in mcs:
        ly.box("mcon", *along(p, p + LC, 85))
    ly.box("m1", *along(mcs[0] - 60, mcs[-1] + LC + 60, 130))
    return c


def m2(ly, x0, y0, x1, y1, w=TRACK):
    """a metal-2 wire from (x0, y0) to (x1, y1), horizontal or vertical"""
    h = w // 2
    ly.box("m2", min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def m3(ly, x0, y0, x1, y1, w=M3W):
    h = w // 2
    ly.box("m3", min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def m1(ly, x0, y0, x1, y1, w=320):
    h = w // 2
    ly.box("m1", min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


# ---- the stage tile, in the first tile's own coordinates: x from its outer edge
# (0) to the centre channel, y from the centre row (0) outwards.
# Columns on the outer side (metal 3): the shared lines, then vss, idac and vdd
# (idac between the two supplies).
TRUNKS = ["gd4", "gd3", "gd2", "gd1", "gd0", "gt4", "gt3", "gt2", "gt1", "gt0",
          "vcas", "vss", "idac", "vdd"]
TX0 = 900
XT = {n: TX0 + i * M3P for i, n in enumerate(TRUNKS)}
PX0 = 12000                      # the pieces' left end
UNIT = 10                        # the LSB: 10 mirror fingers a cell
PIECE = 4 * UNIT                 # the 8- and 16-LSB legs come in pieces of 4 LSB
FLOOR = 28                       # the floor unit's fingers
PW = PIECE * 2 * (150 + SD) + SD    # a piece's switch diffusion (35.49 um)
PEND = PX0 + PW
# inner side (metal 3): the 8- and 16-LSB legs' drain jumpers, vbp_vi, the tail rail
XJ = {"m3": PEND + 1830, "m4": PEND + 2530}
XVBP = PEND + 3230
XTR = PEND + 3930
XEDGE = PEND + 4330
HALF = 300                       # half the gap between the two tile columns
# core rows
PAIR_Y = 2000                    # input pair diffusion (4 um fingers)
TY, TX_ = 6600, 7400             # output tracks: the A side's drain net, the B side's
NY, NX = 8200, 9000              # the loads' own tracks for the same two nets
# (0.5 um between the two nets' tracks: their coupling is differential, so counts twice)
LEVEL_A, LEVEL_B = 900, 1475     # the stage wires that cross to the next tile's gates
NM_Y = 9600                      # loads and latch diffusion
VSS_Y = 11600                    # core vss track
PTAP_Y = 15100
ROW0 = 16200                     # first leg row
ROWP = 6200                      # leg row pitch
ROWS = ["floor", "b0", "b1", "b2", "b4", "b3", "b4", "b4", "b3", "b4"]
NBIT = {"b0": UNIT, "b1": 2 * UNIT, "b2": PIECE, "b3": PIECE, "b4": PIECE}
CORE_C = PEND - 5890             # the core's centre line


def leg_row(ly, r, kind):
    """one piece row; returns nothing: its lines end on the columns"""
    yb = ROW0 + r * ROWP          # gt bar bottom
    sy = yb + BAR_OFF + BAR_H     # switch diffusion
    st = sy + 1500
    my = st + 1050                # mirror diffusion
    mt_lo, mt_hi = st + 350, st + 850
    # metal 1 on each strip only next to its own line (tail and vss low and high in
    # the switch row, the legs' drains at the row's inner edges): the tail and the
    # legs' drains do not run side by side on metal 1
    swin = {"t": (sy, sy + 700), "vss": (sy + 800, sy + 1500), "m": (sy + 800, sy + 1500),
            "mf": (sy + 800, sy + 1500)}
    mwin = {"vdd": (my + 600, my + 1400), "m": (my, my + 700), "mf": (my, my + 700)}
    if kind == "floor":
        sw = Island(ly, PX0, sy, 150, 1500, alt(FLOOR, "t", "mf"), [("vcas", "b")] * FLOOR, True,
                    cend="l", stub={"mf": (sy + 800, mt_lo + 160)}, win=swin)
        mi = Island(ly, PX0, my, 300, 2000, alt(FLOOR, "vdd", "mf"), [("idac", "t")] * FLOOR, True,
                    cend="l", stub={"mf": (mt_hi - 160, my + 700)}, win=mwin)
        v = Island(ly, sw.x1 + 1200, sy, 300, 2000, alt(12, "vdd", "t"), [("vbp_vi", "b")] * 12,
                   True, cend="r", win={"t": (sy, sy + 700), "vdd": (sy + 900, sy + 2000)})
        mnet = "mf"
        v.bus("t", sy + 300)
        v.bus("vdd", sy + 1200, x_from=XT["vdd"])
        via2(ly, XT["vdd"], sy + 1200)
        _, cx, cy = v.bar["b"]
        via1(ly, cx, cy)
        m2(ly, cx, cy, XVBP, cy)
        via2(ly, XVBP, cy)
        t_end = XTR
        sw.bus("t", sy + 300, x_to=t_end)
    else:
        n = NBIT[kind]
        j = kind[1]
        strips = [["t", "m", "vss", "m"][i % 4] for i in range(2 * n + 1)]
        gates = [("gt" + j, "b") if i % 4 in (0, 3) else ("gd" + j, "t") for i in range(2 * n)]
        sw = Island(ly, PX0, sy, 150, 1500, strips, gates, True, cend="l",
                    stub={"m": (sy + 800, mt_lo + 160)}, win=swin)
        mx = PX0 + ((sw.x1 - PX0) - (n * 590 + SD)) // 2
        mx = g(mx)
        mi = Island(ly, mx, my, 300, 2000, alt(n, "vdd", "m"), [("idac", "t")] * n, True,
                    cend="l", stub={"m": (mt_hi - 160, my + 700)}, win=mwin)
        mnet = "m"
        sw.bus("t", sy + 300, x_to=XTR)
        sw.bus("vss", sy + 1200, x_from=XT["vss"])
        via2(ly, XT["vss"], sy + 1200)
        _, cx, cy = sw.bar["t"]
        via1(ly, cx, cy)
        m2(ly, XT["gd" + j], cy, cx, cy)
        via2(ly, XT["gd" + j], cy)
    via2(ly, XTR, sy + 300)
    # the leg's drain: two tracks, one for each island's vias, joined
    a, b = sw.bus(mnet, mt_lo)
    c, d = mi.bus(mnet, mt_hi)
    ly.box("m2", min(a, c) - 160, mt_lo, max(b, d) + 160, mt_hi)
    if kind in ("b3", "b4"):
        m2(ly, max(b, d), mt_hi, XJ["m" + kind[1]], mt_hi)
        via2(ly, XJ["m" + kind[1]], mt_hi)
    # switch-row bottom bar (gt or vcas) and the mirror's idac bar, to their columns
    net, cx, cy = sw.bar["b"]
    via1(ly, cx, cy)
    m2(ly, XT[net], cy, cx, cy)
    via2(ly, XT[net], cy)
    _, cx, cy = mi.bar["t"]
    via1(ly, cx, cy)
    m2(ly, XT["idac"], cy, cx, cy)
    via2(ly, XT["idac"], cy)
    # vdd: the mirror's sources, and an n-well tap at each end of the mirror
    lt = mi.x0 - 1000
    rt = mi.x1 + 500
    tap(ly, lt, my, lt + 500, my + 2000, True)
    tap(ly, rt, my, rt + 500, my + 2000, True)
    mi.bus("vdd", my + 1000, x_from=XT["vdd"], x_to=rt + 250)
    via1(ly, lt + 250, my + 1000)
    via1(ly, rt + 250, my + 1000)
    via2(ly, XT["vdd"], my + 1000)
    return yb


def core(ly):
    """input pair (own well on the tail), diode loads and latch; the A side
    (gate in_a, drain net on track TY) on the left, the B side on the right"""
    c = CORE_C
    pwin = {"t": (PAIR_Y, PAIR_Y + 900), "ya": (PAIR_Y + 3200, PAIR_Y + 4000),
            "xb": (PAIR_Y + 3200, PAIR_Y + 4000)}
    pa = Island(ly, c - 1000 - 5570, PAIR_Y, 150, 4000, alt(12, "t", "ya"), [("ina", "b")] * 12,
                True, cend="l", stub={"ya": (PAIR_Y + 3200, TY + 160)}, win=pwin)
    pb = Island(ly, c + 1000, PAIR_Y, 150, 4000, alt(12, "t", "xb"), [("inb", "b")] * 12,
                True, cend="r", stub={"xb": (PAIR_Y + 3200, TX_ + 160)}, win=pwin)
    # the tail well's taps at both ends, on the tail net
    t0 = tap(ly, pa.x0 - 1000, PAIR_Y, pa.x0 - 500, PAIR_Y + 4000, True)
    t1 = tap(ly, pb.x1 + 500, PAIR_Y, pb.x1 + 1000, PAIR_Y + 4000, True)
    pa.bus("t", PAIR_Y + 500, x_from=t0, x_to=pb.x0)
    ly.box("nwell", t0 - 430, PAIR_Y - 180, t1 + 430, PAIR_Y + 4180)
    pb.bus("t", PAIR_Y + 500, x_to=XTR)
    via1(ly, t0, PAIR_Y + 500)
    via1(ly, t1, PAIR_Y + 500)
    via2(ly, XTR, PAIR_Y + 500)
    ya = pa.bus("ya", TY)
    xb = pb.bus("xb", TX_)
    # loads (8 x 4 um) and latch (4 x 5 um): A side XNA (ya, ya), XNC (ya, gate xb);
    # B side XND (xb, gate ya), XNB (xb, xb); gate contacts between the pair's islands
    # or outside them, so that no gate line crosses a pair drain
    # the loads' drains land on their own tracks NY, NX (so no via of theirs meets one
    # of the pair's), joined to the pair's on metal 3 at the left end and mid-core
    nwin = {"vss": (VSS_Y - 450, VSS_Y + 450), "ya": (NM_Y, NM_Y + 700), "xb": (NM_Y, NM_Y + 700)}
    na = Island(ly, c - 7090, NM_Y, 150, 4000, alt(8, "vss", "ya"), [("ya", "b")] * 8, False,
                cend="l", stub={"ya": (NY - 160, NM_Y)}, win=nwin)
    nc = Island(ly, c - 480 - 350 - 2050, NM_Y, 150, 5000, alt(4, "vss", "ya"), [("xb", "b")] * 4,
                False, cend="r", stub={"ya": (NY - 160, NM_Y)}, win=nwin)
    nd = Island(ly, c + 480 + 350, NM_Y, 150, 5000, alt(4, "vss", "xb"), [("ya", "b")] * 4,
                False, cend="l", stub={"xb": (NX - 160, NM_Y)}, win=nwin)
    nb = Island(ly, c + 7090 - 3810, NM_Y, 150, 4000, alt(8, "vss", "xb"), [("xb", "b")] * 8,
                False, cend="r", stub={"xb": (NX - 160, NM_Y)}, win=nwin)
    for isl, net in ((na, "ya"), (nc, "ya"), (nd, "xb"), (nb, "xb")):
        isl.bus(net, NY if net == "ya" else NX)
    for isl in (na, nc, nd, nb):
        net, cx, cy = isl.bar["b"]
        ty = NY if net == "ya" else NX
        m1(ly, cx, ty, cx, cy)
        via1(ly, cx, ty)
    m2(ly, c - 7800, NY, c + 640, NY)
    m2(ly, c - 640, NX, c + 7440, NX)
    m2(ly, c - 7800, TY, XJ["m4"], TY)
    m2(ly, pa.x0 - 350, TX_, XJ["m3"], TX_)
    for x, a, b in ((c - 7800, TY, NY), (c, TX_, NX)):
        via2(ly, x, a)
        via2(ly, x, b)
        m3(ly, x, a, x, b)
    # vss: the sources, and a substrate tap strip above the core
    for isl in (na, nc, nd, nb):
        isl.bus("vss", VSS_Y)
    m2(ly, XT["vss"], VSS_Y, nb.x1, VSS_Y)
    via2(ly, XT["vss"], VSS_Y)
    tap(ly, c - 8000, PTAP_Y, c + 7500, PTAP_Y + 500, False)
    for x in range(c - 7600, c + 7200, 2000):
        via1(ly, x, PTAP_Y + 250)
    m2(ly, XT["vss"], PTAP_Y + 250, c + 7200, PTAP_Y + 250)
    via2(ly, XT["vss"], PTAP_Y + 250)


def tile(ly):
    core(ly)
    for r, kind in enumerate(ROWS):
        leg_row(ly, r, kind)
    top = ROW0 + len(ROWS) * ROWP
    # the leg n-well as one region
    ly.box("nwell", PX0 - 1500, ROW0 + 200, XJ["m3"] - 300, top - 200)
    # the multi-row legs' drain jumpers span their rows; the tail rail reaches
    # the core (the shared columns are drawn for the whole square, columns())
    for k in ("m3", "m4"):
        ys = [ROW0 + r * ROWP + BAR_OFF + BAR_H + 1500 + 850 for r, kd in enumerate(ROWS) if kd == "b" + k[1]]
        m3(ly, XJ[k], min(ys), XJ[k], max(ys))
    m3(ly, XTR, PAIR_Y + 500, XTR, ROW0 + (len(ROWS) - 1) * ROWP + BAR_OFF + BAR_H + 300)


TOP = ROW0 + len(ROWS) * ROWP
LINKS = ["vbp_vi"] + TRUNKS          # the link lines below the square, top down
LINK_Y = {n: -(TOP + 600 + i * 600) for i, n in enumerate(LINKS)}
DRV_Y = -(TOP + 600 + len(LINKS) * 600 + 300)   # the driver strip's top
SHADOW = ("gd4", "gt4", "vcas")      # link lines doubled on metal 4 (1 um wide)


def gx(sx, lx):
    """global x of a tile-local x, for a tile of mirror sx"""
    return sx * (lx - XEDGE - HALF)


def stage_wires(ly):
    """the four stage-to-stage wires (global coordinates): tiles 1 and 3 cross the channel
    under the next pair, tiles 2 and 4 the centre row on metal 3."""
    xa, xb = CORE_C - 6920, CORE_C + 6920     # the pair's gate contacts (A, B side)
    for sy in (1, -1):
        # tile 1 (or 3): xb -> next tile's A gate at level A; ya -> B gate at level B
        sx = sy
        d1, d2 = gx(sx, XJ["m3"]), gx(sx, XJ["m4"])
        via2(ly, d1, sy * TX_)
        m3(ly, d1, sy * TX_, d1, sy * LEVEL_A)
        via2(ly, d1, sy * LEVEL_A)
        via2(ly, d2, sy * TY)
        m3(ly, d2, sy * TY, d2, sy * LEVEL_B)
        via2(ly, d2, sy * LEVEL_B)
        ta, tb = gx(-sx, xa), gx(-sx, xb)          # the next tile's contacts
        m2(ly, d1, sy * LEVEL_A, ta, sy * LEVEL_A)
        m1(ly, ta, sy * LEVEL_A, ta, sy * LEVEL_B)
        via1(ly, ta, sy * LEVEL_A)
        via1(ly, tb, sy * LEVEL_B)
        m2(ly, d2, sy * LEVEL_B, tb, sy * LEVEL_B)
        # tile 4 (or 2): ya and xb straight across the centre row
        sx = sy
        src_y = -sy
        for lx, net_y in ((xa, TY if sy == 1 else TX_), (xb, TX_ if sy == 1 else TY)):
            x = gx(sx, lx)
            via2(ly, x, src_y * net_y)
            m3(ly, x, src_y * net_y, x, sy * LEVEL_B)
            via1(ly, x, sy * LEVEL_B)
            via2(ly, x, sy * LEVEL_B)


def columns(ly):
    """the shared lines on metal 3 in each tile column, joined by the link lines"""
    for sx in (1, -1):
        for n, lx in XT.items():
            x = gx(sx, lx)
            m3(ly, x, LINK_Y[n], x, TOP)
            via2(ly, x, LINK_Y[n])
        x = gx(sx, XVBP)
        m3(ly, x, LINK_Y["vbp_vi"], x, TOP)
        via2(ly, x, LINK_Y["vbp_vi"])
    for n, y in LINK_Y.items():
        a = gx(1, XVBP if n == "vbp_vi" else XT[n])
        m2(ly, a, y, -a, y)
        if n in SHADOW:
            ly.box("m4", a - 200, y - 500, -a + 200, y + 500)
            for x in (a, -a):
                ly.box("via3", x - 100, y - 100, x + 100, y + 100)
    ly.label("m2", "vbp_vi", 0, LINK_Y["vbp_vi"])
    ly.label("m2", "idac", 0, LINK_Y["idac"])
    ly.label("m3", "vdd", gx(1, XT["vdd"]), TOP - 400, w=400)
    ly.label("m3", "vss", gx(1, XT["vss"]), TOP - 400, w=400)


def build():
    ly = Layout()
    tiles = {1: (1, 1), 2: (-1, 1), 3: (-1, -1), 4: (1, -1)}
    for k, (sx, sy) in tiles.items():
        ly.tf = (sx, sy, -sx * (XEDGE + HALF), 0)
        tile(ly)
    ly.tf = (1, 1, 0, 0)
    stage_wires(ly)
    columns(ly)
    # the ring's outputs: tile 4's drain tracks (A side op, B side on)
    ly.label("m2", "op", gx(1, CORE_C - 3000), -TY)
    ly.label("m2", "on", gx(1, CORE_C + 3000), -TX_)
    drivers(ly)
    return ly


# ---- the driver strip (its own coordinates: x global, y down from DRV_Y)
U = {"vdd": -600, "gt": -1200, "gd": -1800, "bn": -2400, "vq": -1200, "vcas": -1800}
P_TOP = -3000                    # PMOS row: diffusion top
M = {"b": -8200, "bn": -8800, "idac": -8200, "vcasg": -8200, "vq": -8800}
N_TOP = -9500                    # NMOS row: diffusion top
LT = {"gt": -12100, "gd": -12700, "bn": -13300, "vq": -12100, "vcas": -14000, "vss": -14750}
VCAS_W = 600                     # the vcas rail under the NMOS row
VSS_W = 500                      # the vss rail
PTAP = -15400                    # the substrate tap strip's centre line
S_TOP = -16000                   # the sink band: XMC's diffusion top
VS_Y = -17000                    # XMC's vcas track
C_TOP = -19630                   # XCC's diffusion top (its gate bar 0.21 um under XMC's)
XM0 = -4050                      # XMC's left end, under bit 4's gt column
X_VDD, X_VSS = -41000, -39800    # the strip's supply risers
X_DRV = -39000                   # the first bit group's left end
# bit k: (XINk, XIPk, XGTNk and XGDNk, XGTPk and XGDPk) as (w, nf), nm
BITS = [((1000, 1), (2000, 1), (2000, 1), (500, 1)),
        ((1000, 1), (2000, 1), (4000, 2), (500, 1)),
        ((2000, 1), (4000, 2), (8000, 4), (1000, 1)),
        ((2000, 1), (4000, 2), (16000, 8), (2000, 1)),
        ((4000, 2), (8000, 4), (32000, 16), (4000, 2))]
MIM = 22000                      # XCK: capm 22 x 22 um


def col_dev(ly, x0, top, l, w, nf, strips, gate, pmos, tracks, side, bar_m1=False):
    """a device of the strip (w a finger's width): stubs to its row's tracks, its gate
    contact on the left end"""
    y0 = top - w
    tr = {n: tracks[n] for n in set(strips)}
    if pmos:
        stub = {n: (y0, tr[n] + 160) for n in tr}
    else:
        stub = {n: ((PTAP if n == "vss" else tr[n]) - 160, top) for n in tr}
    isl = Island(ly, x0, y0, l, w, strips, [(gate, side)] * nf, pmos, cend="l", stub=stub,
                 bar_m1=bar_m1)
    for n, y in tr.items():
        for x in isl.strip_x(n):
            via1(ly, x, y)
    return isl


def seg(ly, y, a, b, w=TRACK):
    """a metal-2 track segment at y from a to b (edges)"""
    ly.box("m2", a, y - w // 2, b, y + w // 2)


def riser(ly, x, ys, top=None, wide=True):
    """a metal-3 riser at x with vias onto the tracks at ys, up to a link line"""
    ys = list(ys) + ([top] if top is not None else [])
    for y in ys:
        (via2w if wide else via2)(ly, x, y)
    m3(ly, x, min(ys), x, max(ys), w=800 if wide else M3W)


def group(ly, x, j):
    """bit j's drivers from x in three columns, a column's two gates on one metal-1 line;
    returns the group's right end"""
    (inw, innf), (ipw, ipnf), (nw, nnf), (pw, pnf) = BITS[j]
    cols = (((ipw, ipnf, ("vdd", "bn")), (inw, innf, ("vss", "bn")), "b"),
            ((pw, pnf, ("vdd", "gt")), (nw, nnf, ("vcas", "gt")), "b"),
            ((pw, pnf, ("vdd", "gd")), (nw, nnf, ("vcas", "gd")), "bn"))
    cur, mids = x, []
    for (pw_, pnf_, pn), (nw_, nnf_, nn), gate in cols:
        x0 = cur + 520
        p = col_dev(ly, x0, P_TOP, 150, pw_ // pnf_, pnf_, alt(pnf_, *pn), gate, True, U, "b")
        n = col_dev(ly, x0, N_TOP, 150, nw_ // nnf_, nnf_, alt(nnf_, *nn), gate, False, LT, "t",
                    bar_m1=True)
        _, cx, cpy = p.bar["b"]
        _, _, cny = n.bar["t"]
        m1(ly, cx, cpy, cx, cny)
        via1(ly, cx, M[gate])
        end = max(p.x1, n.x1)
        mids.append(g((x0 + end) // 2))
        cur = end + 380
    # the n-well tap after the last column's PMOS
    t0 = p.x1 + 400
    c = tap(ly, t0, P_TOP - 2000, t0 + 500, P_TOP, True)
    m1(ly, c, P_TOP - 400, c, U["vdd"])
    via1(ly, c, U["vdd"])
    end = max(end, t0 + 500)
    for y in (U["gt"], U["gd"], U["bn"], M["b"], M["bn"], LT["gt"], LT["gd"], LT["bn"]):
        seg(ly, y, x + 10, end + 15)
    # b_n joins its tracks; gt and gd rise to their link lines, gt also down to XCC's gate
    xb, xt, xd = mids
    riser(ly, xb, (U["bn"], M["bn"], LT["bn"]), wide=False)
    for xx, net in ((xt, "gt"), (xd, "gd")):
        name = net + str(j)
        riser(ly, xx, (U[net], LT[net]), LINK_Y[name] - DRV_Y)
        if name in SHADOW:
            via3w(ly, xx, LINK_Y[name] - DRV_Y)
    jumper(ly, xt)
    ly.label("m2", "b%d" % j, mids[0], M["b"])
    return end + 380


def jumper(ly, x):
    """vcas from its rail down to XCC's gate bar (and XMC's vcas track where it passes)"""
    yb = C_TOP + BAR_OFF + BAR_H // 2
    via1(ly, x, yb)
    riser(ly, x, (LT["vcas"], yb) + ((VS_Y,) if XM0 < x < XM0 + 44000 else ()))


def drivers(ly):
    """the strip below the square: the bit groups, the vcas generator, the sink XMC under
    bit 4's drivers and XCC along the bottom"""
    ly.tf = (1, 1, 0, DRV_Y)
    x = X_DRV
    for j in range(5):
        x = group(ly, x, j)
    # ---- the vcas generator: column A, XCM (idac copy) over XMD (sink bias diode)
    xa = x + 520
    cm = col_dev(ly, xa, P_TOP, 300, 2000, 2, alt(2, "vdd", "vq"), "idac", True, U, "b")
    md = col_dev(ly, xa, N_TOP, 150, 2000, 4, alt(4, "vss", "vq"), "vq", False, LT, "t")
    xb = max(cm.x1, md.x1) + 900
    # XCB (the diode): 25 fingers over 25 on one gate bar; the lower row's strips join
    # the upper row's on metal 1 across the bar
    cb = col_dev(ly, xb, P_TOP, 1000, 4000, 25, alt(25, "vdd", "vcas"), "vcas", True, U, "b")
    yl = P_TOP - 4000 - 2 * BAR_OFF - BAR_H        # the lower row's diffusion top
    Island(ly, xb, yl - 4000, 1000, 4000, alt(25, "vdd", "vcas"), [("vcas", "t")] * 25, True,
           cend="l", stub={n: (yl - 4000, P_TOP - 4000) for n in ("vdd", "vcas")})
    # gate contacts to their tracks
    for isl, side, net in ((cm, "b", "idac"), (md, "t", "vq"), (cb, "b", "vcasg")):
        _, cx, cy = isl.bar[side]
        m1(ly, cx, cy, cx, M[net])
        via1(ly, cx, M[net])
    # risers over column A and XCB: idac, vq, vcas
    xi, xv, xc = xa + 300, xa + 1000, xb + 1600
    riser(ly, xi, (M["idac"],), LINK_Y["idac"] - DRV_Y, wide=False)
    riser(ly, xv, (U["vq"], M["vq"], LT["vq"]), wide=False)
    yb = C_TOP + BAR_OFF + BAR_H // 2
    via1(ly, xc, yb)
    riser(ly, xc, (yb, VS_Y, LT["vcas"], M["vcasg"], U["vcas"]), LINK_Y["vcas"] - DRV_Y)
    via3w(ly, xc, LINK_Y["vcas"] - DRV_Y)
    seg(ly, M["idac"], cm.bar["b"][1] - 160, xi + 185)
    seg(ly, M["vq"], md.bar["t"][1] - 160, xv + 185)
    seg(ly, M["vcasg"], cb.bar["b"][1] - 160, xc + 385)
    seg(ly, U["vq"], cm.strip_x("vq")[0] - 160, xv + 185)
    seg(ly, U["vcas"], xc - 385, cb.strip_x("vcas")[-1] + 160)
    # the n-well tap after XCB, both rows high; XRG's gate (vdd) from its foot
    t0 = cb.x1 + 400
    c = tap(ly, t0, yl - 4000, t0 + 500, P_TOP, True)
    m1(ly, c, P_TOP - 400, c, U["vdd"])
    via1(ly, c, U["vdd"])
    # an n-well tap along XCB's top (latch-up: every p-diffusion within 15 um of one),
    # joined to vdd where XCB's vdd stubs cross it
    ty = P_TOP + 300
    ly.box("tap", cb.x0, ty, t0 + 500, ty + 410)
    ly.box("nsdm", cb.x0 - 125, ty - 125, t0 + 625, ty + 535)
    ly.box("nwell", cb.x0 - 180, ty - 180, t0 + 680, ty + 590)
    lcs, _ = contacts(cb.x0, cb.x1)
    for x in lcs:
        ly.box("licon", x, ty + 120, x + LC, ty + 290)
    ly.box("li", cb.x0 + 50, ty + 120, cb.x1 - 50, ty + 290)
    for x in cb.strip_x("vdd"):
        ly.box("mcon", x - 85, ty + 120, x + 85, ty + 290)
    xe = t0 + 500
    # ---- the sink band under the substrate tap: XMC (100 fingers) from bit 4's gt
    # column on, its sources up to the tap and the vss rail, its drains down to XCC's
    # gate bar and on a vcas track with jumpers to the vcas rail; XRG beside it
    mc = Island(ly, XM0, S_TOP - 2000, 150, 2000, alt(100, "vss", "vcas"), [("gq", "b")] * 100,
                False, cend="r", stub={"vss": (S_TOP - 2000, LT["vss"] + 160),
                                       "vcas": (yb - 100, S_TOP)})
    for xx in mc.strip_x("vss"):
        if not md.x0 - 300 < xx < md.x1 + 300:    # XMD's own vias there
            via1(ly, xx, LT["vss"])
    for xx in mc.strip_x("vcas"):
        via1(ly, xx, VS_Y)
    seg(ly, VS_Y, mc.strip_x("vcas")[0] - 160, mc.strip_x("vcas")[-1] + 160, w=VCAS_W)
    for xx in (XM0 + 1450, XM0 + 5850, XM0 + 8650, XM0 + 12250, XM0 + 15650, XM0 + 18650):
        riser(ly, xx, (LT["vcas"], VS_Y))
    # gq: metal 2 along the gate bar, a via at every inner source strip
    _, gcx, gcy = mc.bar["b"]
    for xx in mc.strip_x("vss")[1:]:
        ly.box("mcon", xx - 85, gcy - 85, xx + 85, gcy + 85)
        via1(ly, xx, gcy)
    via1(ly, gcx, gcy)
    rg = Island(ly, mc.x1 + 1160, S_TOP - 420, 1000, 420, ["gq", "vq"], [("vdd", "b")], False,
                cend="r")
    xq, xr = rg.strip_x("gq")[0], rg.strip_x("vq")[0]
    yr = S_TOP - 210
    seg(ly, gcy, mc.strip_x("vss")[1] - 160, xq + 150)
    m2(ly, xq, gcy, xq, yr)
    via1(ly, xq, yr)
    seg(ly, LT["vq"], md.strip_x("vq")[0] - 160, xr + 150)
    m2(ly, xr, LT["vq"], xr, yr)
    via1(ly, xr, yr)
    _, rcx, rcy = rg.bar["b"]
    m1(ly, c, yl - 3800, c, rcy)
    m1(ly, c, rcy, rcx, rcy)
    # XCK: capm over XCB; its bottom plate (metal 3, gq) reaches down past the sink
    # band and takes gq's via2 at its right edge; its top plate (metal 4, vcas) rises
    # to the vcas link line's metal 4
    k1 = xq - 845
    k0 = k1 - MIM
    kt = -1000
    kb = kt - MIM
    via2(ly, k1 + 300, gcy)
    ly.box("capm", k0, kb, k1, kt)
    ly.box("m3", k0 - 500, kb - 300, k1 + 500, kt + 300)
    ly.box("m4", k0 + 200, kb + 200, k1 - 200, kt - 200)
    for vx in range(k0 + 500, k1 - 500 - 200 + 1, 800):
        for vy in range(kb + 500, kt - 500 - 200 + 1, 800):
            ly.box("via3", vx, vy, vx + 200, vy + 200)
    km = g((k0 + k1) // 2)
    ly.box("m4", km - 1000, kt - 200, km + 1000, LINK_Y["vcas"] - DRV_Y + 500)
    # rails along the strip: vdd, vcas, vss; the PMOS row's well; the substrate tap
    seg(ly, U["vdd"], X_VDD - 400, xe)
    seg(ly, LT["vcas"], X_DRV, xc + 400, w=VCAS_W)
    seg(ly, LT["vss"], X_VSS - 400, mc.x1, w=VSS_W)
    ly.box("nwell", X_DRV, P_TOP - 4000 - 180, xe + 180, P_TOP + 180)
    tap(ly, X_VSS - 400, PTAP - 250, mc.x1 + 300, PTAP + 250, False)
    riser(ly, X_VSS, (LT["vss"],), LINK_Y["vss"] - DRV_Y)
    # the vcas capacitor XCC: 10 fingers of 10/10, gate on vcas (metal 1 along its bar,
    # the jumpers, XMC's drains), the rest on vdd; an n-well tap along its foot
    cx0 = -(10 * 10290 + SD) // 2
    cc = Island(ly, cx0, C_TOP - 10000, 10000, 10000, ["vdd"] * 11, [("vcas", "t")] * 10, True,
                cend="l", stub={"vdd": (C_TOP - 11000, C_TOP)}, bar_m1=True)
    tap(ly, cc.x0, C_TOP - 11200, cc.x1, C_TOP - 10700, True)
    yv = C_TOP - 10440
    for x in cc.strip_x("vdd"):
        via1(ly, x, yv)
    seg(ly, yv, cc.x0 - 160, cc.x1 + 160)
    riser(ly, X_VDD, (yv, U["vdd"]), LINK_Y["vdd"] - DRV_Y)
    ly.tf = (1, 1, 0, 0)


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/zarin_ring.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly = build()
    ly.finish()
    ly.ly.write(out)
    print("wrote", out)
