* zarin_v2i: degenerated V-to-I of ZARIN's VCO.
* A flipped voltage follower: XM1 (gate vctr) runs at the constant current Ib, so its
* source s = vctr - Vgs1 follows vctr; XM2 supplies what the degeneration resistor XR
* (s to vss) needs, I(XR) = s/R, and XM2 carries I(XR) - Ib. XM3 copies XM2 into the
* NMOS mirror XN1/XN2 at half scale: Iout = (s/R - Ib)/2 flows through the diode XPD
* at vbp_vi. Gm = 1/(2R) = 62 uS nominal; each ring tail mirrors XPD 2.5x.
* Cascodes XC2/XC3 (gate vcs) hold XM2 and XM3 at the same drain voltage, so the copy
* does not drift with s (DIBL of short PMOS).
* s follows vctr with unit slope (XM1 has no body effect: its p-well is its source);
* Iout grows with vctr.
* ib_v2i: 20 uA sunk by zarin_bias from the diode XPB; 0.42/16 of it is Ib (0.5 uA).
* en high = on. en low: XR's foot opens, d and vbp_vi are pulled to vdd, Iout = 0.
* Geometry rule: see zarin_ring (0.29 um strips).
.subckt zarin_v2i vdd vss en vctr ib_v2i vbp_vi
XPB ib_v2i ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9  $ bias diode, 20 uA
XPI d ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1  $ Ib = 0.5 uA into d
XM1 d vctr s s sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40 ad=11.6 as=12.18 pd=11.6 ps=16.18  $ follower at Ib, bulk = source (own p-well in deep n-well): constant Vgs
XM2 a d vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=20 ad=5.8 as=6.38 pd=5.8 ps=10.38  $ FVF output device; L = 0.25: its low Vth keeps d above s
XM3 b d vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48  $ half copy of XM2 (saves power)
XC2 s vcs a a sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=20 ad=5.8 as=6.38 pd=5.8 ps=10.38  $ cascode: holds XM2's drain at a = vcs + Vsg
XC3 nm vcs b b sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48  $ cascode: b = a, so XM3 copies XM2 at equal Vsd
XPC vcs ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ 1.25 uA for the cascode bias
XNC vcs vcs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ cascode bias diode, vcs about 0.55 V
XN1 nm nm vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ NMOS mirror 1:1
XN2 vbp_vi nm vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
XPD vbp_vi vbp_vi vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ output diode, 4 x 2 um; each ring tail mirrors it 2.5x
XR s rb vss sky130_fd_pr__res_high_po w=1.41 l=33.5  $ degeneration, 8 kohm (about 326 ohm/sq + 280 ohm ends, measured)
XSR rb en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=3.74 ps=3.74  $ en switch at XR's foot
XSD d en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ en low: XM2, XM3 off
XSV vbp_vi en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ en low: ring's V2I part off
.ends zarin_v2i
