* zarin_vco: the VCO, V-to-I, ring core with the band iDAC and D2S; a thin level, not a
* listed cell: decks .include it, signoff supplies the leaves.
.subckt zarin_vco vdd vss en vctr ib_v2i idac ib_d2s b0 b1 b2 b3 b4 ck
xv2i vdd vss en vctr ib_v2i vbp_vi zarin_v2i
xring vdd vss vbp_vi idac b0 b1 b2 b3 b4 op on zarin_ring
xd2s vdd vss op on ib_d2s ck zarin_d2s
.ends zarin_vco
