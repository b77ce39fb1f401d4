# Mismatch: a device written with m and no mult draws one finger's spread

**Seen.** Rows carry_overlap_7_8, _15_16 and _23_24, bench carries (bands 7,
8, 15, 16, 23 and 24 at the taps VL and VH on the drawn ring).
`signoff sim signoff/zarin.toml carries --corner tt --samples 12`
(2026-12-23): overlap 7 <-> 8 from -17.8 to 81.4 % (mean 39.6, sigma 27.2,
3sigma -42.1), 15 <-> 16 from -100 to 71.1 % (mean -0.8, sigma 55.0, 3sigma
-165.7; in two samples band 16 ran below band 15 at both taps), 23 <-> 24
from -18.8 to 87.0 % (mean 39.3, sigma 28.8, 3sigma -47.2), against at least
20. Nominal: 48.4, 47.9 and 47.0 %.

**Cause.** The kit draws each device's threshold shift once per instance, as
AGAUSS / sqrt(l w mult), and `mult` enters nothing else. An instance line's
`m` multiplies the device but leaves `mult` at 1, so `m=160` is 160 fingers
with one finger's shift, all alike, where 160 drawn fingers would average to
a thirteenth of it. A plain ngspice test under the tt_mm section, seeds 1 to
6: nfet 3/2 at Vgs 0.9 V, `m=16` spread its current as much as one device did
(about 1 %), `m=16 mult=16` a quarter of that. The drawn ring's netlist folds
Magic's equal fingers into `m` (m = 2 to 160 on 115 of its 133 devices; the
band legs' mirrors are m = 10, 20, 40, 80, 160 of w = 2, l = 0.3), and
zarin_cp (21 devices, the pump's legs) and zarin_bias (XMdac2) use `m` too.
So every sampled figure of these blocks overstates the spread of their
largest devices, most of all the band legs that the carries compare.

The same rows on a scratch copy of the netlists with `mult` equal to `m`
(a scratch configuration naming that copy, same command and day): overlap
7 <-> 8 mean 47.3 %, sigma 4.8, 3sigma 33.0; 15 <-> 16 46.7, 4.7, 32.6;
23 <-> 24 46.1, 4.8, 31.6; all three met. The pump's row there reads 8.78 %
against 10.39 (doc/failures/mismatch-pump-reference.md).

**Fix.** Not made here: the fold (layout) and the netlists (analog) are not
this bench's. Write `mult=M` beside every `m=M` on a kit MOSFET, in the fold's
output and in the schematics; nominal figures do not move, as `mult` appears
only in the mismatch term.

Later: with the pump's larger unit devices and 16-unit reference the pump's row
reads 1.65 % (failure note "zarin_cp: up-down match under mismatch far over 2 %", attempt 6).
