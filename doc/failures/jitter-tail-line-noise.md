# jitter: V-to-I and iDAC-line noise far over their budget at ss

**Seen.** `python3 bench/jitter.py --standalone --header <the models part of
a deck signoff wrote at ss> --vdd 1.71 --temp 85 --corner ss --band 22
--vctr 0.7754` (leaves of the working tree, with the iDAC gate-line filter in
zarin_bias; loop at plan values with this run's Kvco; 775.0 MHz): v2i
10.73 ps, idac_line 7.94 ps, bias 1.19 ps, so V-to-I + bias + iDAC line =
13.4 ps against the architecture's 4 ps (Budgets, Jitter); total 14.56 ps of
15 before PFD and divider (3 ps budget, not modelled). At tt (`python3
bench/jitter.py --standalone`, band 15): v2i 13.3, idac_line 6.9, bias
1.3 ps. The ring itself meets its budget (5.18 ps, L(1 MHz) = -100.1
dBc/Hz at ss) but its 1/f^3 corner is 0.98 MHz at ss against 200 kHz.

**Cause.** Mean tail-current noise from the run's .noise (A/sqrt(Hz) a tail,
white and 1/f at 1 MHz, ss): the V-to-I's NMOS output mirror XN1/XN2 (8/0.5)
1.0e-11 and 2.3e-11 each, then XPD and XM3, all multiplied 3x by the tail
mirrors; df/dI = 0.77 MHz/uA makes that frequency noise, which the loop only
suppresses below about 0.75 MHz. On the iDAC line the filter resistor Rf
(230 kohm) dominates, 1.2e-11 at 1 MHz: above the 35 kHz pole its noise falls
only as 1/(2 pi f Rf Cf), and about 160 mirror fingers a tail (gm of several
mS) turn the 2 nV/sqrt(Hz) left on the line into tail current.

