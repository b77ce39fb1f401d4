# ring: band step above 5 % of f once the band plan holds at both temperature ends

**Seen.** With the floor and LSB set so that f_0(VL) <= 365 MHz and
f_31(VH) >= 850 MHz hold at every corner and at -40 and 85 C (review L6),
`signoff sim signoff/zarin.toml tuning --corner ss --at temp=-40` gives
step_max_pct = 22.2 (band 0, 135 MHz) and step_over_5pct_last_band = 12;
`--corner ff --at temp=85` gives step_max_pct = 14.5 and
step_over_5pct_last_band = 9, so at ff, 85 C every band that reaches 400 to
775 MHz (bands 0 to 9) steps by more than 5 % (12.1 % at band 0 at VM). The
first cut, which missed the band plan (822 MHz at ss, -40 C; 408 MHz at ff,
85 C), had 7.6 % at tt. step <= 0.6 x span holds (step_span_max 0.51 and
0.47, same runs).

**Cause.** One band code's frequency moves about 1.75x between ss, -40 C and
ff, 85 C (band 31 at VH: 900 against 1568 MHz, same runs): the band current
follows VDD/R (iu 2.53 against 3.64 uA, `signoff sim signoff/zarin.toml bias`
at the same two points) and the devices are faster at ff. So one corner must
span f_31(VH)/f_0(VL) of about 850/365 x 1.75 = 4.1 or more, and the V2I's
offset current at VL, which moves with the follower's Vgs (7.5 uA at ss,
-40 C against 35 uA at ff, 85 C, same runs), widens the low end further. A
binary iDAC steps linearly in current: 31 equal steps over a 4x range are
14 % or more of f at band 0 and stay above 5 % until f is about 3x f_0.

**Fix (not made; needs a decision above this block).** 5 % at every band
needs steps that grow with f: an iDAC with segments weighted by f (not
binary, so the logic's band code changes meaning), or a band current whose
corner spread cancels the devices' speed (it then no longer follows VDD/R,
against review R7), or more bands. The ring keeps the binary iDAC and the
plan's step <= 0.6 x span; the row budget_band_step stays open.
