* zarin_div23: TSPC divide-by-2/3 cell of the modular (Vaucher) chain. Two 9-device TSPC
* flip-flops (Yuan-Svensson) clocked by fin, a = fo and e = modout:
*   a+ = not(a) . not(e . p)     e+ = a . modin
* modin must settle within one fin period of this cell's own rising edge (a here, e in
* the next cell, back): the chain's critical path. N = 31 divides right to 2.5-2.6 GHz
* at tt, 1.9-2.0 at ss and 3.1-3.2 at ff, -40..85 C (scratch sweep; datasheet, section
* The divider); above, the first cell divides by 3 twice a period (N + 1).
* Reset (review R3) leaves every node static, clock or not: e = 0 in every cell, a = 0
* where modin is low and a = 1 in the last cell (modin tied high), the chain's state one
* fin cycle before a feedback edge, so the first FB edge comes on the first fin rising
* edge after a full low phase (restart_cycles = 1). Only the first cell's clock runs at
* the release: rst must fall about 0.2 ns before a fin rising edge to restart on it; a
* release 0.147 ns before it (tt, -40 C, 1.7 GHz) made the first fo edge 0.43 ns late,
* the count right (doc/failures/div23-restart-first-edge-late.md).
* Stage 1's fin PMOS sits next to x, so that the data PMOS cannot share charge onto it
* while fin is high (doc/failures/div23-stage1-charge-sharing.md).
* L = 0.15 (speed, not noise: the divider's jitter share is small).
* ad = as = 0.29 w, pd = ps = 2 (w + 0.29) (nf = 1).
.subckt zarin_div23 vdd vss fin modin p rst fo modout

* ---- flip-flop A (a = fo) ----
* stage 1: xa = not(ab . (eb + pb)) = a + e.p; NMOS 2-stack 0.84 pulls ~4 fF in ~20 ps
XMan1 xa ab an1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMan2 an1 eb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMan3 an1 pb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pull-up: ab || (eb - pb), then the fin PMOS next to xa; the 3-stack gets 2 um to
* charge xa within the 333 ps low phase at 1.5 GHz with margin
XMap1 ap0 ab vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMap2 ap1 eb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMap3 ap0 pb ap1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMap0 xa fin ap0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* stage 2: ya precharged while fin is low (the ra PMOS in series cuts it in reset);
* evaluation stack 1.5/1.5 discharges ya before stage 3 dips ab (TSPC output glitch)
XMap4 apr ra vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMap5 ya fin apr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMan4 ya xa an2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMan5 an2 fin vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* reset with modin low (cells 0..2): ra holds ya low (static, the precharge is cut);
* minimum width is enough
XMan6 ya ra vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 3: ab = not D; drives the fo inverter and stage 1 of both flip-flops (~8 fF)
XMap6 ab ya vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMan7 ab fin an3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMan8 an3 ya vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* reset with modin high (the last cell): ab held low (a = 1); ya stays precharged,
* since the cell's clock is low in reset, so nothing fights; minimum widths
XMan9 ab rst an4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMan10 an4 modin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- flip-flop E (e = modout) ----
* stage 1: xe = not(a . modin); 2-input NAND, fin PMOS next to xe
XMen1 xe fo en1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMen2 en1 modin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMep1 ep0 fo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMep2 ep0 modin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMep0 xe fin ep0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* stage 2: as in A, smaller: eb loads only the modout inverter and stage 1 of A
XMep4 epr rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMep5 ye fin epr vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMen4 ye xe en2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen5 en2 fin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen6 ye rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 3: eb = not D
XMep6 eb ye vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen7 eb fin en3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen8 en3 ye vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- outputs, reset gate and p inverter ----
* fo: clock of the next cell (8 fin gates ~ 20 fF); P/N = 2 for equal edges
XMop1 fo ab vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMon1 fo ab vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* modout: the last cell's modout is the feedback clock (PFD input and wire, ~20 fF):
* 4/2 gives ~95 ps 10-90 % into 20 fF (the first cut, 2/1, gave 160 ps); same power
XMop2 modout eb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMon2 modout eb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ra = rst . not(modin) = nor(rstb, modin): the reset of flip-flop A in cells 0..2.
* Static in reset; low whenever rst is low, so modin's toggling does not reach it.
* Minimum devices: they load modin with ~1.5 fF only.
XMrp1 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrn1 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrp2 rn1 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrp3 ra modin rn1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrn2 ra rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrn3 ra modin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pb = not p (static control, minimum inverter)
XMop3 pb p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMon3 pb p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends zarin_div23
