* Behavioural stand-in for zarin_bias: ideal sinks, on while en is high, fading to zero
* near vss so that an unloaded node is not pulled below ground. idac: the kit's reference
* diode on an ideal 20 uA sink (the ring's mirrors see the right Vsg at the corner) and
* the line filter as ideal parts. The diode and park boost are the first cut's: a source
* switch, not the block's cascode, and 15 fingers on 60 uA, not 10 on 40 uA.
.subckt zarin_bias vdd vss en park ib_v2i ib_amp ib_cmp ib_d2s iu idac
bv2i ib_v2i vss i = 20u*v(en,vss)/v(vdd,vss)*min(1, max(0, v(ib_v2i,vss)/0.2))
bamp ib_amp vss i = 10u*v(en,vss)/v(vdd,vss)*min(1, max(0, v(ib_amp,vss)/0.2))
bcmp ib_cmp vss i = 20u*v(en,vss)/v(vdd,vss)*min(1, max(0, v(ib_cmp,vss)/0.2))
bd2s ib_d2s vss i = 40u*v(en,vss)/v(vdd,vss)*min(1, max(0, v(ib_d2s,vss)/0.2))
biu iu vss i = 3u*v(en,vss)/v(vdd,vss)*min(1, max(0, v(iu,vss)/0.2))
bdac dg vss i = 20u*v(en,vss)/v(vdd,vss)*min(1, max(0, v(dg,vss)/0.2))
xpr dg dg sr vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xprs sr vss vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* park boost
bdac2 dg vss i = 60u*v(en,vss)/v(vdd,vss)*v(park,vss)/v(vdd,vss)*min(1, max(0, v(dg,vss)/0.2))
xpr2 d2 dg sr2 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.3 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64
xprs2 sr2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64
bsw2 d2 dg i = v(d2,dg)*10m*v(park,vss)/v(vdd,vss)
rf dg idac 800k
cf idac vdd 20p
bbyp dg idac i = v(dg,idac)*1m*v(park,vss)/v(vdd,vss)
boff idac vdd i = v(idac,vdd)*1m*(1 - v(en,vss)/v(vdd,vss))
boffg dg vdd i = v(dg,vdd)*1m*(1 - v(en,vss)/v(vdd,vss))
.ends zarin_bias
