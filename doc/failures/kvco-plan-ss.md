# VCO: Kvco under the loop plan's 80 MHz/V at ss

## Attempts on Kvco at ss

**Seen.** The architecture (Loop plan) wants Kvco per band 80-250 MHz/V and
a crossover of at least 0.6 MHz at ss, N = 31. The release run of 70b8246
(osc bench, extracted ring) reads kvco_min_mhz_per_v 60.50, 64.20 and 66.43
at ss, -40, 27 and 85 C, and the model at ss a crossover of 0.562 MHz (N = 31,
band 23, Vctr 0.753 V, Kvco 83 MHz/V). The osc bench (bench/osc.py) takes
each band's Kvco as (f(VH) - f(VL)) / (VH - VL), VL and VH the comparators'
trip points, so a band's figure is its mean slope over the whole window.
From the same run's band tables:
- at every corner and temperature Kvco falls with the band code, from band 0
  to band 31: at ss, -40 C 138.44 to 60.50 MHz/V. The least is band 31 at
  each of the nine points; under 80 are bands 22-31 at ss, -40 C, 24-31 at
  27 C, 25-31 at 85 C. The bands that hold 775 MHz there read 72.5 and 70.3
  (bands 25, 26, -40 C), 80.6 and 78.3 (23, 24, 27 C), 85.3 and 83.0
  (22, 23, 85 C). tt and ff read 82.98 MHz/V or more (tt, -40 C, band 31).
- the greatest is band 0 at ff, -40 C: 206.74 MHz/V (kvco_max). The spread
  over bands, corners and temperatures is 206.74 / 60.50 = 3.42; 80-250 is
  3.125. No gain common to all bands can put every band inside: a gain that
  lifts ss, -40 C, band 31 to 80 (x 1.32) puts ff, -40 C, band 0 at 273.

**Runs.** Two kinds, both on 2026-12-23 in a worktree at a5cb01e after
`make layout`:
- the osc bench itself, `signoff sim signoff/zarin.toml osc --corner ss
  --at temp=-40` (384 s of wall): every figure the same as the release run's
  (kvco_min 60.50, kvco_max 138.44, f_31(VH) 872.926 MHz, overlap 50.29 %).
- a scratch driver (build/kvco/kv.py, not committed) that runs bench/osc.py's
  own osc_run for a few (band, Vctr) points on signoff's osc netlist (the
  extracted ring), with VL and VH from the release run's trip points, and
  reads beside f the VCO's supply current (V-to-I, ring, D2S: P_vco), stage
  1's tail voltage and, through 0 V sources, the current of zarin_v2i's
  output diode XPD and of the tail's V-to-I device XT1V (and of each band
  leg into tail 1 in one run). A run of 4-13 points takes 1-2 minutes of
  wall, two at a time. It reproduces the release run at the worst points: band 31 at
  ss, -40 C 843.083 / 872.912 MHz, Kvco 60.50 (release 843.098 / 872.926,
  60.50); band 0 at ff, -40 C 206.74 (206.74); band 31 at ss, 85 C 66.48
  (66.43); band 0 at ff, 85 C 193.26 (193.35), f_0(VL) 299.816 MHz
  (299.816). The points differ from the bench's by at most 0.03 % of f,
  with their time steps.

**Where in the window.** Band 31 at ss, -40 C, f at Vctr 0.583 (VL), 0.70,
0.80, 0.90, 1.00, 1.076 (VH), 1.15 V: 843.08, 850.38, 856.30, 862.41,
868.43, 872.91, 877.30 MHz; the slopes of the segments 62.5, 59.3, 61.0,
60.2, 58.8, 59.5 MHz/V. The band is low across the whole window, not at its
top: the segments differ by no more than the points' scatter (about 0.2 MHz
between two runs of one point with another first time step, 2 MHz/V on a
0.1 V segment). The tail sits at 1.384-1.394 V (mean; up to
1.52 V) of 1.71 V from VL to VH.

**Cause.** Band 31 against band 0, ss, -40 C, from VL to VH (the probe run):

