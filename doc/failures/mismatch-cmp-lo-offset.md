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

**Fix (adopted).** The input pair at four times its first area, W only
(XM1/XM2 64/0.5, nf 16, fingers of 4 kept), and the diode loads, the
cross-coupled pair and the output mirror at twice W (XM3/XM4 and XM7/XM8
4/1 nf 2, XM5/XM6 5.2/1 nf 2; the latch ratio 1.3 and the mirror's 1:1
kept): attempt F below. 3sigma -7.24 / +6.31 mV at signoff's draws, and
lo_hyst_mv 25.31 to 38.58 mV in every sample; the tail stays 10 uA. Past twice its
area the pair moves the offset less each time (D, E, F: the loads' share,
about 1.5 mV sigma at twice their area, stays), and larger loads buy little
offset for their delay (G). 3sigma within 10 mV needs sigma below about 3.1 mV.

## Attempts

Each on a copy of zarin_cmp_lo with only the named devices changed (finger
widths kept, so no device changes bin; the tail stays 10 uA), run by bench
cmp through a scratch configuration (outside the tree) that names the copy,
with the row cmp_lo_offset as in signoff: `signoff sim <scratch config> cmp
-j 1 --corner tt --samples 20` for the spread, and `... --corner tt,ss,ff
--samples 0` for the nominal figures, one ngspice run at a time, 2026-12-23.
The draws are those of signoff's run: the first cut's copy reproduces its figures
exactly, and hi_offset_mv reads -3.11 to 4.42 mV, sigma 2.13, in every
attempt, as there. Delays are lo_delay_rise_ns /
lo_delay_fall_ns (steps 50 mV past the tap).

- A: input pair, diode loads, cross-coupled pair and the output stage's
  mirror (XM7, XM8, to keep its ratio 1) at twice W, same L: XM1/XM2 32/0.5
  nf 8, XM3/XM4 and XM7/XM8 4/1 nf 2, XM5/XM6 5.2/1 nf 2.
- B: the same devices at twice W and twice L: XM1/XM2 32/1, XM3/XM4 and
  XM7/XM8 4/2, XM5/XM6 5.2/2.
- C: the input pair alone at four times its area, W/L kept: XM1/XM2 32/1
  nf 8; the loads as in the first cut.

Then on A's loads (XM3/XM4, XM7/XM8 4/1 nf 2, XM5/XM6 5.2/1 nf 2), the pair
changed alone, each on a copy folder of analog/ named by a scratch copy of
signoff/zarin.toml whose cells are read from `$vdir` (not committed):
`signoff sim <scratch config> cmp -D vdir=<copy> --corner tt --samples 20
-j 2` and `... --corner tt,ss,ff --samples 0`, `... --corner ss,tt --at
temp=-40 --samples 0`, 2026-12-23, working tree on b7d7c53:

