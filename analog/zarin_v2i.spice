* zarin_v2i: degenerated V-to-I of the VCO, a flipped voltage follower. XM1 at Ib holds
* s = vctr - Vgs1, XM2 gives the resistor XRa + XRb (2 x 7.8 kohm) what it needs, and XM3
* copies XM2 three times into the NMOS mirror: Iout = 3 (s/R - Ib) through the plain
* output diode XPD, Gm = 3/R = 0.19 mS. XPD is one ring tail's V2I device, copied 1:1 by
* each of the four tails (review M3): a degenerated diode with plain tails would copy as
* (1 + gm Rs/2)^2.
* Noise (doc/failures/jitter-tail-line-noise.md): the tails copy vbp_vi's noise, and
* above the loop's bandwidth nothing takes it out. So the output path is degenerated
* (XRN1/XRN2, XRP2/XRP3: a device passes its noise over 1 + gm Rs and adds 4kT/Rs) as far
* as the cascodes leave room: b - nm >= 0.24 V (ff, 85 C, VH + 0.1), vbp_vi - n2 >= 0.20 V
* (ss, -40 C, VH + 0.1). XM3 is 3 units of XM2, not 1.5 with R = 8 kohm, to stay near
* 0.5 mW (0.49 mW at tt, VM): V-to-I 2.55 and bias 1.43 ps of jitter at ss, against 2.31
* and 1.20 ps at 0.55 mW (jitter bench).
* Window (review L3): Gm within 15 % over [VL - 0.1, VH + 0.1] = 0.50..1.27 V at every
* corner, -40 to 85 C; both ends bind at ss, -40 C. Bottom: s > 0 at 0.50 V, so XM1 is
* low-Vt and wide, in weak inversion: Vgs1 about 0.44 V, s = 0.05 V (the first cut's
* nfet_01v8 needed 0.55 V: doc/failures/v2i-window-bottom.md). Top: XM1's drain d drives
* XM2 through the follower XSF, so d - s = 0.42 V at VH + 0.1.
* XC2/XC3 hold XM2 and XM3 at one drain voltage (doc/failures/v2i-copy-drift.md), biased
* from e so that a = e + Vsg_c tracks XM2's Vsg (doc/failures/v2i-cascode-cold.md).
* XM2, XM3 and their cascodes run at 3.3 uA/um: their 200 um of gate on e is the loop's
* second pole, driven by XSF/XSK at about 20 uA; at 1.65 uA/um a 20 mV step overshot
* 27-85 % over the nine corner and temperature points, here 9-49 % (tuning bench's
* V-to-I part, design deck).
* XM1 sits in its own p-well in deep n-well, the well on its source: no body effect.
* Ib: XPI is 0.42/16 of XPB's 20 uA, 0.5 uA drawn but about 1 uA as the narrow device runs.
* Resistors are drawn in units, so every ratio is one of units.
* ad/as/pd/ps: zarin_ring's rule (0.29 um strips).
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
