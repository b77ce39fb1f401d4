* zarin_obuf -- CMOS output buffer, D2S output to CLK_OUT into 100 fF.
*
* Ports (architecture, section Blocks): vdd vss in out
*   in   rail-to-rail clock from zarin_d2s (about 8 fF of input capacitance)
*   out  the same clock, not inverted, into the 100 fF output load
*
* Two tapered inverters, ~3.5x a stage: ~8 fF in, ~30 fF at mid, 100 fF out.
* Two stages keep the polarity and the delay short (~115 ps at tt), which keeps the
* duty error small: duty moves with the difference of the rise and fall delays.
* The P/N ratios are set for 50 % out from a 50 % in at tt: stage 1 is P-heavy
* (5 / 1.5) so that mid rises as fast as it falls into stage 2's gates.
* Budget: duty 45-55 %, 10-90 % edges <= 150 ps, <= 1 mW at 775 MHz (bench/obuf.sp).
*
* Devices: L = 0.15 (speed). Diffusion rule (kit schematic rule), finger width
* wf = w/nf: ad = int((nf+1)/2) x 0.29 x wf, as = int((nf+2)/2) x 0.29 x wf,
* pd = 2 int((nf+1)/2) (wf + 0.29), ps = 2 int((nf+2)/2) (wf + 0.29).
* Finger counts are kept where the kit's continuous model is valid (w = 6, nf = 4
* stops the nfet with negative u0: nf = 2 used).
.subckt zarin_obuf vdd vss in out
* stage 1: ~8 fF input (the brief's ~10 fF); drives stage 2's 22 um of gate (~35 fF)
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* stage 2: 100 fF; the 16 um PMOS (8 fingers of 2) gives ~85 ps rise, the 6 um NMOS
* (2 fingers of 3) ~75 ps fall, both well inside 150 ps
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
.ends zarin_obuf
