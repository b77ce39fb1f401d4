# v2i: low-Vt follower fixed the bottom, then the cascode starved XM2 at ss, -40 C

**Seen.** Throwaway decks (the tuning bench's V2I-alone part with the corner's
models, ngspice 45, not a signoff bench), Gm over [VL-0.1, VH+0.1]:
1. XM1 as nfet_01v8_lvt, all else as the first cut: the bottom came back at
   tt and ff, but the top collapsed: Gm 0.8 to 47 uS at ss, -40 C; 26.6 to
   56.2 uS at tt, 27 C (XM1's drain d = vdd - Vsg2 fell below s + Vds,sat).
2. With a low-Vt follower XSF between d and XM2's gate (d = e + Vgs_sf):
   within 4 % at tt, ff and ss, 85 C, but at ss, -40 C Gm dipped to 32.5 uS
   against 47 uS (18 %), with XM2's drain a at 1.34-1.70 V on 1.71 V.

**Cause.** The cascodes XC2/XC3 had their gate on vcs, an NMOS diode at
1.25 uA (about 0.7 V at ss, -40 C), so a = vcs + Vsg_c sat within 0.1 V of
vdd: XM2 and its copy XM3 ran in triode and the copy ratio moved with s. A
fixed cascode bias cannot serve both ends: at ff, 85 C the same gate would
put a below s.

**Fix.** Self-biased cascodes: XC2/XC3 gates on e (XM2's own gate), four times
XM2's width, so XM2 keeps Vsd = Vsg2 - Vsg_c at every corner; XM1 160/0.15
(wider, deeper weak inversion) for the bottom at ss, -40 C. Same decks: Gm
deviation 3.0 % (ss, -40 C), 3.8 % (ss, 85 C), 2.4 % (ff, -40 C), 2.6 % (ff,
85 C). Signoff figures: see the tuning bench (v2i_gm_dev_pct) at every corner
and temperature end.
