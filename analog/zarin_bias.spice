* zarin_bias: bias currents, the pump's VDD/R unit and the band iDAC's filtered gate line.
* idac is a voltage, not a current: the gate of the iDAC reference diode XPR through Rf,
* with Cf to vdd (review L7); park shorts Rf and adds a second diode, so that the line
* settles fast after en.
* This kit's res_high_po is about 320 ohm/sq plus about 345 ohm.um/w of heads, not
* 2 kohm/sq: the lengths below are set from simulation.
* ad/as/pd/ps: nf strips of 0.29 um, drain ceil(nf/2), source floor(nf/2)+1;
* ad = nd 0.29 w/nf, pd = nd 2 (w/nf + 0.29).

.subckt zarin_bias vdd vss en park ib_v2i ib_amp ib_cmp ib_d2s iu idac

* ---- enable inverter (switch gates only)
XMie enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- beta multiplier, 10 uA a branch
* M1: the reference of every ib_* output; L = 2 for output resistance and matching
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* M2: K = 4
XM2 vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
* R1: about 10 uA at tt
XR1 ns vss vss sky130_fd_pr__res_high_po w=0.69 l=17.7
* M3/M4: PMOS mirror; wide so that Vsg (~1.1 V, this kit's PMOS Vth is
* near 0.9 V) leaves M2 in saturation at 1.71 V
XM3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* en low: vbp to vdd, vbn to vss
XMd1 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd2 vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- start-up: Ms1 pulls vbp down while vbn is low
* Ms2: weak pull-up of sx, about 0.3 uA
XMs2 sx enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Ms3: outpulls Ms2 once vbn is up
XMs3 sx vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4 sx enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs1 vbp sx vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- outputs: sinks ratioed to M1
* ib_amp 1x M1 = 10 uA
XMo1 ib_amp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* ib_v2i 2x = 20 uA
XMo2 ib_v2i vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* ib_cmp 2x = 20 uA (10 uA to each comparator's diode)
XMo3 ib_cmp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* ib_d2s 4x = 40 uA
XMo4 ib_d2s vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* ---- VDD/R reference (review R7): the amplifier holds s at vdd/2 through Mfb's gate vg,
* I(Rm) = 20 uA at tt; Ra = Rb, one geometry, so vref is vdd/2 exactly
XMdv dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRa dtop vref vss sky130_fd_pr__res_high_po w=0.35 l=100
XRb vref vss vss sky130_fd_pr__res_high_po w=0.35 l=100
XRm vdd s vss sky130_fd_pr__res_high_po w=0.69 l=92
* amplifier: 5 uA tail; vg non-inverting in s
XMt tl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa ox s tl vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMb vg vref tl vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMla ox ox vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMlb vg ox vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* en low: vg to vss (iu and XPR off)
XMd3 vg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Mfb: 20 fingers of 1 um, the unit of the copies
XMfb s vg vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
* Mdac = Mfb: 20 uA into XPR
XMdac dg vg vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38

* ---- band iDAC reference and its gate-line filter (review L7)
* XPR is diode-connected through XPRC, the ring's band-leg switch, on XCMB, the ring's
* vcas diode, both at the ring's density: XPR sits at the legs' Vsd, and the legs copy
* it exactly (review M1)
XPR sr dg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74  $ 20 uA, 5 x 2 um
XPRC dg vcasb sr vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=5 ad=1.305 as=1.305 pd=10.74 ps=10.74  $ its cascode, 5 x 1.5 um: the legs' switch
XCMB vcasb vcasb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ vcasb diode, the ring's XCB at 4 uA a 4 um finger
XMcb vcasb vg vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74  $ 4 uA of VDD/R current (4 Mfb fingers)
* Rf: 800 kohm (about 0.92 kohm an um). Its noise left on the line above the pole,
* sqrt(4kT/Rf)/(2 pi f Cf), falls as Rf or Cf grows: 230 kohm with 20 pF (pole 35 kHz)
* left about 7 ps of jitter at ss. Cf stays 20 pF for the bias's start within 1 us.
XRf dg idac vss sky130_fd_pr__res_high_po w=0.35 l=870
* Cf: 11 x 1.82 pF to vdd, so that the line holds the mirrors' Vsg when vdd moves
XCf idac vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
* park bypass across Rf: the line sits 0.8-1.2 V below vdd, so both halves conduct (the
* PMOS barely at ss). Wide: with the NMOS half at 2 um its resistance and Cf left a
* 140 ns tail on the line's settling at ss, 85 C (start 1.05 us with the boost at 2x);
* its charge on Cf when park falls is about 0.1 mV
XMpk parkb park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpkp parkb park vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSbn dg park idac vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ bypass, NMOS half
XSbp dg parkb idac vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ bypass, PMOS half
* park boost: XPR2 and its 40 uA sink join XPR on dg while park is high, at the same
* density: three times the current to pull Cf down after en (slew about 0.33 us, not
* 1 us). 2x XPR, not the first cut's 3x, keeps the bias within 0.3 mW at ff with park
* high (0.281 mW at 85 C, 0.327 with 60 uA); start 0.75 us at ss, 85 C
XPR2 sr2 dg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48  $ 40 uA, 10 x 2 um, only while park
XPRC2 d2 vcasb sr2 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=10 ad=2.175 as=2.61 pd=17.9 ps=21.48  $ its cascode, as XPRC
XSdn d2 park dg vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ XPR2's drain to dg while park (transmission gate: a few mV at 40 uA)
XSdp d2 parkb dg vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMdac2 k2 vg vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=20 m=2 mult=2 ad=2.9 as=3.19 pd=25.8 ps=28.38  $ 2 x Mfb: 40 uA
XSk2 dg park k2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ the boost sink on dg only while park
* en low: dg and idac to vdd (ring mirrors off)
XMod dg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* XMoi long and narrow: as 0.84/0.15 it leaked 0.29 nA through Rf at ss, 85 C, moving
* idac 0.23 mV over the line's 16 us after park fell (f -0.011 %/us;
* doc/failures/ring-drift-after-close.md); 0.42/2 leaks about 1 % of that
XMoi idac en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* iu: 3 Mfb fingers, 3 uA
XMiu iu vg vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16

.ends zarin_bias
