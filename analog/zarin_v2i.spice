* zarin_v2i: degenerated V-to-I of ZARIN's VCO.
* A flipped voltage follower: XM1 (gate vctr) runs at the constant current Ib, so its
* source s = vctr - Vgs1 follows vctr; XM2 supplies what the degeneration resistor XR
* (s to vss) needs, I(XR) = s/R, and XM2 carries I(XR) - Ib. XM3 copies XM2 into the
* NMOS mirror XN1/XN2 at half scale: Iout = (s/R - Ib)/2 flows through the diode XPD
* at vbp_vi. Gm = 1/(2R) = 62 uS nominal; each ring tail mirrors XPD 3x.
* Window: Gm within 15 % over [VL-0.1, VH+0.1] = 0.50..1.27 V at every corner and at
* -40 and 85 C (review L3). Two limits bind, both at ss, -40 C:
*  - bottom: s = vctr - Vgs1 must stay above 0 at VL-0.1 = 0.50 V. XM1 is a low-Vt
*    device (nfet_01v8_lvt, 160/0.15 at 0.5 uA: deep weak inversion), Vgs1 about
*    0.40 V at ss, -40 C (the first cut's nfet_01v8 needed 0.55 V: no current there,
*    docs/failures/v2i-window-bottom.md).
*  - top: XM1 needs its drain d above s. In the first cut d was XM2's gate,
*    vdd - Vsg2 (about 0.7 V at ss, -40 C, for 100 uA), so the top of the window
*    ran out. Here d drives XM2 through the low-Vt follower XSF (d = e + Vgs_sf), so
*    d sits near vdd - 0.2 V and the top is free.
* Cascodes XC2/XC3 keep XM2 and XM3 at the same drain voltage (the copy does not
* drift with s, docs/failures/v2i-copy-drift.md). Their gates sit on e, XM2's own
* gate (self-biased cascode, 4x the width of XM2 so Vsg_c < Vsg2): a = e + Vsg_c
* tracks XM2's Vsg over process and temperature, where the first cut's fixed NMOS
* diode bias left XM2 no headroom at ss, -40 C (docs/failures/v2i-cascode-cold.md).
* XM1 has no body effect: its p-well is its source (own p-well in deep n-well).
* ib_v2i: 20 uA sunk by zarin_bias from the diode XPB; 0.42/16 of it is Ib (0.5 uA),
* 1/16 of it biases vcs (1.25 uA), which sets XSK, the follower's sink (about 2 uA).
* en high = on. en low: XR's foot opens, e and vbp_vi are pulled to vdd, Iout = 0.
* Geometry rule: see zarin_ring (0.29 um strips).
.subckt zarin_v2i vdd vss en vctr ib_v2i vbp_vi
XPB ib_v2i ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9  $ bias diode, 20 uA
XPI d ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1  $ Ib = 0.5 uA into d
XM1 d vctr s s sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=11.6 ps=20.18  $ follower at Ib, low Vt and wide (weak inversion): s > 0 at VL-0.1, ss, -40 C
XSF vdd d e vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16  $ level shift d -> e = d - Vgs_sf: d no longer pinned at vdd - Vsg2
XSK e vcs vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ XSF's sink, about 2 uA
XM2 a e vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=20 ad=5.8 as=6.38 pd=5.8 ps=10.38  $ FVF output device
XM3 b e vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48  $ half copy of XM2 (saves power)
XC2 s e a a sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=11.6 ps=20.18  $ self-biased cascode, 4x XM2: a = e + Vsg_c, XM2 keeps Vsd = Vsg2 - Vsg_c
XC3 nm e b b sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=5.8 ps=14.38  $ cascode of the copy: b = a
XPC vcs ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ 1.25 uA for vcs
XNC vcs vcs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ diode: XSK's gate
XN1 nm nm vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ NMOS mirror 1:1
XN2 vbp_vi nm vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
XPD vbp_vi vbp_vi vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ output diode, 4 x 2 um; each ring tail mirrors it 3x
XR s rb vss sky130_fd_pr__res_high_po w=1.41 l=33.5  $ degeneration, 8 kohm (about 326 ohm/sq + 280 ohm ends, measured)
XSR rb en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=3.74 ps=3.74  $ en switch at XR's foot
XSD e en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ en low: XM2, XM3 off
XSV vbp_vi en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ en low: ring's V2I part off
.ends zarin_v2i
