* Behavioural stand-in for zarin_vco: f = f_b + kvco (Vctr - VM), 32 bands of 22 MHz from
* 300 MHz at VM, 150 MHz/V. The phase is a voltage on 1 F (1 V a cycle); vgo starts the
* integration after the operating point.
.subckt zarin_vco vdd vss en vctr ib_v2i idac ib_d2s b0 b1 b2 b3 b4 ck
.param fb0=300e6 fstep=22e6 kvco=150e6 vmr=0.48
vgo go vss pwl(0 0 1p 1)
rph ph vss 1e15
bf vss ph i = v(go,vss) * v(en,vss)/v(vdd,vss) * max(1e6, fb0 + fstep*(v(b0)+2*v(b1)+4*v(b2)+8*v(b3)+16*v(b4))/v(vdd,vss)
+ + kvco*(v(vctr,vss) - vmr*v(vdd,vss)))
cph ph vss 1
bck ck vss v = v(vdd,vss) * 0.5 * (1 + tanh(8*sin(6.283185307*v(ph,vss))))
rv2i vdd ib_v2i 10k
rdac vdd idac 10k
rd2s vdd ib_d2s 10k
.ends zarin_vco
