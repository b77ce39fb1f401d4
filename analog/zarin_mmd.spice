* zarin_mmd: multi-modulus divider, N = 16 + p0 + 2 p1 + 4 p2 + 8 p3: four zarin_div23 in
* the modular chain, the last cell's modin tied high and its modout the output. A thin
* level, not a listed cell: decks .include it after the leaf.
.subckt zarin_mmd vdd vss fin p0 p1 p2 p3 rst fo
*   vdd vss fin modin p  rst fo modout
Xd0 vdd vss fin m1    p0 rst f1 mo0    zarin_div23
Xd1 vdd vss f1  m2    p1 rst f2 m1     zarin_div23
Xd2 vdd vss f2  fo    p2 rst f3 m2     zarin_div23
Xd3 vdd vss f3  vdd   p3 rst f4 fo     zarin_div23
.ends zarin_mmd
