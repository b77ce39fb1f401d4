# v2i: no current at the bottom of the window

**Seen.** First cut of zarin_v2i (throwaway deck, kit tt): follower XM1 10/0.15
with its bulk at vss, at Ib = 2.5 uA. At Vctr = VL - 0.1 = 0.53 V the
follower's source s sat at 6 mV, so the output current was about zero and
Gm at 0.53 V was 0.15 of Gm at 1.2 V.

**Cause.** Vgs of XM1 with body effect (0.5-0.65 V) is as large as VL - 0.1, so
s = Vctr - Vgs reaches ground inside the window.

**Fix.** XM1 80/0.15 at Ib = 0.5 uA, with its bulk tied to its source (its own
p-well in deep n-well): Vgs about 0.45 V and constant at 27 C and above.

**Still open at -40 C.** The threshold rises in the cold and the window's
bottom falls with VDD at ss: `signoff sim signoff/zarin.toml tuning --corner
tt --at temp=-40` gives v2i_gm_min_us = 3.4 (v2i_gm_max_us = 58.1), and
`--corner ss --at temp=-40` gives 0 (Iout at VL 1.4 uA instead of about
7 uA). An NMOS follower cannot reach VL - 0.1 = 0.50 V at ss, -40 C; a fix
needs a PMOS (complementary) input path or a higher window.

**Fixed in the second cut** (review L3): the follower XM1 is a low-Vt device
(nfet_01v8_lvt, 160/0.15 at 0.5 uA), Vgs1 about 0.4 V at ss, -40 C, and a
low-Vt level-shift follower frees the top of the window; the cascodes are
self-biased (doc/failures/v2i-cascode-cold.md). `signoff sim
signoff/zarin.toml tuning --corner ss --at temp=-40` then gives
v2i_gm_min_us = 48.2, v2i_gm_max_us = 51.1, v2i_gm_dev_pct = 3.0.

