* zarin_cmp_hi: window comparator, high threshold, NMOS input pair
* (architecture, section Blocks). In the loop: inp = vctr, inn = vh.
*
* Ports: vdd vss inp inn ib_cmp out
*   out     rail-to-rail CMOS; high when v(inp) > v(inn) beyond the
*           hysteresis (Vctr above VH), low when below it.
*   ib_cmp  shared bias node: this block holds one diode-connected PMOS on it
*           (Mb0); zarin_bias sinks 20 uA from the node, 10 uA for each of
*           the two comparators' identical diodes.
*
* Topology: NMOS pair with PMOS diode loads and a cross-coupled PMOS pair
* (positive feedback: a = (W/L)5/(W/L)3 = 9.2/8 = 1.15 > 1 gives the
* hysteresis, about 32 mV at tt), a differential-to-single-ended mirror
* stage and an inverter. The hysteresis holds the output through ripple
* spikes that do not reach the far trip point, and the 10 uA stage (delay
* about 17 ns) does not follow 2 ns spikes. Supply current about 25 uA.
*
* Drain/source geometry rule for every MOSFET: nf fingers of width wf = w/nf,
* each diffusion strip 0.29 um long; drain strips nd = ceil(nf/2), source
* strips ns = floor(nf/2)+1; ad = nd*0.29*wf, as = ns*0.29*wf,
* pd = nd*2*(wf+0.29), ps = ns*2*(wf+0.29).

.subckt zarin_cmp_hi vdd vss inp inn ib_cmp out

* bias: the diode on the shared node (10 uA), a half copy into an NMOS diode,
* and the 10 uA NMOS tail (2 x that diode); L=1..2 for mirror accuracy
XMb0 ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMb1 nb ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt tl nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* input pair, near weak inversion at 5 uA each (low Vgs: headroom at VH)
XM1 d1 inp tl vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XM2 d2 inn tl vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* loads: diodes M3/M4; cross-coupled M5/M6 at 1.15 x the diode (hysteresis;
* a = 1.5 gave 49 mV, a < 1 gives none)
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM5 d1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=9.2 l=0.5 nf=4 ad=1.334 as=2.001 pd=10.36 ps=15.54
XM6 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.2 l=0.5 nf=4 ad=1.334 as=2.001 pd=10.36 ps=15.54

* second stage: copies of the two diode currents, folded into one node o1
* (o1 low when inp > inn)
XM7 o0 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM8 o1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM9 o0 o0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 o1 o0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter (minimum): rail-to-rail out, high when inp > inn
XMi1 out o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi2 out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends zarin_cmp_hi
