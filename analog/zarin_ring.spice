* zarin_ring: four-stage differential ring core with the 5-bit band iDAC. Cell: PMOS pair
* on its own tail well, NMOS diode loads and a cross-coupled latch at 0.6 of the diode
* (more gain, a swing of about 0..0.85 V, not bistable). Each tail: the V-to-I's copy, a
* floor of 28 fingers that keeps band 0 running at Vctr = 0 (review R9) and band legs of
* 2^k LSB (1 LSB = 10 fingers of 2 um, 40 uA), every finger copying 4 uA from idac.
* Drawn by layout/zarin_ring.py and simulated as extracted, so no wire loads here: the
* drawing puts 18-21 fF on each ring node and about 130 fF on each tail.
* Band legs (review M1): a mirror and two cascode switches that steer its current into
* the tail (XTsSk) or vss (XTsDk), on at vcas, off at vdd. No node of an off leg floats,
* and a hop moves no mirror's state, so no gate charge lands on idac (a leg going to
* Vsd = 0 would put 15-20 fC a LSB on it: 0.3 % of f over the line's 16 us, budget
* 0.1 %). Only the switches' drains load the tail: a drain-side switch in triode ran
* 18 % slower (doc/failures/ring-drift-after-close.md). The cost: off legs still draw.
* vcas: the diode XCB, copied by zarin_bias's XCMB for the iDAC reference. A carry hop
* pours 1-2 pC into vcas; with XCC and a 20 uA sink alone it rose 180-250 mV and the ring
* lost 35-57 ns of phase (review N1; doc/failures/ring-hop-vcas-kick.md). So the sink
* XMC is wide, biased through XRG and kicked through XCK for about 15 ns: milliamps at a
* 100 mV kick, vcas back within about 10 ns. A longer coupling (XRG at L = 8) held the
* sink down at en while vcas fell from about 1.27 V: the ring's current settled 2.4 us
* after en at ss, 85 C (1.1 us now). A PMOS follower would need a gate below 0 V at ss,
* -40 C, and a fixed cascode would put three more diffusions on each tail, where band
* 31 at ss, -40 C has 2 % to spare.
* Band plan (review L6): band 0 binds at ff, 85 C (f_0(VL) <= 365 MHz), band 31 at ss,
* -40 C (f_31(VH) >= 850 MHz). The extraction ran 9 % slower there than the schematic
* with 15 fF loads, so the LSB went from 9 to 10 fingers and the floor from 23 to 28
* (doc/failures/ring-extracted-band-top.md): f_31(VH) 865.6 MHz, f_0(VL) 302.1 MHz
* (tuning bench, extracted). The band step is 16-28 % of f at band 0
* (doc/failures/ring-band-step.md). Switches at 0.75 of the mirror's width: narrower
* ones slow band 31 at ss, -40 C, wider ones load the tail.
* Tails and mirrors at L = 0.3 for flicker; pair, loads, latch and switches at 0.15:
* this kit's pfet threshold is far higher at 0.3 (doc/failures/ring-pair-headroom.md).
* ad/as/pd/ps: nf + 1 strips of 0.29 um, area 0.29 w/nf a strip, perimeter 0.58 a strip
* plus w/nf for an outer one; nf even: the source holds both outer strips.
.subckt zarin_ring vdd vss vbp_vi idac b0 b1 b2 b3 b4 op on
* ---- vcas
XCB vcas vcas vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=50 ad=29 as=30.16 pd=14.5 ps=22.74  $ diode: vcas = vdd - Vsg, 4 uA a 4 um finger (as the bias's copy)
XCM vq idac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16  $ 8 uA copy of idac (two mirror fingers)
XMD vq vq vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ sink's bias diode
XRG gq vdd vq vss sky130_fd_pr__nfet_01v8 w=0.42 l=1  $ about 12 kohm: with XCK a high-pass of about 15 ns
XMC vcas gq vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=100 ad=29 as=29.58 pd=29 ps=33.58  $ sink: 25 x XMD, 200 uA still, mA while vcas is kicked up
XCK vcas gq sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 1 pF: vcas's kick onto the sink's gate
XCC vdd vcas vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=10 nf=10 ad=14.5 as=17.4 pd=2.9 ps=23.48  $ about 8 pF from vcas to vdd (MOS)
* ---- bit drivers, shared by the four cells: NMOS to vcas, not vss, and eight times the
* PMOS, so that the switch turning on leads the one turning off (review N1)
XIN0 b0_n b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XIP0 b0_n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XGTN0 gt0 b0 vcas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XGTP0 gt0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
XGDN0 gd0 b0_n vcas vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XGDP0 gd0 b0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
XIN1 b1_n b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XIP1 b1_n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XGTN1 gt1 b1 vcas vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
XGTP1 gt1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
XGDN1 gd1 b1_n vcas vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
XGDP1 gd1 b1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.08 ps=1.08
XIN2 b2_n b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XIP2 b2_n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
XGTN2 gt2 b2 vcas vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
XGTP2 gt2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XGDN2 gd2 b2_n vcas vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
XGDP2 gd2 b2_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XIN3 b3_n b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XIP3 b3_n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
XGTN3 gt3 b3 vcas vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9
XGTP3 gt3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XGDN3 gd3 b3_n vcas vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9
XGDP3 gd3 b3_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XIN4 b4_n b4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16  $ b_n drives XGDN/XGDP (36 um)
XIP4 b4_n b4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
XGTN4 gt4 b4 vcas vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22  $ pulls 4 x 240 um of gate (about 1.6 pF) to vcas in about 0.5 ns
XGTP4 gt4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16  $ 1/8 of the pull-down: the switch turning on leads
XGDN4 gd4 b4_n vcas vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=4.64 ps=9.22
XGDP4 gd4 b4_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
* ---- stage 1: in op/on, out x2/y2, tail t1
XP1A y2 op t1 t1 sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06  $ input pair, 12 x 4 um, bulk = tail well
XP1B x2 on t1 t1 sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06
XN1A y2 y2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9  $ diode load, 8 x 4 um
XN1B x2 x2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
XN1C y2 x2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74  $ latch, 0.6 of the load
XN1D x2 y2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
XT1V t1 vbp_vi vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=12 ad=3.48 as=4.06 pd=3.48 ps=8.06  $ V2I part, the size of the V2I's output diode XPD
XT1F mf1 idac vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.3 nf=28 ad=8.12 as=8.7 pd=8.12 ps=12.7  $ floor mirror, 28 fingers, 112 uA nominal
XT1FC t1 vcas mf1 vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=28 ad=6.09 as=6.525 pd=8.12 ps=11.7  $ floor cascode (gate vcas): the mirror's drain off the tail
XT1M0 m1_0 idac vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48  $ bit 0 mirror: 1 LSB
XT1S0 t1 gt0 m1_0 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=10 ad=2.175 as=2.61 pd=2.9 ps=6.48  $ bit 0 into the tail (gate gt0)
XT1D0 vss gd0 m1_0 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=10 ad=2.175 as=2.61 pd=2.9 ps=6.48  $ bit 0 into vss (gate gd0)
XT1M1 m1_1 idac vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.3 nf=20 ad=5.8 as=6.38 pd=5.8 ps=10.38  $ bit 1: 2 LSB
XT1S1 t1 gt1 m1_1 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=20 ad=4.35 as=4.785 pd=5.8 ps=9.38
XT1D1 vss gd1 m1_1 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=20 ad=4.35 as=4.785 pd=5.8 ps=9.38
XT1M2 m1_2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.3 nf=40 ad=11.6 as=12.18 pd=11.6 ps=16.18  $ bit 2: 4 LSB
XT1S2 t1 gt2 m1_2 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=40 ad=8.7 as=9.135 pd=11.6 ps=15.18
XT1D2 vss gd2 m1_2 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=40 ad=8.7 as=9.135 pd=11.6 ps=15.18
XT1M3 m1_3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.3 nf=80 ad=23.2 as=23.78 pd=23.2 ps=27.78  $ bit 3: 8 LSB
XT1S3 t1 gt3 m1_3 vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=80 ad=17.4 as=17.835 pd=23.2 ps=26.78
XT1D3 vss gd3 m1_3 vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=80 ad=17.4 as=17.835 pd=23.2 ps=26.78
XT1M4 m1_4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.3 nf=160 ad=46.4 as=46.98 pd=46.4 ps=50.98  $ bit 4: 16 LSB
XT1S4 t1 gt4 m1_4 vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=160 ad=34.8 as=35.235 pd=46.4 ps=49.98
XT1D4 vss gd4 m1_4 vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=160 ad=34.8 as=35.235 pd=46.4 ps=49.98
* ---- stage 2: in x2/y2, out x3/y3, tail t2
XP2A y3 x2 t2 t2 sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06  $ input pair, 12 x 4 um, bulk = tail well
XP2B x3 y2 t2 t2 sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06
XN2A y3 y3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9  $ diode load, 8 x 4 um
XN2B x3 x3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
XN2C y3 x3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74  $ latch, 0.6 of the load
XN2D x3 y3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
XT2V t2 vbp_vi vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=12 ad=3.48 as=4.06 pd=3.48 ps=8.06  $ V2I part, the size of the V2I's output diode XPD
XT2F mf2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.3 nf=28 ad=8.12 as=8.7 pd=8.12 ps=12.7  $ floor mirror, 28 fingers, 112 uA nominal
XT2FC t2 vcas mf2 vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=28 ad=6.09 as=6.525 pd=8.12 ps=11.7  $ floor cascode (gate vcas): the mirror's drain off the tail
XT2M0 m2_0 idac vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48
XT2S0 t2 gt0 m2_0 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=10 ad=2.175 as=2.61 pd=2.9 ps=6.48
XT2D0 vss gd0 m2_0 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=10 ad=2.175 as=2.61 pd=2.9 ps=6.48
XT2M1 m2_1 idac vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.3 nf=20 ad=5.8 as=6.38 pd=5.8 ps=10.38
XT2S1 t2 gt1 m2_1 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=20 ad=4.35 as=4.785 pd=5.8 ps=9.38
XT2D1 vss gd1 m2_1 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=20 ad=4.35 as=4.785 pd=5.8 ps=9.38
XT2M2 m2_2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.3 nf=40 ad=11.6 as=12.18 pd=11.6 ps=16.18
XT2S2 t2 gt2 m2_2 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=40 ad=8.7 as=9.135 pd=11.6 ps=15.18
XT2D2 vss gd2 m2_2 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=40 ad=8.7 as=9.135 pd=11.6 ps=15.18
XT2M3 m2_3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.3 nf=80 ad=23.2 as=23.78 pd=23.2 ps=27.78
XT2S3 t2 gt3 m2_3 vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=80 ad=17.4 as=17.835 pd=23.2 ps=26.78
XT2D3 vss gd3 m2_3 vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=80 ad=17.4 as=17.835 pd=23.2 ps=26.78
XT2M4 m2_4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.3 nf=160 ad=46.4 as=46.98 pd=46.4 ps=50.98
XT2S4 t2 gt4 m2_4 vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=160 ad=34.8 as=35.235 pd=46.4 ps=49.98
XT2D4 vss gd4 m2_4 vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=160 ad=34.8 as=35.235 pd=46.4 ps=49.98
* ---- stage 3: in x3/y3, out x4/y4, tail t3
XP3A y4 x3 t3 t3 sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06  $ input pair, 12 x 4 um, bulk = tail well
XP3B x4 y3 t3 t3 sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06
XN3A y4 y4 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9  $ diode load, 8 x 4 um
XN3B x4 x4 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
XN3C y4 x4 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74  $ latch, 0.6 of the load
XN3D x4 y4 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
XT3V t3 vbp_vi vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=12 ad=3.48 as=4.06 pd=3.48 ps=8.06  $ V2I part, the size of the V2I's output diode XPD
XT3F mf3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.3 nf=28 ad=8.12 as=8.7 pd=8.12 ps=12.7  $ floor mirror, 28 fingers, 112 uA nominal
XT3FC t3 vcas mf3 vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=28 ad=6.09 as=6.525 pd=8.12 ps=11.7  $ floor cascode (gate vcas): the mirror's drain off the tail
XT3M0 m3_0 idac vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48
XT3S0 t3 gt0 m3_0 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=10 ad=2.175 as=2.61 pd=2.9 ps=6.48
XT3D0 vss gd0 m3_0 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=10 ad=2.175 as=2.61 pd=2.9 ps=6.48
XT3M1 m3_1 idac vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.3 nf=20 ad=5.8 as=6.38 pd=5.8 ps=10.38
XT3S1 t3 gt1 m3_1 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=20 ad=4.35 as=4.785 pd=5.8 ps=9.38
XT3D1 vss gd1 m3_1 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=20 ad=4.35 as=4.785 pd=5.8 ps=9.38
XT3M2 m3_2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.3 nf=40 ad=11.6 as=12.18 pd=11.6 ps=16.18
XT3S2 t3 gt2 m3_2 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=40 ad=8.7 as=9.135 pd=11.6 ps=15.18
XT3D2 vss gd2 m3_2 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=40 ad=8.7 as=9.135 pd=11.6 ps=15.18
XT3M3 m3_3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.3 nf=80 ad=23.2 as=23.78 pd=23.2 ps=27.78
XT3S3 t3 gt3 m3_3 vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=80 ad=17.4 as=17.835 pd=23.2 ps=26.78
XT3D3 vss gd3 m3_3 vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=80 ad=17.4 as=17.835 pd=23.2 ps=26.78
XT3M4 m3_4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.3 nf=160 ad=46.4 as=46.98 pd=46.4 ps=50.98
XT3S4 t3 gt4 m3_4 vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=160 ad=34.8 as=35.235 pd=46.4 ps=49.98
XT3D4 vss gd4 m3_4 vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=160 ad=34.8 as=35.235 pd=46.4 ps=49.98
* ---- stage 4: in x4/y4, out on/op, tail t4
XP4A op x4 t4 t4 sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06  $ input pair, 12 x 4 um, bulk = tail well
XP4B on y4 t4 t4 sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06
XN4A op op vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9  $ diode load, 8 x 4 um
XN4B on on vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
XN4C op on vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74  $ latch, 0.6 of the load
XN4D on op vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
XT4V t4 vbp_vi vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=12 ad=3.48 as=4.06 pd=3.48 ps=8.06  $ V2I part, the size of the V2I's output diode XPD
XT4F mf4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.3 nf=28 ad=8.12 as=8.7 pd=8.12 ps=12.7  $ floor mirror, 28 fingers, 112 uA nominal
XT4FC t4 vcas mf4 vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=28 ad=6.09 as=6.525 pd=8.12 ps=11.7  $ floor cascode (gate vcas): the mirror's drain off the tail
XT4M0 m4_0 idac vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48
XT4S0 t4 gt0 m4_0 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=10 ad=2.175 as=2.61 pd=2.9 ps=6.48
XT4D0 vss gd0 m4_0 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=10 ad=2.175 as=2.61 pd=2.9 ps=6.48
XT4M1 m4_1 idac vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.3 nf=20 ad=5.8 as=6.38 pd=5.8 ps=10.38
XT4S1 t4 gt1 m4_1 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=20 ad=4.35 as=4.785 pd=5.8 ps=9.38
XT4D1 vss gd1 m4_1 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=20 ad=4.35 as=4.785 pd=5.8 ps=9.38
XT4M2 m4_2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.3 nf=40 ad=11.6 as=12.18 pd=11.6 ps=16.18
XT4S2 t4 gt2 m4_2 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=40 ad=8.7 as=9.135 pd=11.6 ps=15.18
XT4D2 vss gd2 m4_2 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=40 ad=8.7 as=9.135 pd=11.6 ps=15.18
XT4M3 m4_3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.3 nf=80 ad=23.2 as=23.78 pd=23.2 ps=27.78
XT4S3 t4 gt3 m4_3 vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=80 ad=17.4 as=17.835 pd=23.2 ps=26.78
XT4D3 vss gd3 m4_3 vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=80 ad=17.4 as=17.835 pd=23.2 ps=26.78
XT4M4 m4_4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.3 nf=160 ad=46.4 as=46.98 pd=46.4 ps=50.98
XT4S4 t4 gt4 m4_4 vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=160 ad=34.8 as=35.235 pd=46.4 ps=49.98
XT4D4 vss gd4 m4_4 vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=160 ad=34.8 as=35.235 pd=46.4 ps=49.98
.ends zarin_ring
