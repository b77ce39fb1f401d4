# v2i: output copy drifted with Vctr, Gm off by up to 16 %

**Seen.** With XM2/XM3 (output device and its copy) at L = 0.15, the output Gm
rose 4.7x over [VL-0.1, VH+0.1] (throwaway deck, tt). At L = 0.25 it was
within 12 % at tt but `signoff sim signoff/zarin.toml tuning --corner ff`
gave v2i_gm_min_us = 52.8, v2i_gm_max_us = 73.3, v2i_gm_dev_pct = 16.3
(budget 15).

**Cause.** XM2's drain is s (0.05-0.7 V) while its copy XM3 drains into the
NMOS mirror (about 0.7 V): short PMOS change their current with Vsd (DIBL),
so the copy ratio moved with Vctr.

**Fix.** PMOS cascodes XC2/XC3, gate at vcs (an NMOS diode at 1.25 uA), hold
both drains at the same voltage. Same commands, final design: v2i_gm_dev_pct =
3.6 (tt), 4.5 (ss), 3.2 (ff).
