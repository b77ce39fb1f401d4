* zarin_obuf: CMOS output buffer, D2S output to CLK_OUT into 100 fF. Two inverters
* tapered about 3.5x keep the polarity and a short delay (about 115 ps at tt), so
* little duty error; stage 1 is P-heavy (5 / 1.5) so that mid rises as fast as it falls.
* w = 6 at nf = 4 stops the nfet's model with negative u0: nf = 2
* (doc/failures/obuf-nf-model-range.md).
* ad = int((nf+1)/2) 0.29 w/nf, as = int((nf+2)/2) 0.29 w/nf; pd, ps 2 (w/nf + 0.29) a strip.
.subckt zarin_obuf vdd vss in out
* stage 1: ~8 fF in; drives stage 2's 22 um of gate (~35 fF)
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* stage 2: 100 fF; the 16 um PMOS (8 fingers of 2) gives ~85 ps rise, the 6 um NMOS
* (2 fingers of 3) ~75 ps fall, both well inside 150 ps
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
.ends zarin_obuf
