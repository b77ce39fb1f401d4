"""zarin_ring layout: the ring core of ZARIN drawn with klayout.db.

Run:  $PYTHON_EXE layout/zarin_ring.py [OUT.gds]   (default build/layout/zarin_ring.gds)

It draws the schematic analog/zarin_ring.spice device for device (every finger
of every device, the same W, L and nf), flat in one top cell, on SKY130.

Floorplan (the reasons):
- Four stage tiles in a 2 x 2 square, in ring order round the centre
  (1 top left, 2 top right, 3 bottom right, 4 bottom left), each tile a mirror
  image of the first. Each tile's core (input pair, diode loads, latch) sits at
  its corner next to the centre, so the four stage-to-stage wires are short and
  alike (each crosses either the centre channel or the centre row once).
- Each tile's tail devices stack away from the centre in piece rows: a band
  leg piece is its mirror (L = 0.3, 2 um fingers) above its two steering
  switches, drawn as one diffusion whose middle strips are the mirror's drain:
  t | gt | m | gd | vss | gd | m | gt | t ..., so the tail switch and the dump
  switch share the leg's drain node and only the tail switches' drains sit on
  the tail. The 16- and 8-LSB legs come in 40-finger pieces, their rows
  interleaved (b4 b3 b4 b4 b3 b4) so that the two large legs share one
  centroid. Every row's gate bars end on the tile's outer side, one bar
  contact a row for each of its gate lines.
- Metal 1 sits on each source or drain strip only where the strip meets its
  own line (li1 carries the rest of the strip), and the two output nets'
  tracks of a cell are 0.5 um apart: drain and source stubs running side by
  side over every finger put 31 fF on each ring node in a first drawing
  (docs/failures/ring-extracted-band-top.md); now 18-21 fF.
- The lines shared by the four tiles (the band bits' switch gates gt0..4 and
  gd0..4, the cascode bias vcas, the iDAC gate line idac, vss and vdd) run on
  metal 3 along each tile column's outer side, where every row's gate bars
  end, and are joined across by metal-2 link lines below the square. The
  inner side, next to the centre, holds what stays in a tile or is near the
  core: the multi-row legs' drain jumpers, the V-to-I gate line vbp_vi and
  each tile's tail rail t_k, which runs down to its input pair; so the
  channel between the tile columns stays narrow and the stage wires that
  cross it short.
- The vcas generator, its 8 pF MOS capacitor and the bit drivers sit in a
  strip below the square, at the foot of the channel.
- The input pair of each tile has its own n-well on the tail (bulk = tail, as
  in the schematic), 1.27 um or more from the vdd well.
Wiring: li1 and metal 1 within devices, metal 2 along rows, metal 3 across
rows. Ports are labelled on metal in the top cell.
"""
import os
import sys

import klayout.db as kdb

# ---- layers (SKY130 GDS numbers)
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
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
    """strips: the net of each source/drain strip (nf + 1 of them, left to right);
    gates: (net, side) per finger, side 'b' or 't' for the gate bar below or above;
    a bar's contact (licon, li, mcon, metal 1, via) sits past the island's end
    given by cend ('l' or 'r')."""

    def __init__(self, ly, x0, y0, l, w, strips, gates, pmos, cend="r", stub=None, win=None):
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
# Columns on the outer side (metal 3): the shared lines, then vss and vdd.
TRUNKS = ["gd4", "gd3", "gd2", "gd1", "gd0", "gt4", "gt3", "gt2", "gt1", "gt0",
          "vcas", "idac", "vss", "vdd"]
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
DRV_Y = -(TOP + 600 + len(LINKS) * 600 + 300)   # the driver block's top


def gx(sx, lx):
    """global x of a tile-local x, for a tile of mirror sx"""
    return sx * (lx - XEDGE - HALF)


def stage_wires(ly):
    """the four stage-to-stage wires (global coordinates). Tiles 1 and 3 send
    theirs across the channel at the levels A and B under the next pair; tiles
    2 and 4 send theirs across the centre row on metal 3, down (or up) to the
    next pair's gate contacts."""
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


# ---- the driver block (its own coordinates: x global, y down from DRV_Y)
U = {"vdd": -600, "gt": -1200, "gd": -1800, "bn": -2400, "vcm": -1200, "vcas": -1800}
P_TOP = -3000                    # PMOS row: diffusion top
M = {"b": -8200, "bn": -8800, "idac": -8200, "vcasg": -8200, "vcm": -8800}
N_TOP = -9500                    # NMOS row: diffusion top
LT = {"gt": -12100, "gd": -12700, "bn": -13300, "vcm": -12100, "vcas": -13900, "vss": -14500}
C_TOP = -17500                   # the vcas capacitor's diffusion top
GW = 7600                        # a bit's group width


