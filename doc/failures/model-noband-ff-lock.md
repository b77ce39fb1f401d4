# model bench: a no-band case wrong at ff, judged by the window

**Seen.** CI run of 9040666 (model bench at ff): noband_fails = 1. The case
N = 16 with every frequency of the oscillator table doubled: no band's
window [VL, VH] holds 400 MHz, the loop closes at band 0 and the run ends
with RANGE_ERR 1, LOCK 1, LOL 0, where the case wanted LOCK low because no
window held the target (pending noband_ff_lock; design review Q2). No row of
the specification judges noband_fails.

**Traced** (design runs of 2026-12-23, working tree on b7d7c53: `signoff sim
signoff/zarin.toml model --corner ff --out build/scratch/model_ff`, 1086 s
of wall with the bench's five ngspice runs at once, as signoff passes it no
--jobs; it printed noband_fails = 1 again; then the cocotb case alone on the
params.npz that run left in model_cocotb/, with lo, hi, band, RANGE_ERR,
LOCK and the model's Vctr sampled every 20 ns and the plant's records every
REF cycle). The corner's table is at -40 C, VDD 1.89 V, VL 0.6483 V falling.
The search ends at band 0 at 12.76 us; the loop closes at 15.74 us with Vctr
at VM (0.907 V) and FB far fast; lo rises at 15.84 us, Vctr dips to 0.015 V
at 17.38 us (theta at most -37.49 ns, under one period: no slip), and
settles near 0.117 V (0.1189 V at 18.76 us, 0.1171 V from 20.8 us on). The
last cycle with |theta| above tau_late (2.05 ns) is at 18.30 us. LOCK rises
at 21.16 us by the 64-cycle rule, 80 ns before RANGE_ERR (21.24 us: the
blanking's 5.12 us, P = 8 cycles of lo and the synchroniser), and never
falls: no bad cycle follows, theta stays at -0.084 ns, its drift over the
last 4096 cycles 7e-16 s a second (the frequency exact). So the loop does
hold 400 MHz below VL, but LOCK did not come from the 4096-cycle rule: it
rose inside the blanking and the rule under RANGE_ERR only clears LOCK on a
bad cycle, which never came. Read 174 us after the closing, the 4096 cycles
before the read have no slip and a peak |theta| of 0.084 ns: LOCK keeps the
range end rule's promise, and the case was wrong to want it low.

**The lock point is the table's interpolation.** Band 0's row at ff, -40 C
is 192.81 MHz at 0 V and 219.99 MHz at 0.448 V (doubled 385.6 and 440.0),
so 400 MHz doubled sits at 0.117-0.119 V on the straight line between the
two points. Direct transistor runs of band 0 (bench/osc.py direct_f on the
same run's header and netlist, ff, -40 C, 2026-12-23): 192.97 MHz at 0 V
and at 0.117 V, 192.98 at 0.2 V, 193.46 at 0.3 V, 205.30 at 0.38 V, 220.05
at 0.448 V. The ring is flat up to about 0.3 V, so the transistor loop would
hold 400 MHz doubled near 0.34 V (between 0.30 and 0.38 V), still 0.3 V
under VL: the same pins (lo set, RANGE_ERR, LOCK), at another Vctr and with
a Kvco of about 150 MHz/V there against the table's 61 (native). Whether a
band reaches the target over [0, VDD] rests on the table's ends only (its
0 V point 192.81 MHz against 192.97 direct), not on the line between them.

**Fix.** Each no-band case is judged by what the pins promise (design
review Q2), in tests/model/cocotb_modelbench.py, with the figures printed by
the model bench beside the case:
- RANGE_ERR as the sequencer sets it from its pins: 1 exactly when, at band
  0 or 31, lo (band 0) or hi (band 31) held for P = 8 cycles after the
  blanking (the plant now records lo and hi every REF cycle);
- LOCK high only with no slip over the 4096 REF cycles before the read
  (theta taken from the whole periods it held at the window's first edge);
  the read comes 174 us after the closing: the blanking, 3 us to settle,
  4096 cycles and 2 us;
- LOCK low where no Vctr in [0, VDD] brings the read band to 25N MHz, by the
  oscillator table at the case's scale and temperature, and high where one
  does (the decision printed);
- LOL exactly when LOCK fell; no watchdog trip and one start, as before.

**Test.** The cases alone on the ff run's params (design run of 2026-12-23,
the new judgement): all four right, noband_fails = 0.

| case at ff | band at read, Vctr | reach over [0, VDD] | RANGE_ERR | LOCK | slips, peak abs(theta) over the last 4096 |
|---|---|---|---|---|---|
| N = 16, halved | 10, 0.920 V | reaches at 0.920 V | 0 | 1 | 0, 0.036 ns |
| N = 16, doubled | 0, 0.117 V | reaches at 0.119 V (385.6 MHz at 0 V) | 1 (lo held 4220 cycles) | 1 | 0, 0.084 ns |
| N = 31, halved | 31, 0.843 V | reaches at 0.843 V | 0 (hi never set) | 1 | 0, 0.027 ns |
| N = 31, doubled | 1, 0.986 V | reaches at 0.986 V | 0 | 1 | 0, 0.028 ns |

The model bench at tt and ss with the new judgement in it (design runs of
2026-12-23, `signoff sim signoff/zarin.toml model --corner tt --out
build/scratch/model_tt`, working tree on b7d7c53 holding the change of
88ce394, 1103 s of wall; `--corner ss --out build/scratch/model_ss` on
88ce394, 867 s): noband_fails = 0 at both; the cocotb run took 104 and 96 s
against 91 s at ff before the change.

| case | tt | ss |
|---|---|---|
| N = 16, halved | band 16, 0.953 V; reaches; RANGE_ERR 0, LOCK 1; 0 slips, 0.021 ns | band 24, 0.823 V; reaches; RANGE_ERR 0, LOCK 1; 0 slips, 0.002 ns |
| N = 16, doubled | band 0, 0.637 V (window [0] by the falling trip); reaches; lo held: RANGE_ERR 1, LOCK 1; 0 slips, 0.020 ns | band 0, 0.862 V (window [0, 1]); reaches; lo clear: RANGE_ERR 0, LOCK 1; 0 slips, 0.002 ns |
| N = 31, halved | band 31, 1.786 V; no Vctr reaches (606.6 MHz at VDD): RANGE_ERR 1, LOCK 0, never rose | band 31, 1.696 V; no Vctr reaches (477.1 MHz at VDD): RANGE_ERR 1, LOCK 0, never rose |
| N = 31, doubled | band 4, 0.823 V; reaches; RANGE_ERR 0, LOCK 1; 0 slips, 0.010 ns | band 6, 0.925 V; reaches; RANGE_ERR 0, LOCK 1; 0 slips, 0.011 ns |

Every case at the three corners: no watchdog trip, one start, LOL 0 (LOCK
never fell).

A wrong case is still caught (scratch runs of the case alone on the ff
params with a scale of the case's own, never a switch in the product):
- band 31 reaching only 0.9995 x 775 MHz at VDD (every frequency x 0.47609,
  N = 31): theta drifts about 30 ps a cycle with Vctr pinned at 1.85-1.87 V;
  with the product's RTL LOCK never rises, and the case reads right (no Vctr
  reaches, LOCK low, RANGE_ERR 1). With a copy of the RTL whose lock
  detector rises after 16 clean cycles (GOOD and GOOD_RANGE 16), LOCK is
  high 1.1 us of every 54 us; read in one of them (200.4 us after the
  closing) the case reads WRONG: LOCK 1 where no Vctr reaches and 2730 slips
  in the last 4096 cycles. A copy with GOOD_RANGE = 64 (review P7's failing
  rule) never raised LOCK on this plant: its clean runs are shorter than 64.
- band 0 reaching down only to 1.0005 x 400 MHz at 0 V (x 2.07561, N = 16):
  Vctr rides 0.4-8 mV over the rail (no down current at 0 V), theta drifts
  about 80 ps a cycle; LOCK never rises, with the product's RTL or the
  16-cycle copy, and the case reads right; no run with LOCK high at band 0.
