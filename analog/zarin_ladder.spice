* zarin_ladder: the window's taps VL, VM, VH (0.35, 0.48, 0.62 vdd) and the park switches
* (review R4). One res_high_po geometry for every segment, so the taps are ratios of
* lengths. This kit's res_high_po is about 325 ohm/sq plus a head of about 221 ohm at
* w = 1.41: lengths set from simulation (bench park), Men's on-resistance included.
* About 78 uA at tt and 98 uA at ff, 1.89 V (budget 100 uA).
* ad/as/pd/ps: nf strips of 0.29 um, drain ceil(nf/2), source floor(nf/2)+1;
* ad = nd 0.29 w/nf, pd = nd 2 (w/nf + 0.29).

.subckt zarin_ladder vdd vss en park parkb vctr vc vl vm vh

* enable inverter
XMie enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Men: w = 20 keeps Ron ~150 ohm (< 1 % of the ladder), absorbed in the top segment
XMen top enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* ladder, bottom to top: vss-vl 0.35, vl-vm 0.13, vm-vh 0.14, vh-vdd 0.38
XR1 vl vss vss sky130_fd_pr__res_high_po w=1.41 l=33.95
XR2 vm vl vss sky130_fd_pr__res_high_po w=1.41 l=11.82
XR3 vh vm vss sky130_fd_pr__res_high_po w=1.41 l=12.83
XR4 top vh vss sky130_fd_pr__res_high_po w=1.41 l=36.26

* park switch to vc (45 pF): NMOS w=10 carries the park near vm (~0.86 V,
* where this kit's PMOS, |Vth| ~ 0.9 V, is nearly off); PMOS w=20 helps
* from vdd; Ron ~ 0.4 kohm against the tap's 5.5 kohm. XMn1 in lvt: at ss, -40 C
* its source at VM above the body left the standard NMOS 2.35 kohm and the park
* 2.17 us (lvt: 1.18 us). Off, its gate sits 0.5 V or more below both ends for vc
* in [VL-0.1, VH+0.1], where it leaks no more (pA); only with vc near 0 V does the
* lvt leak more (4.5 nA at ff, 85 C against 18 pA)
XMn1 vm park vc vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMp1 vm parkb vc vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* park switch to vctr (Cx = 3 pF only): small, for low off leakage onto vctr
XMn2 vm park vctr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 vm parkb vctr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends zarin_ladder
