* zarin_ring: four-stage differential ring core of ZARIN with the 5-bit band iDAC.
* Cell: PMOS input pair (bulk on its own tail well), NMOS diode loads, cross-coupled
* NMOS latch (0.6 of the diode: more gain and a swing of about 0..0.85 V, not bistable;
* f is close to linear in tail current). Tail of each cell = mirror of vbp_vi (V2I part,
* 3 x the V2I diode current) + floor (26 fingers, always on, keeps band 0 running at
* Vctr = 0, review R9) + band bits b0..b4 (2^k LSB each; 1 LSB = 9 fingers of 2 um a
* cell, 36 uA nominal), all mirrored from the gate line idac.
* idac: a VOLTAGE, the low-passed gate line of the band iDAC from zarin_bias (review
* L7): the iDAC reference diode (20 uA of VDD/R current, 5 fingers of 2 um at
* L = 0.3 behind a dummy switch) sits in zarin_bias, whose RC (pole about 10 kHz,
* capacitor to vdd) filters its reference noise; every finger here copies 4 uA.
* Band plan (review L6): the band current follows VDD/R and the ring is faster hot and
* at ff, so band 0 binds at ff, 85 C (f_0(VL) <= 365 MHz) and band 31 at ss, -40 C
* (f_31(VH) >= 850 MHz); between them the frequency at one setting moves about 1.75x.
* The floor (26 fingers, 52 in the first cut) and the LSB (9 fingers, 6 in the first
* cut) are set so both ends hold with a few % of margin; the band step is then about
* 15 % of f at band 0 (a binary iDAC steps linearly in current, see
* docs/failures/ring-band-step.md), and the V2I part is 3x (2.5x in the first cut) so
* that step <= 0.6 x span holds at band 0 and Kvco >= 80 MHz/V at band 31, ss, -40 C.
* b_k high = bit on (1.8 V CMOS). op/on: ring outputs, each swinging about 0..0.85 V.
* Geometry rule (ad/as/pd/ps): nf fingers of wf = w/nf, nf+1 contacted strips 0.29 um
* long; area 0.29*wf a strip; perimeter 0.58 a strip plus wf for an outer strip; nf
* even: source holds both outer strips.
* Tails and iDAC mirrors L = 0.3 (2 x Lmin, flicker of the tail current); the switching
* pair, loads and latch stay at 0.15: this kit's pfet threshold is far higher at 0.3,
* and a first cell at 0.3 did not fit the headroom (docs/failures/ring-pair-headroom.md).
.subckt zarin_ring vdd vss vbp_vi idac b0 b1 b2 b3 b4 op on
* bit inverters (b_k high -> bk_n low -> PMOS switch on)
XIN0 b0_n b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XIP0 b0_n b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XIN1 b1_n b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XIP1 b1_n b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XIN2 b2_n b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XIP2 b2_n b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XIN3 b3_n b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XIP3 b3_n b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XIN4 b4_n b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
XIP4 b4_n b4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
* ---- stage 1: in op/on, out x2/y2, tail t1
XP1A y2 op t1 t1 sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06  $ input pair, 12 x 4 um, bulk = tail well
XP1B x2 on t1 t1 sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06
XN1A y2 y2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9  $ diode load, 8 x 4 um
XN1B x2 x2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
XN1C y2 x2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74  $ latch, 0.6 of the load
XN1D x2 y2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
XT1V t1 vbp_vi vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=12 ad=3.48 as=4.06 pd=3.48 ps=8.06  $ V2I part, 3 x the V2I diode XPD (4 fingers)
XT1F t1 idac vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=0.3 nf=26 ad=7.54 as=8.12 pd=7.54 ps=12.12  $ floor, 26 fingers, 104 uA nominal
XT1S0 s1_0 b0_n vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=9 ad=2.9 as=2.9 pd=4.9 ps=4.9  $ bit 0 switch
XT1M0 t1 idac s1_0 vdd sky130_fd_pr__pfet_01v8 w=18 l=0.3 nf=9 ad=2.9 as=2.9 pd=4.9 ps=4.9  $ bit 0: 1 LSB
XT1S1 s1_1 b1_n vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=18 ad=5.22 as=5.8 pd=5.22 ps=9.8
XT1M1 t1 idac s1_1 vdd sky130_fd_pr__pfet_01v8 w=36 l=0.3 nf=18 ad=5.22 as=5.8 pd=5.22 ps=9.8  $ bit 1: 2 LSB
XT1S2 s1_2 b2_n vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=36 ad=10.44 as=11.02 pd=10.44 ps=15.02
XT1M2 t1 idac s1_2 vdd sky130_fd_pr__pfet_01v8 w=72 l=0.3 nf=36 ad=10.44 as=11.02 pd=10.44 ps=15.02  $ bit 2: 4 LSB
XT1S3 s1_3 b3_n vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=0.15 nf=72 ad=20.88 as=21.46 pd=20.88 ps=25.46
XT1M3 t1 idac s1_3 vdd sky130_fd_pr__pfet_01v8 w=144 l=0.3 nf=72 ad=20.88 as=21.46 pd=20.88 ps=25.46  $ bit 3: 8 LSB
XT1S4 s1_4 b4_n vdd vdd sky130_fd_pr__pfet_01v8 w=288 l=0.15 nf=144 ad=41.76 as=42.34 pd=41.76 ps=46.34
XT1M4 t1 idac s1_4 vdd sky130_fd_pr__pfet_01v8 w=288 l=0.3 nf=144 ad=41.76 as=42.34 pd=41.76 ps=46.34  $ bit 4: 16 LSB
Cw1A x2 vss 15f  $ wire-load estimate of the planned core, removed once drawn
Cw1B y2 vss 15f  $ wire-load estimate of the planned core, removed once drawn
* ---- stage 2: in x2/y2, out x3/y3, tail t2
XP2A y3 x2 t2 t2 sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06  $ input pair, 12 x 4 um, bulk = tail well
XP2B x3 y2 t2 t2 sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06
XN2A y3 y3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9  $ diode load, 8 x 4 um
XN2B x3 x3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
XN2C y3 x3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74  $ latch, 0.6 of the load
XN2D x3 y3 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
XT2V t2 vbp_vi vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=12 ad=3.48 as=4.06 pd=3.48 ps=8.06  $ V2I part, 3 x the V2I diode XPD (4 fingers)
XT2F t2 idac vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=0.3 nf=26 ad=7.54 as=8.12 pd=7.54 ps=12.12  $ floor, 26 fingers, 104 uA nominal
XT2S0 s2_0 b0_n vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=9 ad=2.9 as=2.9 pd=4.9 ps=4.9  $ bit 0 switch
XT2M0 t2 idac s2_0 vdd sky130_fd_pr__pfet_01v8 w=18 l=0.3 nf=9 ad=2.9 as=2.9 pd=4.9 ps=4.9  $ bit 0: 1 LSB
XT2S1 s2_1 b1_n vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=18 ad=5.22 as=5.8 pd=5.22 ps=9.8
XT2M1 t2 idac s2_1 vdd sky130_fd_pr__pfet_01v8 w=36 l=0.3 nf=18 ad=5.22 as=5.8 pd=5.22 ps=9.8  $ bit 1: 2 LSB
XT2S2 s2_2 b2_n vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=36 ad=10.44 as=11.02 pd=10.44 ps=15.02
XT2M2 t2 idac s2_2 vdd sky130_fd_pr__pfet_01v8 w=72 l=0.3 nf=36 ad=10.44 as=11.02 pd=10.44 ps=15.02  $ bit 2: 4 LSB
XT2S3 s2_3 b3_n vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=0.15 nf=72 ad=20.88 as=21.46 pd=20.88 ps=25.46
XT2M3 t2 idac s2_3 vdd sky130_fd_pr__pfet_01v8 w=144 l=0.3 nf=72 ad=20.88 as=21.46 pd=20.88 ps=25.46  $ bit 3: 8 LSB
XT2S4 s2_4 b4_n vdd vdd sky130_fd_pr__pfet_01v8 w=288 l=0.15 nf=144 ad=41.76 as=42.34 pd=41.76 ps=46.34
XT2M4 t2 idac s2_4 vdd sky130_fd_pr__pfet_01v8 w=288 l=0.3 nf=144 ad=41.76 as=42.34 pd=41.76 ps=46.34  $ bit 4: 16 LSB
Cw2A x3 vss 15f  $ wire-load estimate of the planned core, removed once drawn
Cw2B y3 vss 15f  $ wire-load estimate of the planned core, removed once drawn
* ---- stage 3: in x3/y3, out x4/y4, tail t3
XP3A y4 x3 t3 t3 sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06  $ input pair, 12 x 4 um, bulk = tail well
XP3B x4 y3 t3 t3 sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06
XN3A y4 y4 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9  $ diode load, 8 x 4 um
XN3B x4 x4 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
XN3C y4 x4 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74  $ latch, 0.6 of the load
XN3D x4 y4 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
XT3V t3 vbp_vi vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=12 ad=3.48 as=4.06 pd=3.48 ps=8.06  $ V2I part, 3 x the V2I diode XPD (4 fingers)
XT3F t3 idac vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=0.3 nf=26 ad=7.54 as=8.12 pd=7.54 ps=12.12  $ floor, 26 fingers, 104 uA nominal
XT3S0 s3_0 b0_n vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=9 ad=2.9 as=2.9 pd=4.9 ps=4.9  $ bit 0 switch
XT3M0 t3 idac s3_0 vdd sky130_fd_pr__pfet_01v8 w=18 l=0.3 nf=9 ad=2.9 as=2.9 pd=4.9 ps=4.9  $ bit 0: 1 LSB
XT3S1 s3_1 b1_n vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=18 ad=5.22 as=5.8 pd=5.22 ps=9.8
XT3M1 t3 idac s3_1 vdd sky130_fd_pr__pfet_01v8 w=36 l=0.3 nf=18 ad=5.22 as=5.8 pd=5.22 ps=9.8  $ bit 1: 2 LSB
XT3S2 s3_2 b2_n vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=36 ad=10.44 as=11.02 pd=10.44 ps=15.02
XT3M2 t3 idac s3_2 vdd sky130_fd_pr__pfet_01v8 w=72 l=0.3 nf=36 ad=10.44 as=11.02 pd=10.44 ps=15.02  $ bit 2: 4 LSB
XT3S3 s3_3 b3_n vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=0.15 nf=72 ad=20.88 as=21.46 pd=20.88 ps=25.46
XT3M3 t3 idac s3_3 vdd sky130_fd_pr__pfet_01v8 w=144 l=0.3 nf=72 ad=20.88 as=21.46 pd=20.88 ps=25.46  $ bit 3: 8 LSB
XT3S4 s3_4 b4_n vdd vdd sky130_fd_pr__pfet_01v8 w=288 l=0.15 nf=144 ad=41.76 as=42.34 pd=41.76 ps=46.34
XT3M4 t3 idac s3_4 vdd sky130_fd_pr__pfet_01v8 w=288 l=0.3 nf=144 ad=41.76 as=42.34 pd=41.76 ps=46.34  $ bit 4: 16 LSB
Cw3A x4 vss 15f  $ wire-load estimate of the planned core, removed once drawn
Cw3B y4 vss 15f  $ wire-load estimate of the planned core, removed once drawn
* ---- stage 4: in x4/y4, out on/op, tail t4
XP4A op x4 t4 t4 sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06  $ input pair, 12 x 4 um, bulk = tail well
XP4B on y4 t4 t4 sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06
XN4A op op vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9  $ diode load, 8 x 4 um
XN4B on on vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
XN4C op on vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74  $ latch, 0.6 of the load
XN4D on op vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=1.16 ps=11.74
XT4V t4 vbp_vi vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=12 ad=3.48 as=4.06 pd=3.48 ps=8.06  $ V2I part, 3 x the V2I diode XPD (4 fingers)
XT4F t4 idac vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=0.3 nf=26 ad=7.54 as=8.12 pd=7.54 ps=12.12  $ floor, 26 fingers, 104 uA nominal
XT4S0 s4_0 b0_n vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=9 ad=2.9 as=2.9 pd=4.9 ps=4.9  $ bit 0 switch
XT4M0 t4 idac s4_0 vdd sky130_fd_pr__pfet_01v8 w=18 l=0.3 nf=9 ad=2.9 as=2.9 pd=4.9 ps=4.9  $ bit 0: 1 LSB
XT4S1 s4_1 b1_n vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=18 ad=5.22 as=5.8 pd=5.22 ps=9.8
XT4M1 t4 idac s4_1 vdd sky130_fd_pr__pfet_01v8 w=36 l=0.3 nf=18 ad=5.22 as=5.8 pd=5.22 ps=9.8  $ bit 1: 2 LSB
XT4S2 s4_2 b2_n vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=36 ad=10.44 as=11.02 pd=10.44 ps=15.02
XT4M2 t4 idac s4_2 vdd sky130_fd_pr__pfet_01v8 w=72 l=0.3 nf=36 ad=10.44 as=11.02 pd=10.44 ps=15.02  $ bit 2: 4 LSB
XT4S3 s4_3 b3_n vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=0.15 nf=72 ad=20.88 as=21.46 pd=20.88 ps=25.46
XT4M3 t4 idac s4_3 vdd sky130_fd_pr__pfet_01v8 w=144 l=0.3 nf=72 ad=20.88 as=21.46 pd=20.88 ps=25.46  $ bit 3: 8 LSB
XT4S4 s4_4 b4_n vdd vdd sky130_fd_pr__pfet_01v8 w=288 l=0.15 nf=144 ad=41.76 as=42.34 pd=41.76 ps=46.34
XT4M4 t4 idac s4_4 vdd sky130_fd_pr__pfet_01v8 w=288 l=0.3 nf=144 ad=41.76 as=42.34 pd=41.76 ps=46.34  $ bit 4: 16 LSB
Cw4A on vss 15f  $ wire-load estimate of the planned core, removed once drawn
Cw4B op vss 15f  $ wire-load estimate of the planned core, removed once drawn
.ends zarin_ring