- D: XM1/XM2 32/1 nf 8 (A's pair at twice L: four times the first area).
- E: XM1/XM2 48/0.5 nf 12 (three times the first area, L kept).
- F: XM1/XM2 64/0.5 nf 16 (four times, L kept). **Adopted.**
- G: E with the loads at three times their first area: XM3/XM4 and
  XM7/XM8 6/1 nf 3, XM5/XM6 7.8/1 nf 3.

Samples at tt, 20:

| | lo_offset_mv min..max | mean | sigma | 3sigma | lo_hyst_mv min..max (sigma) | delay rise / fall mean, ns |
|---|---|---|---|---|---|---|
| first cut (b7d7c53) | -10.08..5.55 | -0.86 | 3.88 | -12.50..10.78 | 24.8..42.3 (4.75) | 10.47 / 12.23 |
| A | -7.40..3.92 | -0.60 | 2.81 | -9.02..7.82 | 25.4..38.8 (3.65) | 15.96 / 17.73 |
| B | -4.85..2.82 | -0.40 | 1.91 | -6.12..5.33 | 33.4..41.7 (2.25) | 33.78 / 38.05 |
| C | -7.51..4.11 | -0.55 | 2.62 | -8.41..7.30 | 26.9..44.7 (4.84) | 12.06 / 14.28 |
| D | -6.50..3.35 | -0.49 | 2.32 | -7.45..6.46 | 28.4..42.7 (3.88) | 17.71 / 20.45 |
| E | -6.69..3.25 | -0.52 | 2.46 | -7.88..6.85 | 25.3..38.6 (3.60) | 16.57 / 18.24 |
| F (adopted) | -6.29..3.21 | -0.47 | 2.26 | -7.24..6.31 | 25.3..38.6 (3.60) | 17.28 / 18.95 |
| G | -6.19..3.20 | -0.48 | 2.33 | -7.48..6.51 | 26.2..37.8 (3.14) | 21.97 / 23.76 |

A second draw (`--seed 2`, same command) shows how far one draw of 20 moves
sigma: A -3.93..3.38 mV, sigma 2.07, 3sigma -6.65..5.76, hysteresis
24.4..36.6; F -3.37..2.65, sigma 1.59, 3sigma -5.07..4.44, hysteresis
24.3..36.3. A's sigma moved 2.81 -> 2.07 between the draws, so its 1 mV of
margin at signoff's draw is within a draw's own spread; F keeps 2.8 mV there
and 4.9 at the second.

Nominal (no mismatch): trip fall / rise (V), hysteresis (mV), delay rise /
fall (ns), lo_power_mw; ripple_toggles 0 everywhere.

| | tt | ss | ff |
|---|---|---|---|
| first cut (b7d7c53) | 0.6151 / 0.6450, 29.9, 10.24 / 12.37, 0.0427 | 0.5819 / 0.6151, 33.2, 11.46 / 14.03, 0.0409 | 0.6489 / 0.6741, 25.2, 8.52 / 10.54, 0.0438 |
| A | 0.6154 / 0.6447, 29.3, 15.52 / 17.62, 0.0434 | 0.5826 / 0.6144, 31.8, 17.96 / 20.10, 0.0414 | 0.6488 / 0.6742, 25.4, 13.15 / 15.08, 0.0448 |
| B | 0.6121 / 0.6479, 35.8, 33.33 / 37.96, 0.0418 | 0.5785 / 0.6186, 40.1, 38.37 / 43.99, 0.0402 | 0.6464 / 0.6767, 30.3, 26.59 / 32.88, 0.0423 |
| C | 0.6139 / 0.6461, 32.2, 11.78 / 14.27, 0.0418 | 0.5807 / 0.6163, 35.6, 13.68 / 16.27, 0.0402 | 0.6479 / 0.6751, 27.2, 9.75 / 12.36, 0.0423 |
| E | 0.6154 / 0.6446, 29.2, 16.18 / 18.18, 0.0435 | 0.5829 / 0.6142, 31.4, 18.58 / 20.67, 0.0416 | 0.6489 / 0.6741, 25.2, 13.32 / 15.34, 0.0451 |
| F (adopted) | 0.6154 / 0.6446, 29.2, 16.97 / 19.05, 0.0436 | 0.5830 / 0.6141, 31.1, 19.16 / 21.35, 0.0417 | 0.6489 / 0.6741, 25.2, 13.97 / 15.88, 0.0453 |

At ss, 1.71 V, -40 C (`--at temp=-40`), where the PMOS pair's Vsg leaves the
tail in triode (its power falls to 0.027 mW): hysteresis, delay rise / fall,
power: first cut 28.6, 14.12 / 27.46, 0.0265; A 28.6, 19.04 / 31.46, 0.0300;
E 28.5, 18.28 / 28.38, 0.0319; F 28.5, 18.22 / 26.87, 0.0333; G 29.0,
24.18 / 36.98, 0.0320. The wider pair lowers Vsg and gives the tail back
some headroom there, so F's slowest delay is below the first cut's.

**Adopted: F**, into analog/ (zarin_cmp_lo). A met by 1 mV at signoff's draw
and less than a draw's own spread; E and F keep A's hysteresis and its
spread (the loads set both) and cut the offset's; F keeps the slowest delay
below the first cut's. D's pair at L = 1 raised the hysteresis 3 mV (one sample at
42.7 mV). G narrows the hysteresis (sigma 3.14) but barely the offset, for
5 ns more at tt and 37 ns at ss, -40 C, near a REF period. B (twice L on
every device) and C as before. The input pair's gate, on Vctr, grows from
about 0.025 to 0.1 pF against Cx's 3 pF.

## The adopted sizes (F) in the product

Working tree on b7d7c53 with analog/zarin_cmp_lo.spice as committed
(zarin_cmp_hi unchanged), 2026-12-23:

- `signoff sim signoff/zarin.toml cmp --corner tt --samples 20 -j 2 --out
  build/scratch/cmp20`: row cmp_lo_offset met, 3sigma -7.24 / +6.31 mV
  (samples -6.29..3.21, mean -0.47, sigma 2.26); cmp_hi_offset met, -5.52 /
  +7.26 mV; lo_hyst_mv 25.31..38.58 and hi_hyst_mv 23.39..38.41 mV in every
  sample (20-40); lo delay rise 15.71..20.50, fall 17.34..21.57 ns.
- Nominal, `signoff sim signoff/zarin.toml cmp --corner tt,ss,ff --samples
  0 -j 2` and `... --at temp=-40,85`: trip fall / rise (V), hysteresis (mV),
  delay rise / fall (ns), lo_power_mw; ripple_toggles 0 at every point.

| | -40 C | 27 C | 85 C |
|---|---|---|---|
| tt, 1.8 V | 0.6167 / 0.6433, 26.6, 14.82 / 18.40, 0.0411 | 0.6154 / 0.6446, 29.2, 16.97 / 19.05, 0.0436 | 0.6152 / 0.6449, 29.6, 18.34 / 20.25, 0.0442 |
| ss, 1.71 V | 0.5843 / 0.6129, 28.5, 18.22 / 26.87, 0.0333 | | 0.5830 / 0.6141, 31.1, 19.16 / 21.35, 0.0417 |
| ff, 1.89 V | 0.6489 / 0.6741, 25.2, 13.97 / 15.88, 0.0453 | | 0.6475 / 0.6756, 28.1, 17.57 / 19.19, 0.0467 |

  The first cut's at the same points (the copy of b7d7c53's cell, same commands):
  tt 26.7, 9.90 / 14.31; 29.9, 10.24 / 12.37; 31.2, 11.29 / 12.70. ss
  28.6, 14.12 / 27.46; 33.2, 11.46 / 14.03. ff 25.2, 8.52 / 10.54; 29.2,
  10.73 / 12.19. The delay grows 4 to 8 ns at every point but one: lo's
  fall at ss, -40 C, the slowest, falls 0.6 ns; zarin_cmp_hi's stays 14.8 to
  17.5 ns.