**Fix.** Not made here (ANALOG's blocks): the V-to-I needs lower noise in
its output mirror and diode (longer L and lower gm/I of XN1/XN2/XPD, or a
smaller 3x copy into the tails with the gain taken in the degeneration), and
the iDAC line a larger Cf for the same pole with a smaller Rf, or
degenerated mirrors. The jitter bench names each source, so the fix is
judged by the same command.

## The V-to-I's part

**Seen.** `python3 bench/jitter.py --standalone --header <the models part of
a deck signoff wrote at ss> --vdd 1.71 --temp 85 --corner ss` on the first
cut (band 22, Vctr 0.821 V, fc 0.76 MHz; 330 s of CPU): total 13.11 ps, v2i
11.10, idac_line 3.88, ring 5.13, pump 2.35, bias 1.20, R 0.56. At tt
(`python3 bench/jitter.py --standalone`, band 15; 440 s): total 14.92, v2i
13.41. A throwaway deck (the tuning bench's V-to-I part with .noise of one
24/0.3 tail's current, ss, 85 C, Vctr 0.82 V) split the tail's noise at
1 MHz, 3.7e-11 A/sqrt(Hz): XN1 and XN2 1.0e-11 white and 2.1e-11 1/f each,
XPD 6.9e-12, XM3 6.6e-12, XM1 5.1e-12, XM2 4.6e-12, XPI 3.4e-12. Tried in
that deck:
- XN1/XN2 at equal W/L and 4x L (32/2): 1/f fell to 0.6e-11, white stayed at
  1.0e-11 (3.6 to 2.1e-11 in all); 8/2 (4x Vov) cut white only to 0.8e-11.
  Length alone cannot reach the budget.
- 2x Ib (XPI 0.84, XM1 320): XM1's and XPI's shares fell by 1.3 and 1.1, but
  the bias's current noise reaches the tails through Ib 22 % more (0.27 to
  0.32 A/A at 1 MHz; 0.24 on the first cut). With everything below, the jitter bench at ss gave
  v2i 3.40 and bias 1.64 ps against 3.51 and 1.35 ps without it: the same
  RSS, so Ib stays.
- The step response: the tuning bench's 20 mV step at VM overshoots 92 to
  231 % on the first cut (the FVF loop rings at 75-100 MHz; the second
  pole is e, which the 4 uA follower drives into the wide cascodes' gates),
  so its v2i_t90_ns is short because it rings.

**Cause.** In this kit the NMOS mirror's white noise hardly follows gm/I, and
the 3x copy into each tail multiplies whatever the output path carries; a
current mirror's noise only falls with degeneration (the device's noise
divided by 1 + gm Rs, 4kT/Rs added).

**Fix tried (zarin_v2i; taken out again, see the end).** XN1/XN2 nfet_01v8_lvt 32/1 on 7.5 kohm (gm Rs about 4);
XM2/XM3 on 1.25/2.5 kohm; the follower XSF/XSK 3x wider (about 12 uA) to
damp the loop. The same commands on the working tree: ss total 7.96 ps, v2i
3.51, bias 1.35, idac_line 4.02, ring 5.23, pump 2.33, R 0.55 (band 22, fc
0.74 MHz; 304 s of CPU); tt total 7.57, v2i 3.63, bias 1.28, idac_line 3.58
(band 15; 442 s). V-to-I + bias + iDAC line at ss: 5.5 ps RSS, still over
the 4 ps of the architecture (Budgets, Jitter): the iDAC line (4.0 ps) and
XPD, which must match the tails and now gives the largest part of the
V-to-I's 3.5 ps, are left. The tuning bench's figures before and after
(`signoff sim signoff/zarin.toml tuning --corner C --at temp=T`):

| figure | ss, -40 C before | after | tt, 27 C before | after | ff, 85 C before | after |
|---|---|---|---|---|---|---|
| v2i_gm_dev_pct | 3.008 | 3.107 | 1.597 | 0.9348 | 2.745 | 0.7219 |
| v2i_iout_vl_ua | 7.548 | 7.669 | 19.6 | 19.4 | 35.06 | 33.78 |
| v2i_iout_vh_ua | 30.9 | 31.36 | 47.24 | 46.5 | 68.04 | 65.25 |
| v2i_t90_ns | 4.306 | 5.839 | 4.494 | 5.728 | 4.699 | 5.607 |
| v2i_power_mw | 0.1783 | 0.1927 | 0.2864 | 0.2977 | 0.4313 | 0.4364 |
| f_b0_vl_mhz | 135.4 | 135.8 | 223.5 | 222.8 | 352 | 346.7 |
| f_b31_vh_mhz | 900.6 | 901.3 | 1228 | 1226 | 1570 | 1565 |
| kvco_min_mhz_per_v | 80.72 | 81.91 | 113.4 | 110.8 | 125.3 | 119.9 |
| overlap_min_pct | 49.37 | 50.18 | 52.51 | 52.24 | 47.28 | 50.97 |
| step_max_pct | 22.24 | 22.17 | 17.88 | 17.95 | 14.46 | 14.74 |
| power_mw | 5.99 | 5.829 | 5.739 | 5.742 | 5.746 | 5.715 |
| failed_points | 0 | 0 | 0 | 0 | 0 | 0 |

Gm stays within 3.2 % and the output current at VL and VH within 4.1 %
(lower at ff, 85 C: the band plan's ends move the safe way). v2i_t90_ns is
19 to 36 % longer, but the step no longer rings: in the throwaway deck the
overshoot of the 20 mV step falls from 92-231 % to 8-67 % over the nine
corner and temperature points, and the time to settle within 5 % from 26 ns
or more (most points still ringing at the end of the 30 ns window) to 10-15
ns. The V-to-I draws 1 to 8 % more (v2i_power_mw; 4 % at tt).

**Taken out: the model bench's oscillator table did not settle with it.**
The whole CI run of 0d9eeb5 (this V-to-I in it) stopped the model bench at
tt and at ss on the oscillator table at -40 C: "table at -40 C, band 4,
Vctr 0.615 V: not settled, the window's halves differ by 0.402 %" (tt;
0.492 % at ss, Vctr 0.582 V), against the table's limit of 0.3 % (bench/
osc.py, DRIFT_MAX_PCT); every model row at tt and ss went unmeasured. The
same table points settled with the first-cut V-to-I (CI run of 9f5cc95).
Not traced yet: each table point starts from the DC operating point and
reads 8 periods after 3 of settling, so a slower recovery of vbp_vi from the
ring's start-up kick through the tails' gate-drain capacitance (the
degenerated mirror and the slower FVF loop) is the first suspect; a direct
run of that point with both V-to-Is is the next step. The first-cut V-to-I
is back in analog/zarin_v2i.spice, and the row jitter stays unmet (16.73 ps
at ss, CI run of 9f5cc95); the degenerated V-to-I's sizes are the ones
above. Recorded attempts at the row: this one.