| | band 0 | band 31 |
|---|---|---|
| XPD (V-to-I output) | +78.04 uA | +78.04 uA |
| tail 1's V-to-I device XT1V | +68.45 uA (88 %) | +64.65 uA (83 %) |
| band legs into tail 1 (all five on at band 31) | 0 | 1005.95 to 1004.30 uA (-1.65) |
| floor | -0.15 uA | -0.15 uA |
| tail current | 110.9 to 179.2 uA (+62 %) | 1113.8 to 1176.6 uA (+5.6 %) |
| f | 122.48 to 190.73 MHz (+56 %) | 843.11 to 872.94 MHz (+3.5 %) |
| df/dI | 1.00 MHz/uA | 0.47 MHz/uA |
| swing of op | 0.80-0.83 V | 1.00-1.04 V |

Kvco(31) / Kvco(0) = 0.437 = 0.92 (the tail current's step) x 0.475 (df/dI).
1. Most of it is the ring: at band 31's 1.1 mA a tail the ring's frequency
   grows 0.63 % for 1 % of tail current (0.90 at band 0), while its swing
   stays at 1.0 V across the window. Which part of the stage delay does not
   follow the current was not traced.
2. The steered legs' cascodes hold their current: the five legs lose 1.65 uA
   of 1006 over the window, 2.6 % of the tail's V-to-I step. The cascode bias
   (vcas) has nothing to recover here, so no attempt was spent on it.
3. The tail's V-to-I device passes 83 % of XPD's step at band 31 (88 % at
   band 0, 93-97 % at ff). Twice its width (attempt 2) did not change that,
   so it is not short of saturation: XPD is a diode at Vsd = Vsg, 1.09-1.20 V
   at ss, -40 C, the tail device at 0.32 V, and the copy follows the
   difference in Vsd (L = 0.3).

So the pending row's "the tail runs out of headroom at the top of the window
with the steered legs' cascodes" is not what these runs show.

**Attempts** (scratch copies of signoff's osc netlist, build/kvco/cells_*.spice;
nothing under analog/ or layout/ committed). Kvco in MHz/V, f in MHz,
P_vco in mW; "ss -40" is ss at -40 C and so on. The crossover is an estimate:
the model's 0.562 MHz times the ratio of band 23's slope at ss, 85 C over
0.70-0.80 V (the model's lock point 0.753 V), 80.56 before; the model
bench was not run.

| figure | before | 1. V-to-I Gm x 1.2 | 2. tail device 2x | 3. XPD at the tails' Vsd (ideal) + Gm x 1.12 |
|---|---|---|---|---|
| Kvco band 31, ss -40 (least) | 60.50 | 71.51 | 59.86 | 78.08 |
| Kvco band 26 (holds 775 MHz), ss -40 | 70.28 (release) | 83.04 | 69.41 | 90.15 |
| Kvco band 31, ss 85 | 66.48 | 78.02 | 66.79 | 81.20 |
| Kvco band 23 at 0.70-0.80 V, ss 85 | 80.56 | 95.18 | 80.72 | 97.85 |
| crossover at ss, N = 31 (estimate) | 0.562 | 0.664 | 0.563 | 0.683 |
| Kvco band 0, ff -40 (greatest; <= 250) | 206.74 | 241.30 | 207.23 | 244.30 |
| Kvco band 0, ff 85 | 193.26 | 223.86 | 195.30 | 219.73 |
| f_0(VL), ff 85 (plan <= 365, row <= 400) | 299.82 | 319.17 | 300.21 | 310.97 |
| f_31(VH), ss -40 (plan >= 850, row >= 775) | 872.91 | 880.07 | 870.86 | 884.58 |
| overlap 0/1, ss -40 / ff -40 / ff 85 (%) | 50.30 / 49.56 / 50.77 | 58.15 / 57.18 / 58.08 | 49.59 / 50.02 / 51.66 | 59.82 / 57.46 / 56.70 |
| P_vco (V-to-I, ring, D2S) band 16 at VM (0.864 V), tt 27 | 11.942 | 12.148 | not run | 12.129 |
| P_vco band 31 at VH, ss -40 | 9.032 | 9.217 | 9.025 | 9.255 |

1. **V-to-I gain** (build/kvco/cells_a1.spice): zarin_v2i's degeneration
   XRa, XRb from 32.5 to 26.9 um (2 x 7.79 to 2 x 6.49 kohm), Gm x 1.2, the
   most that ff, -40 C, band 0 allows. Each band's Kvco rises 16-18 %; band
   31 at ss, -40 C reaches 71.5, still under 80, while the crossover
   estimate rises to 0.66 MHz and ff, -40 C, band 0 stays 3.5 % under 250.
   XPD's Gm over [VL - 0.1, VH + 0.1] in four segments, band 0: ss, -40 C
   183.3, 188.3, 188.6, 178.7 uS (153.6-158.8 before); ff, 85 C, where the
   V-to-I's top binds, 224.4, 225.8, 224.7, 213.7 uS (188.0-190.4 before):
   the top segment 5 % down, inside the V-to-I's +-15 % (the model bench's
   own Gm rows were not run). The osc bench on this change (`signoff sim
   signoff/zarin.toml osc --corner ss --at temp=-40`, and `--corner ff`,
   analog/zarin_v2i.spice patched in the worktree and reverted, 333 and
   378 s of wall): ss, -40 C kvco_min 71.49, kvco_max 163.90, f_min 126.381,
   f_max 880.069, overlap_min 58.15 %, step_max 26.753 % (27.699 before);
   ff, -40 C kvco_min 132.00, kvco_max 241.30, f_min 276.560, f_max
   1606.370, overlap_min 57.17 %, step_max 20.177 % (21.386 before); the
   osc rows range_low, range_high and band_overlap met at both points.
2. **Tail device headroom** (build/kvco/cells_a2.spice): XPD and the four
   tails' XT*V twice as wide (24 fingers), same current. Band 31 at ss,
   -40 C reads 59.86 (copy 82 %, was 83 %); the wider device's diffusion
   slows the ring 0.2 %. No gain: the device was not short of saturation.
3. **The V-to-I's output diode at the tails' Vsd** (ideal, a design-run
   aid): XPD's drain held by a behavioural source at the four tails' mean
   voltage, filtered over 1 ns, so that the copy sees the tails' own Vsd
   (build/kvco/cells_a3t.spice). Alone: band 31 at ss, -40 C 70.64, band 0
   154.04; ff, -40 C, band 0 221.47 (the copy 97-101 % at these points). It
   lifts ss's high bands more than ff's band 0, and the spread falls from
   3.42 to 3.135, just over 80-250's 3.125: band 31 at ss, -40 C needs a gain
   of 1.133 to reach 80, ff, -40 C, band 0 allows 1.129. With Gm x 1.12
   (XRa, XRb 28.9 um; build/kvco/cells_a3.spice) band 31 reads 78.08 and ff
   band 0 244.30. The same source held at VDD - 0.35 V instead of the tails'
   voltage (cells_a3c.spice) acts as a plain gain: band 31 at ss, -40 C
   69.93, ff band 0 238.51.

**Fix.** None adopted here: no attempt brings every band to 80 MHz/V at ss
with ff's band 0 under 250, and even an ideal copy of the V-to-I into the
tails misses by 0.3 % in gain with no margin. What the runs leave:
- The plan's crossover (0.6 MHz at ss, N = 31) needs about 1.07 x the
  Kvco at the lock point (estimate); a plain V-to-I gain does that: attempt
  1 (x 1.2) gives about 0.66 MHz (estimate), ff, -40 C, band 0 at 241.30,
  and +0.2 mW at tt. The greatest bandwidth, 1.402 MHz in the release
  run, would move to about 1.65 MHz at the same ratio (estimate; the limits
  2.0, and 1.8 in the plan). Not taken: it moves the loop at
  every corner (the model's tables, bandwidth, phase margin, the V-to-I's
  own Gm rows) and the V-to-I's noise, already over its jitter budget
  (budget_v2i_noise), so the model bench at the three corners must judge it.
- Kvco 80-250 in every band needs Kvco that grows with the band current:
  for instance a part of the V-to-I's current scaled with the band code, or
  the iDAC's unit current tuned by Vctr. That changes the band plan and the
  band step; not tried.
