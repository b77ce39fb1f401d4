* zarin_cmp_lo: window comparator, low threshold, PMOS input pair
* (architecture, section Blocks). In the loop: inp = vl, inn = vctr.
*
* Ports: vdd vss inp inn ib_cmp out
*   out     rail-to-rail CMOS; high when v(inp) > v(inn) beyond the
*           hysteresis (Vctr below VL), low when below it.
*   ib_cmp  shared bias node: this block holds one diode-connected PMOS on it
*           (Mb0); zarin_bias sinks 20 uA from the node, 10 uA for each of
*           the two comparators' identical diodes.
*
* Topology: PMOS pair (input common mode near 0.35 vdd, too low for an
* NMOS pair) with NMOS diode loads and a cross-coupled NMOS pair (positive
* feedback: a = (W/L)5/(W/L)3 = 2.6/2 = 1.3 > 1 gives the hysteresis, about
* 30 mV at tt), a differential-to-single-ended mirror stage and an inverter.
* The hysteresis holds the output through ripple spikes that do not reach
* the far trip point, and the 10 uA stage (delay about 12 ns) does not follow
* 2 ns spikes. Supply current about 24 uA.
*
* Drain/source geometry rule for every MOSFET: nf fingers of width wf = w/nf,
* each diffusion strip 0.29 um long; drain strips nd = ceil(nf/2), source
* strips ns = floor(nf/2)+1; ad = nd*0.29*wf, as = ns*0.29*wf,
* pd = nd*2*(wf+0.29), ps = ns*2*(wf+0.29).

.subckt zarin_cmp_lo vdd vss inp inn ib_cmp out

* bias: the diode on the shared node (10 uA) and the 10 uA PMOS tail
XMb0 ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMt tl ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* input pair: wide, body tied to the common source (own n-well) to lower
* |Vth| (~0.9 V in this kit) and keep the tail in saturation at 1.71 V
XM1 d1 inp tl tl sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM2 d2 inn tl tl sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* loads: diodes M3/M4; cross-coupled M5/M6 at 1.3 x the diode (hysteresis)
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 d1 d2 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=1 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XM6 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=1 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78

* second stage: copies of the two diode currents, folded into one node o1
* (o1 low when inp > inn)
XM7 o0 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 o1 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 o0 o0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM10 o1 o0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* output inverter (minimum): rail-to-rail out, high when inp > inn
XMi1 out o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMi2 out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends zarin_cmp_lo
