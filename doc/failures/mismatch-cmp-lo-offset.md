# zarin_cmp_lo: offset under mismatch over 10 mV

**Seen.** Row cmp_lo_offset, bench cmp (the mid-point of the two trip points
less the ideal tap, which is the input-referred offset with the hysteresis
taken out). `signoff sim signoff/zarin.toml cmp --corner tt --samples 20`
(2026-12-23): lo_offset_mv from -10.08 to 5.55 mV, mean -0.86, sigma 3.88,
3sigma -12.50 to 10.78 against +-10; one sample is over on its own. Nominal
0.02 mV. zarin_cmp_hi in the same run: -3.11 to 4.42 mV, sigma 2.13, 3sigma
-5.52 to 7.26, met. The same run's lo_hyst_mv spans 24.8 to 42.3 mV (one
sample over the budget's 40) and hi_hyst_mv 23.4 to 38.4.

**Cause.** A least-squares fit of the offset to the pairs' threshold shifts
(delvto printed from each sample's operating point) holds R^2 1.000: offset =
-(dVt XM1 - dVt XM2) - 0.42 (dVt XM3 - dVt XM4) - 0.43 (dVt XM5 - dVt XM6).
The PMOS input pair (16/0.5) gives 3.25 mV sigma, the diode loads (2/1) 1.40
and the cross-coupled pair that sets the hysteresis (2.6/1) 1.56; the output
stage gives nothing. The NMOS input pair of zarin_cmp_hi (8/1) draws less
spread than the PMOS pair of the same area.

**Fix.** Not made (analog is not this bench's). 3sigma within 10 mV needs
sigma below about 3.1 mV: the input pair at twice its area (about 2.3 mV) with
the loads and the cross-coupled pair at twice theirs gives about 2.7 mV.

## Attempts

Each on a copy of zarin_cmp_lo with only the named devices changed (finger
widths kept, so no device changes bin; the tail stays 10 uA), run by bench
cmp through a scratch configuration (outside the tree) that names the copy,
with the row cmp_lo_offset as in signoff: `signoff sim <scratch config> cmp
-j 1 --corner tt --samples 20` for the spread, and `... --corner tt,ss,ff
--samples 0` for the nominal figures, one ngspice run at a time, 2026-12-23.
The draws are those of signoff's run: today's copy reproduces its figures
exactly, and hi_offset_mv reads -3.11 to 4.42 mV, sigma 2.13, in every
attempt, as there. Delays are lo_delay_rise_ns /
lo_delay_fall_ns (steps 50 mV past the tap).

- A: input pair, diode loads, cross-coupled pair and the output stage's
  mirror (XM7, XM8, to keep its ratio 1) at twice W, same L: XM1/XM2 32/0.5
  nf 8, XM3/XM4 and XM7/XM8 4/1 nf 2, XM5/XM6 5.2/1 nf 2.
- B: the same devices at twice W and twice L: XM1/XM2 32/1, XM3/XM4 and
  XM7/XM8 4/2, XM5/XM6 5.2/2.
- C: the input pair alone at four times its area, W/L kept: XM1/XM2 32/1
  nf 8; the loads as today.

Samples at tt, 20:

| | lo_offset_mv min..max | mean | sigma | 3sigma | lo_hyst_mv min..max (sigma) | delay rise / fall mean, ns |
|---|---|---|---|---|---|---|
| today | -10.08..5.55 | -0.86 | 3.88 | -12.50..10.78 | 24.8..42.3 (4.75) | 10.47 / 12.23 |
| A | -7.40..3.92 | -0.60 | 2.81 | -9.02..7.82 | 25.4..38.8 (3.65) | 15.96 / 17.73 |
| B | -4.85..2.82 | -0.40 | 1.91 | -6.12..5.33 | 33.4..41.7 (2.25) | 33.78 / 38.05 |
| C | -7.51..4.11 | -0.55 | 2.62 | -8.41..7.30 | 26.9..44.7 (4.84) | 12.06 / 14.28 |

Nominal (no mismatch): trip fall / rise (V), hysteresis (mV), delay rise /
fall (ns), lo_power_mw; ripple_toggles 0 everywhere.

| | tt | ss | ff |
|---|---|---|---|
| today | 0.6151 / 0.6450, 29.9, 10.24 / 12.37, 0.0427 | 0.5819 / 0.6151, 33.2, 11.46 / 14.03, 0.0409 | 0.6489 / 0.6741, 25.2, 8.52 / 10.54, 0.0438 |
| A | 0.6154 / 0.6447, 29.3, 15.52 / 17.62, 0.0434 | 0.5826 / 0.6144, 31.8, 17.96 / 20.10, 0.0414 | 0.6488 / 0.6742, 25.4, 13.15 / 15.08, 0.0448 |
| B | 0.6121 / 0.6479, 35.8, 33.33 / 37.96, 0.0418 | 0.5785 / 0.6186, 40.1, 38.37 / 43.99, 0.0402 | 0.6464 / 0.6767, 30.3, 26.59 / 32.88, 0.0423 |
| C | 0.6139 / 0.6461, 32.2, 11.78 / 14.27, 0.0418 | 0.5807 / 0.6163, 35.6, 13.68 / 16.27, 0.0402 | 0.6479 / 0.6751, 27.2, 9.75 / 12.36, 0.0423 |

**Adopted?** A is the candidate: its 3sigma meets +-10 mV (1 mV of margin),
its hysteresis stays at 25 to 32 mV nominal and inside 20-40 mV in every
sample, and it costs 5 to 6 ns of delay and 0.001 mW. It also narrows the
hysteresis spread (sigma 3.65 mV against today's 4.75). B has the lowest
spread but is not adopted: its hysteresis reaches 40.1 mV at ss nominal
(41.7 in one sample at tt), 6 to 7 mV above today's at each corner, and
its delay triples (44 ns at ss). C meets
3sigma with 1.6 mV of margin and is the fastest, but is not adopted as it
stands: it leaves the loads' spread, and with it today's hysteresis spread
(sigma 4.84 mV, one sample at 44.7 mV against today's 42.3), so it would
need the loads enlarged as well (which is A's direction).
None is applied to analog/ here; the budget's 20-40 mV on the hysteresis under
mismatch is not a row, and A's 38.8 mV worst sample stands near it.
