* Behavioural stand-in for zarin_bias: ideal sinks of the nominal currents,
* on while en is high; each current fades to zero as its node nears vss, so
* that an unloaded node is not pulled below ground.
.subckt zarin_bias vdd vss en park ib_v2i ib_amp ib_cmp ib_d2s iu idac
bv2i ib_v2i vss i = 20u*v(en,vss)/v(vdd,vss)*min(1, max(0, v(ib_v2i,vss)/0.2))
bamp ib_amp vss i = 10u*v(en,vss)/v(vdd,vss)*min(1, max(0, v(ib_amp,vss)/0.2))
bcmp ib_cmp vss i = 20u*v(en,vss)/v(vdd,vss)*min(1, max(0, v(ib_cmp,vss)/0.2))
bd2s ib_d2s vss i = 40u*v(en,vss)/v(vdd,vss)*min(1, max(0, v(ib_d2s,vss)/0.2))
biu iu vss i = 3u*v(en,vss)/v(vdd,vss)*min(1, max(0, v(iu,vss)/0.2))
bdac idac vss i = 20u*v(en,vss)/v(vdd,vss)*min(1, max(0, v(idac,vss)/0.2))
.ends zarin_bias