A first look at the failing point, after the run (scratch decks in /tmp, not
a bench): the table deck's own header, netlists and hold of the iDAC line
(the failing run's cells_used.spice with the degenerated V-to-I, and the
first cut's from the run of c1c2483), band 4, Vctr 0.615 V, tt, -40 C, one
transient of 400 ns at a fixed 16 ps step. Both V-to-Is settle alike: f
345.29 / 345.37 / 345.17 / 345.13 MHz at 10 / 20 / 120 / 300 ns with the
degenerated one, 344.96 / 345.04 / 344.81 / 344.81 with the first cut;
vbp_vi within 0.5 mV from 10 ns on; 8 periods from 14-25 ns split into
halves differ by 0.013-0.017 % with either (single periods scatter 0.01 %).
So the 0.40 % the table read is not a slow recovery of the V-to-I seen in a
plain transient at a fine step; what differs in the table's own run (each
point's operating point after `alter`, its time step from the period
assumed, its 8-period window) is the next thing to trace.

## The table's reading traced; the degenerated V-to-I back, 1:1 at three times the current (review M3)

**The table point, traced.** The 0.40 % (tt) and 0.49 % (ss) at -40 C, band
4 at VL, were the bench's reading, not the circuit (doc/failures/
osc-table-ck-edge-scatter.md). Reproduced on 2026-12-21 by calling bench/
osc.py's osc_run as osc_table does (bands 0-4 at the table's seven Vctr
points, 8 periods a window, -40 C, zarin_v2i of 0d9eeb5, headers of `signoff
sim signoff/zarin.toml tuning --corner tt|ss`): +0.402 % and -0.492 % at
that very point. The table read its periods at ck, whose 80 ps edge gets one
or two time points at the table's step (52 ps there), so single periods
scatter by up to +-0.5 % and a line through 8 of them moves as much; the
ring's differential output op - on in the same run gave a drift of -0.008 %,
and a four times finer step read at most 0.034 % from ck. The first cut read
up to 0.197 % at the same 35 points: which point draws a large reading
depends on where the time points fall. What differed from the plain
transient of the section above was the time step (52 ps against 16 ps) and
the short window, not the operating point after `alter`. Fix (bench/osc.py,
osc_run): periods and drift from the rising zero crossings of op - on, ck
checked to rise as often; DRIFT_MAX_PCT stays 0.3 %. Same calls: every point
within 0.025 %.

**The V-to-I.** analog/zarin_v2i.spice: the output path degenerated as in
0d9eeb5, the output diode XPD plain and now the size of one ring tail's V2I
device (24/0.3, 12 fingers), each tail copying it 1:1 at three times the
first cut's Iout, so the tails carry the same current. Attempts, each with a
design deck of the tuning bench's V-to-I part (ideal 20 uA bias, four tail
loads, a 24/0.3 replica at vbp_vi; nine corner and temperature points) and
`python3 bench/jitter.py --standalone --header <ss header> --vdd 1.71 --temp
85 --corner ss --netlist <leaves with the attempt>` (2026-12-21, band 23,
Vctr 0.821 V, fc 0.74-0.75 MHz):
- k = 1.5 (XM3 60/0.25 = 1.5 x XM2 40/0.25, R 8 kohm; XM2/XM3 on 1.25/0.83
  kohm, XC3 240/0.15, XN1/XN2 96/1 on 2.5 kohm, follower 5x the first cut's
  current): v2i 2.31 ps, bias 1.20 ps, total 7.34 ps; Gm within 2.95 %, Iout
  1-4 % under three times the first cut's, overshoot of the 20 mV step 11-70 %,
  but 0.546 mW at tt, VM, over the V-to-I's 0.5 mW (architecture, Budgets).
