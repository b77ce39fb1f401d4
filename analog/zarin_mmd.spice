* zarin_mmd -- multi-modulus divider, N = 16 + p0 + 2 p1 + 4 p2 + 8 p3 (N = 16..31).
* Thin level (not a listed cell): four zarin_div23 in the modular chain; decks
* .include it after the leaf.
*
* Ports: vdd vss fin p0 p1 p2 p3 rst fo
*   fin  rail-to-rail clock from the D2S (first cell: 1.1 x band 31 at Vctr = VDD,
*        2.2 GHz at ff in bench/div.sp)
*   p0   weight 1, on the first (fastest) cell; p1 weight 2; p2 weight 4; p3 weight 8
*   rst  1.8 V high holds every cell (a = 0, e = 0); the chain restarts after it falls
*   fo   feedback clock to the PFD: the last cell's modout (its e flip-flop output
*        through the modout inverter). One rising edge every N fin cycles, rail-to-rail.
*        It is high for one cycle of the last cell's input, i.e. for
*        8 + 4 p2 + 2 p1 + p0 fin cycles of the N: duty 50 % at N = 16, 48 % at N = 31,
*        33 % at N = 24 (least). Its rising edge follows a fin rising edge by the
*        ripple of four cells (a of cells 0..2, then e of cell 3).
*   The last cell's modin is tied high; its modout (fo) is also cell 2's modin.
*   The first cell's modout (mo0) and the last cell's fo (f4) are left unloaded.
.subckt zarin_mmd vdd vss fin p0 p1 p2 p3 rst fo
*   vdd vss fin modin p  rst fo modout
Xd0 vdd vss fin m1    p0 rst f1 mo0    zarin_div23
Xd1 vdd vss f1  m2    p1 rst f2 m1     zarin_div23
Xd2 vdd vss f2  fo    p2 rst f3 m2     zarin_div23
Xd3 vdd vss f3  vdd   p3 rst f4 fo     zarin_div23
.ends zarin_mmd
