* zarin_top: the whole PLL, a thin level over the leaf blocks (not a listed cell, so that
* a drawn leaf keeps its layout); decks .include it with zarin_vco and zarin_mmd.
* Its REF buffer is a kit cell: decks include the kit's sky130_fd_sc_hd spice library
* beside it (bench/deck.py).
.subckt zarin_top vdd vss bias_en ref clk_out fb up_late dn_late lo hi
+ b0 b1 b2 b3 b4 p0 p1 p2 p3 n0 n1 n2 n3 n4 mmd_rst cp_en park parkb vctr vc
xbias vdd vss bias_en park ib_v2i ib_amp ib_cmp ib_d2s iu idac zarin_bias
* REF's input buffer (review M4): real edges at the detector, about 0.1 ns at tt into
* 5 fF; the phase error is read at refi and fb (specification, Figures, loop), so this
* delay is not counted in it
xrefbuf ref vss vss vdd vdd refi sky130_fd_sc_hd__clkbuf_2
xpfd vdd vss refi fb up upb dn dnb up_late dn_late zarin_pfd
xcp vdd vss cp_en up upb dn dnb n0 n1 n2 n3 n4 iu ib_amp vctr zarin_cp
xlpf vctr vc vss zarin_lpf
xvco vdd vss bias_en vctr ib_v2i idac ib_d2s b0 b1 b2 b3 b4 ck zarin_vco
xmmd vdd vss ck p0 p1 p2 p3 mmd_rst fb zarin_mmd
xobuf vdd vss ck clk_out zarin_obuf
xlad vdd vss bias_en park parkb vctr vc vl vm vh zarin_ladder
xclo vdd vss vl vctr ib_cmp lo zarin_cmp_lo
xchi vdd vss vctr vh ib_cmp hi zarin_cmp_hi
.ends zarin_top
