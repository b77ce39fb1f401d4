* Behavioural stand-in for zarin_cp: an ideal steered N x Iu into vctr, Iu = 3 uA; iu and
* ib_amp are resistors, so that an ideal bias sink has a load.
.subckt zarin_cp vdd vss en up upb dn dnb n0 n1 n2 n3 n4 iu ib_amp vctr
.param iu0=3u
bcp vctr vss i = -iu0*(v(n0)+2*v(n1)+4*v(n2)+8*v(n3)+16*v(n4))/v(vdd,vss)
+ * v(en,vss)/v(vdd,vss) * (v(up,vss)-v(dn,vss))/v(vdd,vss)
riu vdd iu 10k
ramp vdd ib_amp 10k
.ends zarin_cp