def col_dev(ly, x0, top, l, w, nf, strips, gate, pmos, tracks, side):
    """a device of the driver block: stubs to its row's tracks (up for PMOS, down
    for NMOS), its gate contact on the left end"""
    y0 = top - w
    tr = {n: tracks[n] for n in set(strips)}
    if pmos:
        stub = {n: (y0, tr[n] + 160) for n in tr}
    else:
        stub = {n: (tr[n] - 160, top) for n in tr}
    isl = Island(ly, x0, y0, l, w, strips, [(gate, side)] * nf, pmos, cend="l", stub=stub)
    for n, y in tr.items():
        for x in isl.strip_x(n):
            via1(ly, x, y)
    return isl


def drivers(ly):
    """the strip below the square: a group of three columns a band bit (XIP/XIN,
    XGTP/XGTN, XGDP/XGDN: the PMOS row above, the NMOS row below, the two gates
    of a column on one metal-1 line, every net on its row's tracks), then the
    vcas generator, and the vcas capacitor XCC along the bottom"""
    ly.tf = (1, 1, 0, DRV_Y)
    gx0 = -27000
    for j in range(5):
        x = gx0 + j * GW
        b = "b%d" % j
        for i, (ps, ns, gate) in enumerate(((["vdd", "bn"], ["vss", "bn"], "b"),
                                             (["vdd", "gt"], ["vcas", "gt"], "b"),
                                             (["vdd", "gd"], ["vcas", "gd"], "bn"))):
            x0 = x + 900 + i * 1600
            p = col_dev(ly, x0, P_TOP, 150, 2000, 1, ps, gate, True, U, "b")
            n = col_dev(ly, x0, N_TOP, 150, 1000, 1, ns, gate, False, LT, "t")
            _, cx, cpy = p.bar["b"]
            _, _, cny = n.bar["t"]
            m1(ly, cx, cpy, cx, cny)
            via1(ly, cx, M[gate])
        # this group's tracks
        for y in (U["gt"], U["gd"], U["bn"], M["b"], M["bn"], LT["gt"], LT["gd"], LT["bn"]):
            m2(ly, x + 300, y, x + GW - 500, y)
        # b_n, gt, gd join their tracks on metal 3; gt and gd rise to their link lines
        xb, xt, xd = x + 5600, x + 6300, x + 7000
        for y in (U["bn"], M["bn"], LT["bn"]):
            via2(ly, xb, y)
        m3(ly, xb, U["bn"], xb, LT["bn"])
        for xx, n in ((xt, "gt"), (xd, "gd")):
            via2(ly, xx, U[n])
            via2(ly, xx, LT[n])
            ly_link = LINK_Y[n + str(j)] - DRV_Y
            m3(ly, xx, LT[n], xx, ly_link)
            via2(ly, xx, ly_link)
        ly.label("m2", b, x + 1500, M["b"])
    # the vcas generator: XCM (idac copy), XCB (diode), XCN1/XCN2 (turn round)
    x = gx0 + 5 * GW + 300
    cm = col_dev(ly, x + 900, P_TOP, 300, 2000, 5, alt(5, "vdd", "vcm"), "idac", True, U, "b")
    cb = col_dev(ly, x + 5000, P_TOP, 1000, 4000, 5, alt(5, "vdd", "vcas"), "vcas", True, U, "b")
    n1 = col_dev(ly, x + 900, N_TOP, 1000, 2000, 5, alt(5, "vss", "vcm"), "vcm", False, LT, "t")
    n2 = col_dev(ly, x + 8700, N_TOP, 1000, 2000, 5, alt(5, "vss", "vcas"), "vcm", False, LT, "t")
    for isl, side, net in ((cm, "b", "idac"), (cb, "b", "vcasg"), (n1, "t", "vcm"), (n2, "t", "vcm")):
        _, cx, cy = isl.bar[side]
        m1(ly, cx, cy, cx, M[net])
        via1(ly, cx, M[net])
    m2(ly, cm.bar["b"][1], M["idac"], cm.bar["b"][1] + 600, M["idac"])
    m2(ly, cb.bar["b"][1] - 300, M["vcasg"], cb.bar["b"][1] + 300, M["vcasg"])
    m2(ly, n1.bar["t"][1], M["vcm"], n2.bar["t"][1] + 600, M["vcm"])
    m2(ly, cm.x0 - 200, U["vcm"], cm.x1 + 200, U["vcm"])
    m2(ly, cb.x0 - 200, U["vcas"], cb.x1 + 400, U["vcas"])
    m2(ly, n1.x0 - 200, LT["vcm"], n1.x1 + 200, LT["vcm"])
    xv = n1.x1 + 500              # vcm's metal-3 join, between XCN1 and XCN2's gate contact
    for y in (U["vcm"], M["vcm"], LT["vcm"]):
        m2(ly, min(xv, cm.x1), y, xv, y)
        via2(ly, xv, y)
    m3(ly, xv, U["vcm"], xv, LT["vcm"])
    # vcas: XCB's drains and gate, XCN2's drains, the capacitor's gate, the link line
    xc = cb.x1 + 400
    for y in (U["vcas"], LT["vcas"]):
        via2(ly, xc, y)
    m2(ly, cb.bar["b"][1], M["vcasg"], xc, M["vcasg"])
    via2(ly, xc, M["vcasg"])
    m3(ly, xc, LT["vcas"], xc, LINK_Y["vcas"] - DRV_Y)
    via2(ly, xc, LINK_Y["vcas"] - DRV_Y)
    # idac comes down from its link line
    xi = cm.bar["b"][1] + 600
    via2(ly, xi, M["idac"])
    m3(ly, xi, M["idac"], xi, LINK_Y["idac"] - DRV_Y)
    via2(ly, xi, LINK_Y["idac"] - DRV_Y)
    # rails of the block: vdd (upper), vcas and vss (lower), the whole width
    xe = n2.x1 + 1500
    m2(ly, gx0, U["vdd"], xe, U["vdd"])
    m2(ly, gx0, LT["vcas"], n2.x1, LT["vcas"])
    m2(ly, gx0, LT["vss"], xe, LT["vss"])
    # the PMOS row's well and taps; the NMOS row's substrate tap under vss
    ly.box("nwell", gx0 - 1200, P_TOP - 4000 - 180, xe, P_TOP + 180)
    for tx in [gx0 - 800, xe - 700] + [gx0 + j * GW + 5500 for j in range(5)] + [cb.x1 + 1000]:
        c = tap(ly, tx, P_TOP - 2000, tx + 500, P_TOP, True)
        m1(ly, c, P_TOP, c, U["vdd"])
        via1(ly, c, U["vdd"])
    tap(ly, gx0 + 200, LT["vss"] - 900, xe - 200, LT["vss"] - 400, False)
    for tx in [gx0 + j * GW + GW - 300 for j in range(5)]:
        m1(ly, tx, LT["vss"] - 650, tx, LT["vss"])
        via1(ly, tx, LT["vss"])
    # supplies up to their link lines
    for n, y in (("vdd", U["vdd"]), ("vss", LT["vss"])):
        xs = gx0 - 700 if n == "vdd" else gx0 - 1400
        m2(ly, xs, y, gx0, y)
        via2(ly, xs, y)
        m3(ly, xs, y, xs, LINK_Y[n] - DRV_Y)
        via2(ly, xs, LINK_Y[n] - DRV_Y)
    # the vcas capacitor XCC: 10 fingers of 10/10, gate on vcas, the rest on vdd
    cx0 = -(10 * 10290 + SD) // 2
    cc = Island(ly, cx0, C_TOP - 10000, 10000, 10000, ["vdd"] * 11, [("vcas", "t")] * 10, True,
                cend="l", stub={"vdd": (C_TOP - 11000, C_TOP)})
    # an n-well tap along the capacitor's foot (latch-up: every p-diffusion within 15 um)
    tap(ly, cc.x0, C_TOP - 11200, cc.x1, C_TOP - 10700, True)
    _, cx, cy = cc.bar["t"]
    m1(ly, cx, cy, cx, LT["vcas"])
    via1(ly, cx, LT["vcas"])
    m2(ly, cx, LT["vcas"], gx0, LT["vcas"])
    yv = C_TOP - 10600 + 160
    for x in cc.strip_x("vdd"):
        via1(ly, x, yv + 0)
    m2(ly, cc.x0 - 1500, yv, cc.x1, yv)
    tap(ly, cc.x0 - 1500, C_TOP - 10000, cc.x0 - 1000, C_TOP, True)
    via1(ly, cc.x0 - 1250, yv)
    m1(ly, cc.x0 - 1250, yv, cc.x0 - 1250, C_TOP - 9000)
    xs = cc.x0 - 2200
    m2(ly, xs, yv, cc.x0 - 1250, yv)
    via2(ly, xs, yv)
    m3(ly, xs, yv, xs, U["vdd"])
    via2(ly, xs, U["vdd"])
    m2(ly, xs, U["vdd"], gx0, U["vdd"])
    ly.tf = (1, 1, 0, 0)


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/zarin_ring.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly = build()
    ly.finish()
    ly.ly.write(out)
    print("wrote", out)
