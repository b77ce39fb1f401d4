* Behavioural stand-in for zarin_ladder: ideal taps at 0.35, 0.48 and 0.62 of
* vdd and ideal park switches (1 kohm on) from vm to vctr and to vc.
.subckt zarin_ladder vdd vss en park parkb vctr vc vl vm vh
bl vl vss v = 0.35*v(vdd,vss)*v(en,vss)/v(vdd,vss)
bm vm vss v = 0.48*v(vdd,vss)*v(en,vss)/v(vdd,vss)
bh vh vss v = 0.62*v(vdd,vss)*v(en,vss)/v(vdd,vss)
.model park_sw sw(vt=0.9 vh=0.1 ron=1k roff=1e12)
s1 vm vctr park vss park_sw
s2 vm vc park vss park_sw
.ends zarin_ladder