- Crossings, `signoff sim tests/cases/crossings/zarin_crossings.toml cmp
  --corner C`: ss_cold 0.5843 / 0.6129 V, 28.5 mV, 18.22 / 26.87 ns,
  0.0333 mW; ff_hot_low 0.5845 / 0.6126, 28.1, 17.56 / 19.33, 0.0419;
  ss_rc_low 0.5830 / 0.6141, 31.1, 19.16 / 21.35, 0.0417; ff_rc_high
  0.6489 / 0.6741, 25.2, 13.97 / 15.88, 0.0453. zarin_cmp_hi's hysteresis
  31.8, 31.9, 31.6, 32.5 mV; ripple_toggles 0 at all four.

**The delay against the logic's timing** (architecture, Logic): lo and hi
pass two-flop synchronisers on REF (40 ns); tracking steps the band after
P = 8 consecutive cycles of lo or hi (320 ns) and then blanks 5.12 us;
RANGE_ERR reads them after the blanking; the search counts FB and does not
read them. The slowest output, 26.87 ns (lo falling, ss, -40 C), is inside
one REF period with 13 ns to spare, as the first cut's 27.46 ns was; at tt
the slowest is 19.05 ns, 21 ns to spare. A delay under one period puts off
the synchroniser's sample of a change by at most one REF edge, so tracking
acts at most one cycle later on its count of 8, and the blanking is 190
times the delay; the delay is also what keeps the comparator deaf to the
ripple (0 toggles). The model bench takes the delay as the osc bench's trip
deck measures it (t_cmp), not the plan's 20 ns.