- k = 3 (XM2 20/0.25 on 2.5 kohm carries a third of Iout, XM3 60/0.25, R 16
  kohm): 0.482 mW; v2i 2.56 ps, bias 1.42 ps (XR, XM2 and Ib reach the
  output with twice the gain); overshoot 27-85 %, settling within 5 % in
  15-21 ns. The follower's current trades against it: 32 uA gave 37/64/34 %
  at tt 27 C, ff -40 C, ss -40 C but 0.504 mW; 12 uA gave 70/106/67 %.
- k = 3 with XM2/XM3 and their cascodes at half the width (10/0.25, 30/0.25,
  40/0.15, 120/0.15: half the load on e, the FVF loop's second pole):
  overshoot 10-51 %, settling 11.5-14.7 ns, 0.479 mW; v2i 2.54 ps, bias 1.42
  ps; but Iout at VL 4-6 % under three times the first cut's (Ib's offset now
  x 3) and Gm 2.4 % low at tt.
- the same with XR's two units at 32.5 um instead of 33.5 (R 3 % lower): the
  final sizes (analog/zarin_v2i.spice).

Tuning bench, `signoff sim signoff/zarin.toml tuning --corner C --at temp=T`
(2026-12-21; before: the tree at 45a52aa, whose replica was the first cut's
8/0.3 diode, so its v2i_gm_* and v2i_iout_* are shown times three, what each
tail's V2I part carried; after: this change, replica 24/0.3):

| figure | tt -40 | tt 27 | tt 85 | ss -40 | ss 27 | ss 85 | ff -40 | ff 27 | ff 85 |
|---|---|---|---|---|---|---|---|---|---|
| v2i_gm_dev_pct before | 2.12 | 1.60 | 2.84 | 3.01 | 1.67 | 3.56 | 2.67 | 2.11 | 2.74 |
| v2i_gm_dev_pct after | 1.42 | 0.84 | 0.76 | 3.04 | 1.21 | 1.24 | 1.01 | 0.64 | 0.73 |
| v2i_gm_min/max_us before (x3) | 168.7/176.0 | 167.3/172.8 | 159.1/168.3 | 144.5/153.4 | 146.2/151.1 | 137.4/147.5 | 197.0/207.8 | 195.0/203.4 | 187.4/197.9 |
| v2i_gm_min/max_us after | 172.4/177.4 | 169.5/172.4 | 164.3/166.9 | 149.5/158.9 | 150.8/154.5 | 145.9/149.5 | 198.6/202.6 | 194.4/196.9 | 187.8/190.6 |
| v2i_iout_vl_ua before (x3) | 40.65 | 58.81 | 73.90 | 22.64 | 38.76 | 52.43 | 67.08 | 88.08 | 105.18 |
| v2i_iout_vl_ua after | 40.12 | 57.87 | 71.81 | 22.13 | 38.29 | 51.13 | 66.13 | 86.05 | 101.55 |
| v2i_iout_vh_ua before (x3) | 124.73 | 141.73 | 154.47 | 92.70 | 108.01 | 119.66 | 170.45 | 189.84 | 204.12 |
| v2i_iout_vh_ua after | 126.03 | 141.48 | 152.76 | 95.19 | 109.45 | 120.02 | 169.20 | 186.34 | 198.63 |
| v2i_t90_ns before | 3.66 | 4.49 | 5.11 | 4.31 | 5.13 | 5.75 | 3.59 | 3.79 | 4.70 |
| v2i_t90_ns after | 5.15 | 6.01 | 6.85 | 6.28 | 7.32 | 8.39 | 4.29 | 5.02 | 5.71 |
| v2i_power_mw before | 0.247 | 0.286 | 0.317 | 0.178 | 0.212 | 0.239 | 0.348 | 0.395 | 0.431 |
| v2i_power_mw after | 0.421 | 0.490 | 0.543 | 0.305 | 0.366 | 0.412 | 0.591 | 0.673 | 0.735 |
| f_b0_vl_mhz before | 193.7 | 223.5 | 248.8 | 135.4 | 163.1 | 186.1 | 295.1 | 325.6 | 352.0 |
| f_b0_vl_mhz after | 193.4 | 222.4 | 245.9 | 135.2 | 162.6 | 184.5 | 294.4 | 323.1 | 346.5 |
| f_b31_vh_mhz before | 1190.0 | 1228.1 | 1241.6 | 900.6 | 966.7 | 997.1 | 1592.4 | 1612.5 | 1570.4 |
| f_b31_vh_mhz after | 1191.0 | 1227.9 | 1240.3 | 901.8 | 966.1 | 997.1 | 1591.9 | 1610.2 | 1567.0 |
| kvco_min_mhz_per_v before | 111.7 | 113.4 | 109.1 | 80.7 | 89.6 | 93.2 | 140.6 | 136.9 | 125.3 |
| kvco_min_mhz_per_v after | 114.2 | 114.4 | 109.5 | 83.8 | 88.9 | 95.4 | 140.2 | 135.6 | 124.7 |
| overlap_min_pct before | 52.7 | 52.5 | 52.5 | 49.4 | 50.2 | 51.1 | 55.1 | 54.6 | 47.3 |
| overlap_min_pct after | 53.3 | 53.4 | 53.7 | 51.2 | 51.4 | 52.1 | 49.2 | 54.1 | 53.1 |
| step_max_pct before | 20.2 | 17.9 | 16.1 | 22.2 | 19.3 | 17.3 | 17.9 | 16.1 | 14.5 |
| step_max_pct after | 20.2 | 18.0 | 16.4 | 22.3 | 19.4 | 17.5 | 18.0 | 16.3 | 14.8 |
| power_mw (V2I + ring + D2S) before | 5.803 | 5.739 | 5.748 | 5.990 | 5.868 | 5.932 | 5.368 | 5.781 | 5.746 |
| power_mw after | 5.980 | 5.940 | 5.963 | 5.943 | 6.022 | 6.101 | 5.609 | 6.045 | 6.019 |

failed_points 0 at every point, before and after. Gm stays within 3.1 % (the
window's 15 %); Iout at VL is 1.2-3.4 % under what the tails carried before
and at VH -2.7 to +2.7 %, so f_0(VL) moves down (the safe way where it binds,
ff 85 C: 346.5 MHz against 365) and f_31(VH) at ss, -40 C, where it binds,
reads 901.8 MHz (850). The V-to-I draws 0.490 mW at tt, VM (0.286 before):
each of its two output branches (XM3 into XN1, XN2 from XPD) carries three
times the first cut's Iout. The 20 mV step no longer rings as the first cut
did (overshoot 9-49 % in the design deck against the first cut's 92-231 %
above), and t90 is 20-46 % longer. The overlap at ff, -40 C moves between band pairs with the tuning
bench's two-period reading (pair 29 before, pair 22 after). en low: Iout 0
(design deck, nine points).

Jitter bench at ss, `python3 bench/jitter.py --standalone --header <the models
part of build/before_ss_27's deck from signoff sim ... tuning --corner ss>
--vdd 1.71 --temp 85 --corner ss` (2026-12-21, band 23, Vctr 0.821 V):

| source (ps) | before (first cut) | after |
|---|---|---|
| ring | 4.83 | 4.82 |
| V-to-I | 10.52 | 2.55 |
| bias | 1.18 | 1.43 |
| iDAC line | 4.20 | 4.13 |
| pump | 2.31 | 2.32 |
| R | 0.50 | 0.50 |
| total | 12.60 | 7.38 |
| V-to-I + bias + iDAC line | 11.37 | 5.06 |

The V-to-I's share by device (this run's jit_aux_c.raw through the same
transfer): XM1 21 % (white), XPD 18 %, XPI 16 %, XM2 11 %, XRP2 9 %, XM3 4 %,
XR 6 %; before, XN1 and XN2 gave 91 % (mostly 1/f). The bias's share rose by
0.25 ps because Ib reaches the output with gain 3 (2x the bias's noise
through Ib, as with the 2x Ib tried above). The model bench at ss with the
measured figures (`signoff sim signoff/zarin.toml model --corner ss`,
2026-12-21, 596 s wall; it ran a first form of the bench fix, which differed
only for a point whose ck has too few edges, none here): its table at -40 and
85 C settled (448 points; read
from op - on, the largest drift 0.086 %; the same windows read from ck would
have given up to 0.244 %), table_ok 1, and jitter 8.85 ps at ss (row 15,
stretch 12; CI of db9c862 16.73): ring 5.63, V-to-I 3.21, bias 1.75, iDAC
line 4.70, pump 3.28, R 0.60; V-to-I + bias + iDAC line 5.96 ps. The same at
tt (`--corner tt`, 2026-12-21, 638 s wall, the bench fix as committed): the
table at -40, 27 and 85 C settled (672 points, the largest drift 0.047 %;
from ck up to 0.236 %), table_ok 1, jitter 7.30 ps (ring 4.69, V-to-I 2.88,
bias 1.56, iDAC line 3.55, pump 2.77, R 0.57), v2i_gm_dev_pct 0.80, 0.65,
0.83 at -40, 27, 85 C. At ff (`--corner ff`, 2026-12-22, 632 s wall): tables
at -40 and 85 C settled (largest drift 0.032 %; from ck up to 0.181 %),
table_ok 1, bandwidth 1.321 to 1.586 MHz (CI of db9c862: 1.311 to 1.606),
jitter 6.29 ps (ring 4.39, V-to-I 2.66, bias 1.31, iDAC line 2.46, pump
2.28, R 0.52). Every model row was met at tt, ss and ff in these runs.
The osc bench where the band plan binds (`signoff sim signoff/zarin.toml osc
--corner ss --at temp=-40`, `--corner ff --at temp=85`, 2026-12-22, the bench
fix as committed): range_high 910.14 MHz at ss, -40 C (the README's CI worst
at ss 909.1), range_low 344.97 MHz at ff, 85 C (CI 350.6), band_overlap
54.39 and 55.42 %, settle_drift_max_pct 0.137 and 0.021 %.

**Left over: the iDAC line.** Alone it is over the 4 ps that V-to-I, bias
and iDAC line share (4.13 ps in the design run, 4.70 ps in the model bench);
88 % of it is the filter resistor Rf (800 kohm, Cf 20 pF, pole about 10 kHz in
zarin_bias), whose noise left on the line above the pole falls as
sqrt(4kT/Rf)/(2 pi f Cf): at the same pole a k times larger Cf and k times
smaller Rf leave 1/sqrt(k) of it. Design runs of the same jitter command with
only those two values changed in a copy of the leaves (2026-12-21; zarin_bias
itself not edited): Cf 40 pF, Rf 400 kohm: iDAC line 3.29 ps, the three
4.41 ps, total 6.94 ps; Cf 80 pF, Rf 200 kohm: iDAC line 2.61 ps, the three
3.92 ps, total 6.52 ps. Not checked in those runs: the bias's start-up and
the line's settling while bypassed (four times the capacitance for the same
park boost), and the area (44 MIM units of 30 x 30 um instead of 11).
Recorded attempts at the row jitter: the degenerated V-to-I of 0d9eeb5 (out
again), this one.
