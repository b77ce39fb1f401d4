# tuning bench: a slow band voided the run

**Seen.** `signoff sim signoff/zarin.toml tuning --corner ss --at temp=-40`
with the second cut's band plan: "the measure tb found nothing, and other
figures rest on it". Band 0 at VL runs at 135 MHz there, so the 19 ns deck
(6 ns start-up, then two periods) held fewer than three rising edges of ck,
and the first try's measure failed before the bench's own 45 ns retry.

**Cause.** The bench measured first and checked after; signoff voids a run in
which a measure that other lines use fails.

**Fix.** The bench counts the rising edges of ck after 6 ns on the waveform
(vector arithmetic, which cannot fail), runs a point again for 45 ns when it
has fewer than three, and measures only when three are there; band 0 at
Vctr = 0 runs 45 ns. Same command: rc 0, failed_points = 0,
f_b0_vl_mhz = 135.2.
