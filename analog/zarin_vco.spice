* zarin_vco: thin level of ZARIN's VCO (not a listed cell; decks .include it).
* V-to-I -> ring core with the band iDAC -> differential-to-CMOS. ck = D2S output.
* The leaves are supplied by signoff from [library] cells.
.subckt zarin_vco vdd vss en vctr ib_v2i idac ib_d2s b0 b1 b2 b3 b4 ck
xv2i vdd vss en vctr ib_v2i vbp_vi zarin_v2i
xring vdd vss vbp_vi idac b0 b1 b2 b3 b4 op on zarin_ring
xd2s vdd vss op on ib_d2s ck zarin_d2s
.ends zarin_vco
