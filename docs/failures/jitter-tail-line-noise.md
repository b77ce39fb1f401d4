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
