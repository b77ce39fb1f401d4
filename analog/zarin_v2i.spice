* zarin_v2i: degenerated V-to-I of ZARIN's VCO.
* A flipped voltage follower: XM1 (gate vctr) runs at the constant current Ib, so its
* source s = vctr - Vgs1 follows vctr; XM2 supplies what the degeneration resistor XR
* (s to vss) needs, I(XR) = s/R, and XM2 carries I(XR) - Ib. XM3 copies XM2 into the
* NMOS mirror XN1/XN2 at half scale: Iout = (s/R - Ib)/2 flows through the diode XPD
* at vbp_vi. Gm = 1/(2R) = 62 uS nominal; each ring tail mirrors XPD 3x.
* Window: Gm within 15 % over [VL-0.1, VH+0.1] = 0.50..1.27 V at every corner and at
* -40 and 85 C (review L3). Two limits bind, both at ss, -40 C:
*  - bottom: s = vctr - Vgs1 must stay above 0 at VL-0.1 = 0.50 V. XM1 is a low-Vt
*    device (nfet_01v8_lvt, 160/0.15 at about 1 uA: deep weak inversion), Vgs1 about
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
* Output noise (failure note "jitter: V-to-I and iDAC-line noise far over their budget
* at ss"): each ring tail copies the current noise on vbp_vi 3x, and above the loop's
* bandwidth (0.75 MHz) nothing takes it out. The output path is therefore degenerated:
* XRN1/XRN2 (7.5 kohm) under the NMOS mirror, XRP2/XRP3 (0.08-0.18 V) over XM2/XM3. A
* degenerated device passes its own white and 1/f noise divided by (1 + gm Rs) and
* adds 4kT/Rs. The drops are what the cascodes leave: XC3 keeps b - nm >= 0.25 V (ff,
* 85 C, VH+0.1; Vdsat 0.10 V) and XN2 keeps vbp_vi - n2 >= 0.20 V (ss, -40 C; Vdsat
* 0.08 V); the mirror is low-Vt so that Vgs + I Rs fits under XC3. The degeneration
* slows the FVF loop, so the follower XSF/XSK runs at 3x its first current: its output
* e (the gates of XM2, XM3 and the wide cascodes) is the loop's second pole, and the
* first cut rang (92-231 % overshoot of a 20 mV step; now 8-67 %). XPD keeps 8/0.3
* (it matches the tails' 24/0.3 at 3x) and is now the V-to-I's largest noise source.
* ib_v2i: 20 uA sunk by zarin_bias from the diode XPB; 0.42/16 of it is Ib (0.5 uA
* drawn, about 1 uA as the narrow XPI runs), 1/16 of it biases vcs (1.25 uA), which
* sets XSK, the follower's sink (about 12 uA at tt).
* en high = on. en low: XR's foot opens, e and vbp_vi are pulled to vdd, Iout = 0.
* Geometry rule: see zarin_ring (0.29 um strips).
.subckt zarin_v2i vdd vss en vctr ib_v2i vbp_vi
XPB ib_v2i ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9  $ bias diode, 20 uA
XPI d ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1  $ Ib into d (2x Ib cut XM1's and XPI's noise by 1.3 and 1.1, but passed 22 % more of the bias's noise: same jitter, kept)
XM1 d vctr s s sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=11.6 ps=20.18  $ follower at Ib, low Vt and wide (weak inversion): s > 0 at VL-0.1, ss, -40 C
XSF vdd d e vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=1.74 ps=6.32  $ level shift d -> e = d - Vgs_sf; 3x wide for 3x current: d (XPI's headroom) stays where it was
XSK e vcs vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=3.16 ps=3.16  $ XSF's sink, 3 x 2/0.5 (about 12 uA at tt): e's pole 3x faster, the FVF loop damped
XM2 a e p2 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=20 ad=5.8 as=6.38 pd=5.8 ps=10.38  $ FVF output device
XRP2 vdd p2 vss sky130_fd_pr__res_high_po w=1.41 l=4.2  $ 1.25 kohm (3 sq + ends): XM2's degeneration, half XRP3 (XM2 carries 2x XM3), so the copy stays 1/2
XM3 b e p3 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48  $ half copy of XM2 (saves power)
XRP3 vdd p3 vss sky130_fd_pr__res_high_po w=1.41 l=9.6  $ 2.5 kohm (6.8 sq + ends): gm3 Rs about 1: XM3's own noise into the copy halves, 4kT/Rs added (0.08 V at tt, VM)
XC2 s e a a sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=11.6 ps=20.18  $ self-biased cascode, 4x XM2: a = e + Vsg_c, XM2 keeps Vsd = Vsg2 - Vsg_c
XC3 nm e b b sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=5.8 ps=14.38  $ cascode of the copy: b = a
XPC vcs ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ 1.25 uA for vcs
XNC vcs vcs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ diode: XSK's gate
XN1 nm nm n1 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22  $ NMOS mirror 1:1 (was 8/0.5, most of the tails' noise): L = 1 for 1/f, W/L 32 and low Vt keep Vgs low under XRN1
XRN1 n1 vss vss sky130_fd_pr__res_high_po w=1.41 l=31  $ 7.5 kohm (22 sq + ends): gm Rs about 4, XN1's noise falls 5x (0.24 V at tt, VM; 0.53 V at ff, 85 C, VH+0.1)
XN2 vbp_vi nm n2 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22  $ as XN1; area kept at 32 um2 each: nm's pole (1/gm + Rs) slows the step (64/2 gave 40 % more t90)
XRN2 n2 vss vss sky130_fd_pr__res_high_po w=1.41 l=31  $ as XRN1: the copy stays 1:1
XPD vbp_vi vbp_vi vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ output diode, 4 x 2 um; each ring tail mirrors it 3x
XR s rb vss sky130_fd_pr__res_high_po w=1.41 l=33.5  $ degeneration, 8 kohm (about 326 ohm/sq + 280 ohm ends, measured)
XSR rb en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=3.74 ps=3.74  $ en switch at XR's foot
XSD e en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ en low: XM2, XM3 off
XSV vbp_vi en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ en low: ring's V2I part off
.ends zarin_v2i
