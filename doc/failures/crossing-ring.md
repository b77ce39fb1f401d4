# zarin_ring: Kvco under 80 MHz/V at ss, -40 C and at ss with res and cap low

**Seen.** `make crossings` (2026-12-23, working tree on d04ea3d), bench
tuning on the extracted ring, Kvco of each band as (f(VH) - f(VL)) /
(VH - VL) with the plan's window (0.35 and 0.62 VDD): kvco_min_mhz_per_v
60.68 at ss_cold (ss, 1.71 V, -40 C, res and cap high) and 70.25 at
ss_rc_low (ss, 1.71 V, 85 C, res and cap low), against the loop plan's
80-250 MHz/V; 91.90 at ff_hot_low and 101.85 at ff_rc_high. Kvco falls with
the band code at every crossing, and the least is band 31's: under 80 are
bands 22-31 at ss_cold and 26-31 at ss_rc_low. Every other band-plan figure
holds (f_0(VL) 124.5-264.9 MHz, f_31(VH) 870.5-1306.2 MHz, overlap at least
46.9 %, step at most 0.531 of a span, no failed point).

**Cause.** The one of doc/failures/kvco-plan-ss.md (pending row kvco_plan):
the ring's df/dI falls as the tail current rises, so Kvco falls about 2x
from band 0 to band 31. ss_cold is the ss corner at -40 C, the osc bench's
worst point already (60.50 MHz/V there, measured trip points); ss_rc_low
reads above ss itself (66.43 at ss, 85 C in the osc bench, whose window is
the measured trip points): with res_high_po low the V-to-I's degeneration is
smaller (its Gm 192-198 uS over the window, same run). No crossing adds a case of its own; the gain trim of the
architecture (Kvco trim) is the planned fix.
