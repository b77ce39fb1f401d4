# cmp: first cut had no hysteresis

**Seen.** `signoff sim signoff/zarin.toml cmp --corner tt` on the first cut of
zarin_cmp_lo and zarin_cmp_hi: lo_hyst_mv = 0.37, hi_hyst_mv = 0.45 (budget
20-40 mV).

**Cause.** The cross-coupled load pair was drawn at 0.6 of the diode loads'
W/L. Positive feedback of a loop gain below one only raises the gain; the
load becomes bistable, and the trip points split, only when the cross-coupled
device is stronger than the diode (a = (W/L)cross / (W/L)diode > 1). A first
correction to a = 1.5 overshot: 48 mV (lo) and 49 mV (hi), same command.

**Fix.** a = 1.3 in zarin_cmp_lo (2.6/2) and 1.15 in zarin_cmp_hi (9.2/8):
lo_hyst_mv = 29.9, hi_hyst_mv = 31.6 at tt; 25-33 mV at ss, ff and at
-40/85 C (`--corner ss`, `--corner ff`, `--corner tt --at temp=-40,85`).
