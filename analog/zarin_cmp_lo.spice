* zarin_cmp_lo: window comparator for VL, PMOS pair (input near 0.35 vdd, too low for an
* NMOS pair) with cross-coupled loads for hysteresis (a = 2.6/2 = 1.3: about 30 mV at
* tt). The 10 uA stage (about 19 ns at tt, 27 ns at ss, 1.71 V, -40 C: under one REF
* period) is deaf to 2 ns ripple spikes, and the hysteresis holds through those that
* do not reach the far trip point. Shares ib_cmp with zarin_cmp_hi: one 10 uA diode
* each. Sizes for offset within 10 mV at 3 sigma: the pair at four times and the
* loads at twice their first area.
* ad/as/pd/ps: nf strips of 0.29 um, drain ceil(nf/2), source floor(nf/2)+1;
* ad = nd 0.29 w/nf, pd = nd 2 (w/nf + 0.29).

.subckt zarin_cmp_lo vdd vss inp inn ib_cmp out

* bias: shared diode, 10 uA tail
XMb0 ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMt tl ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* input pair: wide, body on the common source (own n-well) to lower
* |Vth| (~0.9 V in this kit) and keep the tail in saturation at 1.71 V.
* 64/0.5 (16 fingers of 4): at 16/0.5 the pair's threshold spread set 3.25 mV of
* the offset's 3.88 mV sigma; four times the area leaves about 1.6 (L kept: at
* L = 1 the hysteresis rose 3 mV), and the lower Vsg keeps the tail out of triode
* at ss, 1.71 V, -40 C. Its gate adds about 0.1 pF to Vctr (Cx 3 pF)
XM1 d1 inp tl tl sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XM2 d2 inn tl tl sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
* loads: cross-coupled M5/M6 at 1.3 x the diode. Each at twice its first area
* (2 fingers of 2 and 2.6, L kept): their spread entered the offset at 0.42 x its
* own and set the hysteresis's spread
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM4 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM5 d1 d2 vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=1 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
XM6 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=1 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56

* second stage: o1 low when inp > inn; XM7/XM8 as the diode XM3/XM4 (copy 1:1)
XM7 o0 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM8 o1 d2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM9 o0 o0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM10 o1 o0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* output inverter
XMi1 out o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi2 out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends zarin_cmp_lo
