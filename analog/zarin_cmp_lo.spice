* zarin_cmp_lo: window comparator for VL, PMOS pair (input near 0.35 vdd, too low for an
* NMOS pair) with cross-coupled loads for hysteresis (a = 2.6/2 = 1.3: about 30 mV at
* tt). The 10 uA stage (about 12 ns) is deaf to 2 ns ripple spikes, and the hysteresis
* holds through those that do not reach the far trip point. Shares ib_cmp with
* zarin_cmp_hi: one 10 uA diode each.
* ad/as/pd/ps: nf strips of 0.29 um, drain ceil(nf/2), source floor(nf/2)+1;
* ad = nd 0.29 w/nf, pd = nd 2 (w/nf + 0.29).

.subckt zarin_cmp_lo vdd vss inp inn ib_cmp out

* bias: shared diode, 10 uA tail
XMb0 ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMt tl ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* input pair: wide, body on the common source (own n-well) to lower
* |Vth| (~0.9 V in this kit) and keep the tail in saturation at 1.71 V
XM1 d1 inp tl tl sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM2 d2 inn tl tl sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* loads: cross-coupled M5/M6 at 1.3 x the diode
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 d1 d2 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=1 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XM6 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=1 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78

* second stage: o1 low when inp > inn
XM7 o0 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 o1 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 o0 o0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM10 o1 o0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* output inverter
XMi1 out o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi2 out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends zarin_cmp_lo
