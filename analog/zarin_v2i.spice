* zarin_v2i: degenerated V-to-I of ZARIN's VCO.
* A flipped voltage follower: XM1 (gate vctr) runs at the constant current Ib, so its
* source s = vctr - Vgs1 follows vctr; XM2 supplies what the degeneration resistor
* XRa+XRb (s to vss, 2 x 7.8 kohm) needs, I(XR) = s/R, and XM2 carries I(XR) - Ib. XM3
* copies XM2 three times (three times its width, three of its resistor units) into the
* NMOS mirror XN1/XN2: Iout = 3 (s/R - Ib) flows through the diode XPD at vbp_vi. Gm = 3/R =
* 0.19 mS nominal. XPD is one ring tail's V2I device (24/0.3, 12 fingers): each of
* the four tails copies it 1:1 (review M3).
* Output noise (doc/failures/jitter-tail-line-noise.md): each tail copies the current
* noise on vbp_vi, and above the loop's bandwidth (0.75 MHz at ss) nothing takes it out.
*  - The output path is degenerated: XRN1/XRN2 under the NMOS mirror, XRP2/XRP3 over
*    XM2/XM3. A degenerated device passes its own white and 1/f noise divided by
*    (1 + gm Rs) and adds 4kT/Rs. The drops are what the cascodes leave: XC3 keeps
*    b - nm >= 0.24 V (ff, 85 C, VH+0.1; Vdsat 0.10 V) and XN2 keeps vbp_vi - n2 >=
*    0.20 V (ss, -40 C, VH+0.1; Vdsat 0.08 V); the mirror is low-Vt so that Vgs + I Rs
*    fits under XC3.
*  - The output diode XPD stays plain, so that the plain tails copy it exactly: a
*    degenerated diode with plain tails would make the copy grow as (1 + gm Rs/2)^2
*    (review M3). A 1:1 copy at three times the current (the first cut mirrored an
*    8/0.3 diode 3x into each tail) cuts XPD's, XN2's and XM3's relative noise in the
*    tails by sqrt(3).
*  - XM3 is 3 units of XM2 (not 1.5 with R = 8 kohm): XM2's branch then carries a third
*    of Iout, which keeps the block near its 0.5 mW (0.49 mW at tt, VM). The price: R
*    is twice as large, so XR, XM2 and Ib (XPI, and the bias's noise through it) reach
*    the output with twice the gain: V-to-I 2.55 ps and bias 1.43 ps of jitter at ss
*    against 2.31 and 1.20 ps with XM3 1.5 x XM2 and R = 8 kohm at 0.55 mW (jitter
*    bench, doc/failures/jitter-tail-line-noise.md).
* Window: Gm within 15 % over [VL-0.1, VH+0.1] = 0.50..1.27 V at every corner and at
* -40 and 85 C (review L3). Two limits bind, both at ss, -40 C:
*  - bottom: s = vctr - Vgs1 must stay above 0 at VL-0.1 = 0.50 V. XM1 is a low-Vt
*    device (nfet_01v8_lvt, 160/0.15 at about 1 uA: deep weak inversion), Vgs1 about
*    0.44 V at ss, -40 C (s = 0.05 V there; the first cut's nfet_01v8 needed 0.55 V:
*    no current there, doc/failures/v2i-window-bottom.md).
*  - top: XM1 needs its drain d above s. In the first cut d was XM2's gate,
*    vdd - Vsg2 (about 0.7 V at ss, -40 C, for 100 uA), so the top of the window
*    ran out. Here d drives XM2 through the low-Vt follower XSF (d = e + Vgs_sf), so
*    the top is free (d - s = 0.42 V at ss, -40 C, VH+0.1).
* Cascodes XC2/XC3 keep XM2 and XM3 at the same drain voltage (the copy does not
* drift with s, doc/failures/v2i-copy-drift.md). Their gates sit on e, XM2's own
* gate (self-biased cascode, 4x the width of its device so Vsg_c < Vsg): a = e + Vsg_c
* tracks XM2's Vsg over process and temperature, where the first cut's fixed NMOS
* diode bias left XM2 no headroom at ss, -40 C (doc/failures/v2i-cascode-cold.md).
* XM2/XM3 and their cascodes run at 3.3 uA/um (10/0.25 at about 33 uA at tt, VM): the
* gates on e (XM2, XM3, XC2, XC3: 200 um) are the FVF loop's second pole, which the
* follower XSF/XSK drives at about 20 uA; at 1.65 uA/um (twice the widths) the same
* follower let a 20 mV step overshoot 27-85 % over the nine corner and temperature
* points, here 9-49 % (design deck of the tuning bench's V-to-I part).
* XM1 has no body effect: its p-well is its source (own p-well in deep n-well).
* ib_v2i: 20 uA sunk by zarin_bias from the diode XPB; 0.42/16 of it is Ib (0.5 uA
* drawn, about 1 uA as the narrow XPI runs), 1/16 of it biases vcs (1.25 uA), which
* sets XSK, the follower's sink (5 x 2/0.5, about 20 uA at tt).
* en high = on. en low: XRb's foot opens, e and vbp_vi are pulled to vdd, Iout = 0.
* Resistors in units: XRP2 one unit (2.5 kohm), XRP3 three in parallel, XRN1/XRN2 three
* 7.5 kohm units each, XRa and XRb two 7.8 kohm units in series, so every ratio is one of units.
* Geometry rule: see zarin_ring (0.29 um strips).
.subckt zarin_v2i vdd vss en vctr ib_v2i vbp_vi
XPB ib_v2i ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9  $ bias diode, 20 uA
XPI d ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1  $ Ib into d (2x Ib cut XM1's noise but raised XPI's and the bias's: same jitter, kept)
XM1 d vctr s s sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=11.6 ps=20.18  $ follower at Ib, low Vt and wide (weak inversion): s > 0 at VL-0.1, ss, -40 C
XSF vdd d e vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48  $ level shift d -> e = d - Vgs_sf; 5x the first cut's width for 5x its current: d stays where it was
XSK e vcs vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=3.74 ps=3.74  $ XSF's sink, 5 x 2/0.5 (about 20 uA at tt): e's pole fast enough to damp the FVF loop
XM2 a e p2 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=5 ad=1.74 as=1.74 pd=3.74 ps=3.74  $ FVF output device, s/R - Ib (about 33 uA at tt, VM)
XRP2 vdd p2 vss sky130_fd_pr__res_high_po w=1.41 l=9.6  $ 2.5 kohm (6.8 sq + ends): XM2's degeneration, one unit (0.08 V at tt, VM)
XM3 b e p3 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.25 nf=15 ad=4.64 as=4.64 pd=6.64 ps=6.64  $ 3x copy of XM2 (three units): Iout = 3 (s/R - Ib)
XRP3a vdd p3 vss sky130_fd_pr__res_high_po w=1.41 l=9.6  $ XM3's degeneration, three units of XRP2 in parallel (833 ohm): the copy stays 3:1
XRP3b vdd p3 vss sky130_fd_pr__res_high_po w=1.41 l=9.6
XRP3c vdd p3 vss sky130_fd_pr__res_high_po w=1.41 l=9.6
XC2 s e a a sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=2.9 ps=11.48  $ self-biased cascode, 4x XM2: a = e + Vsg_c, XM2 keeps Vsd = Vsg2 - Vsg_c
XC3 nm e b b sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=30 ad=17.4 as=18.56 pd=8.7 ps=17.28  $ cascode of the copy, 3x XC2: b = a
XPC vcs ib_v2i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ 1.25 uA for vcs
XNC vcs vcs vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ diode: XSK's gate
XN1 nm nm n1 vss sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=48 ad=13.92 as=14.5 pd=13.92 ps=18.5  $ NMOS mirror 1:1 at Iout (100 uA at tt, VM): L = 1 for 1/f, W/L 96 and low Vt keep Vgs low under XRN1
XRN1a n1 vss vss sky130_fd_pr__res_high_po w=1.41 l=31  $ 3 x 7.5 kohm in parallel (2.5 kohm): gm Rs about 4, XN1's noise falls 5x (0.25 V at tt, VM)
XRN1b n1 vss vss sky130_fd_pr__res_high_po w=1.41 l=31
XRN1c n1 vss vss sky130_fd_pr__res_high_po w=1.41 l=31
XN2 vbp_vi nm n2 vss sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=48 ad=13.92 as=14.5 pd=13.92 ps=18.5  $ as XN1
XRN2a n2 vss vss sky130_fd_pr__res_high_po w=1.41 l=31  $ as XRN1: the copy stays 1:1
XRN2b n2 vss vss sky130_fd_pr__res_high_po w=1.41 l=31
XRN2c n2 vss vss sky130_fd_pr__res_high_po w=1.41 l=31
XPD vbp_vi vbp_vi vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=12 ad=3.48 as=4.06 pd=3.48 ps=8.06  $ output diode, plain: the ring tail's V2I device (24/0.3, 12 x 2 um), copied 1:1 by each tail
XRa s rm vss sky130_fd_pr__res_high_po w=1.41 l=32.5  $ degeneration, two units in series: 2 x 7.8 kohm (about 326 ohm/sq + 280 ohm ends, measured); 32.5 um, not 33.5, puts Gm and Iout at VH back on the first cut's
XRb rm rb vss sky130_fd_pr__res_high_po w=1.41 l=32.5
XSR rb en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=3.74 ps=3.74  $ en switch at XR's foot
XSD e en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ en low: XM2, XM3 off
XSV vbp_vi en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58  $ en low: ring's V2I part off
.ends zarin_v2i
