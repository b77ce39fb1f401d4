* zarin_cmp_hi: window comparator for VH, NMOS pair with cross-coupled loads for
* hysteresis (a = 9.2/8 = 1.15: about 32 mV at tt). The 10 uA stage (about 17 ns) is
* deaf to 2 ns ripple spikes, and the hysteresis holds through those that do not reach
* the far trip point. Shares ib_cmp with zarin_cmp_lo: one 10 uA diode each.
* ad/as/pd/ps: nf strips of 0.29 um, drain ceil(nf/2), source floor(nf/2)+1;
* ad = nd 0.29 w/nf, pd = nd 2 (w/nf + 0.29).

.subckt zarin_cmp_hi vdd vss inp inn ib_cmp out

* bias: shared diode, half copy, 10 uA tail; L = 1..2 for matching
XMb0 ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMb1 nb ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt tl nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* input pair, near weak inversion at 5 uA each (low Vgs: headroom at VH)
XM1 d1 inp tl vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XM2 d2 inn tl vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* loads: cross-coupled M5/M6 at 1.15 x the diode (a = 1.5 gave 49 mV of hysteresis)
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM5 d1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=9.2 l=0.5 nf=4 ad=1.334 as=2.001 pd=10.36 ps=15.54
XM6 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.2 l=0.5 nf=4 ad=1.334 as=2.001 pd=10.36 ps=15.54

* second stage: o1 low when inp > inn
XM7 o0 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM8 o1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM9 o0 o0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 o1 o0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter
XMi1 out o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi2 out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends zarin_cmp_hi
