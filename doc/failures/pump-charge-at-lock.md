# pump: charge at lock over the static-phase share at ff

**Seen.** The architecture's static phase budget (architecture, Loop plan,
Static phase error) gives the pump's switching charge at lock 20 ps. The model
bench's static phase error at N = 31 is 27.59 ps at ff, 10.31 at tt and 11.55
(-11.6) at ss (release run of 70b8246, model: model_static_phase_ps), from the
q_lock deck's -3.10 fC a cycle at ff over i_up = 113.5 uA. Design runs of
2026-12-23 on a copy of a5cb01e: bench/blocks.py's pump_dc, qlock_deck and
window called alone under each corner's signoff header (a script in the
worktree's build/, not committed). They give the bench's figures back to the
digit: q_lock at N = 16 / 31 is -2.139 / -3.101 fC at ff, -1.024 / -0.985 at
tt and -0.114 / +0.798 at ss. By model/pump.py's charge balance at each
corner's lock Vctr (1.032, 0.743 and 0.753 V at ff, tt and ss, from the
release run's step responses), that is 27.60, 10.37 and -11.22 ps at N = 31.
At N = 16 it is 36.5, 21.9 and 3.0 ps (-q / i_up at VM). The N = 16 figure is
over the share at tt too, and no row reads it.

**Cause.** Not the switches' channel charge but the timing within each
steering pair. The same deck at ff with a copy of zarin_cp that has ammeters
on the four steering switches (N = 31) shows where the charge goes. The UP
switch put 50.06 fC into Vctr, i_up for 441.0 ps against UP's 451.0 ps width
at VDD/2. The DN switch took 53.19 fC, 468.5 ps against 451.8 ps. Each switch
passes its current only near a rail (ff, N = 31): the W = 1 sink switch from
about 1.5 V of gate, the PMOS from about 0.3 V. So for part of each edge both
switches of a pair are off. Meanwhile the source or sink keeps charging pc or
nc (pc up 63 mV, nc down 68 mV at ff), and that charge leaves through
whichever switch turns on next.

The charge therefore follows the lag of the complement outputs (upb, dnb)
behind up and dn, taken as the mean of the two edges. zarin_pfd's pass gates
give 3.4 ps of lag at ff, 13.8 ps at tt and 29.5 ps at ss, about nine times
over the corners, and q moves with it. At tt, q at
N = 31 rose about 0.13 fC for each ps of lag and crossed zero near 21.5 ps
(N = 16: near 27 ps). Seven runs at tt found this: the pass gate, the pass
gate at L = 0.3, and resistors of l = 4, 8, 10, 12 and 14 um in its place.

Two runs ruled out the other sources:

- Cancelling dummies (attempt 1) moved q by less than 0.1 fC.
- At ff, q was -0.28, -0.81, -1.33, -2.14, -2.73 and -3.10 fC at N = 1, 4,
  8, 16, 24 and 31. That points to about -0.1 fC at N = 0, so the channels
  add no fixed charge of their own.

**Attempts** (design runs as above; at N = 31 the model's charge balance at
the corner's lock Vctr, at N = 16 -q / i_up at VM). None changes zarin_cp's
currents, so i_up and i_dn at VM stay 113.52 / 113.52 uA at ff, 90.65 /
90.54 at tt and 73.82 / 73.62 at ss.

1. Half-size dummies on Vctr (PMOS 2/0.15 on up, NMOS 0.5/0.15 on dnb) in a
   copy of zarin_cp. ff: -3.040 fC, 27.1 ps at N = 31 (N = 16: 35.3 ps). tt:
   -1.062 fC, 11.2 ps (24.2 ps). No gain.
2. zarin_pfd's complement pass gates (XMuo3, XMdo3) at L = 0.3 instead of
   0.15. ff: +0.815 fC, -6.9 ps (N = 16: +2.9). tt: +3.836 fC, -42.9 ps
   (-29.0). ss: +5.778 fC, -78.9 ps (-62.2). The pass gate's lag grows from
   ff to tt to ss (29 and 53 ps at ff and tt at L = 0.3), so this fails at
   tt and ss.
3. The pass gates replaced by sky130_fd_pr__res_high_po w = 0.35 l = 11
   (uq to ux2, dq to dx2). Its lag is 27.6, 29.0 and 24.6 ps at ff, tt and
   ss. q at N = 16 / 31 and the static phase that follows:
   - ff: +0.591 / +1.951 fC, -16.9 ps at N = 31 and -10.1 at N = 16
   - tt: +0.048 / +1.146 fC, -13.2 and -1.0 ps
   - ss: -0.520 / -0.079 fC, +0.7 and +13.6 ps

   This meets the 20 ps share at all three corners at both N, with 3 ps to
   spare at ff, N = 31. At reltol 1e-5, ff gave +1.824 fC, -15.8 ps, against
   -3.048 fC for the unchanged pump (doc/failures/blocks-qlock-reltol.md). l
   = 10 gave -8.8, -3.2 and +15.8 ps at N = 31, but +29.6 ps at ss, N = 16.
   Two other complement paths, tried at tt only, overshot (q31 +3.3 to
   +7.8 fC): the pass gate with 4 or 8 um of resistor in series, and two
   inverters.

   What else it moved (same runs, ff / tt / ss):
   - Reset pulse: 439 / 588 / 795 ps against 451 / 603 / 812 before, all
     within 0.4-1.0 ns.
   - Skew: -4.49 / -5.31 / -6.59 ps, against -4.48 / -5.27 / -6.91.
   - Dead-zone gains at +-10 ps: 1.17 / 1.01, 1.11 / 0.90 and 0.90 / 0.98,
     against 1.10 / 0.99, 0.90 / 0.97 and 0.97 / 1.07; no dead zone.
   - Lock window (blocks' window): 1.612 / 1.629 ns at ff against 1.594 /
     1.612, 2.069 / 2.078 at tt against 2.069, and 2.614 / 2.596 at ss
     against 2.543, all inside 1.5-3 ns.
   - pc's peak at ff rose from 1.350 to 1.371 V and nc's dip from 0.603 to
     0.575 V.
   - The dummy node's largest step from Vctr (N = 31, same runs with
     ammeters): 20.8 to 28.2 mV at ff and 13.0 to 16.9 mV at ss.
   - The pfd bench on the same change (`signoff sim signoff/zarin.toml pfd
     --corner ff,ss`, 2026-12-23, the file patched in the worktree
     uncommitted, then reverted; ngspice's default tolerance):
     - ff: reset 441 ps, skew -7.9 ps, up_upb 28.1 ps, dn_dnb 31.2 ps,
       dum_err 23.8 mV, net_e10 / e30 / e100 11.9 / 33.8 / 107.7 ps,
       window 1.63 ns
     - ss: reset 811 ps, skew -14.9 ps, up_upb 38 ps, dn_dnb 48.3 ps,
       dum_err 2.7 mV, net_e10 / e30 / e100 10.6 / 42.6 / 115.2 ps,
       window 2.86 ns
     - unchanged design at ff (same command): reset 449.9 ps, skew
       -3.5 ps, up_upb 2.8 ps, dn_dnb 0.9 ps, dum_err 7.3 mV, net_e10 /
       e30 / e100 10.4 / 28.7 / 101.5 ps, window 1.57 ns
     - unchanged design at ss (same command): reset 793 ps, skew
       -9.5 ps, up_upb 22 ps, dn_dnb 24.4 ps, dum_err 19.6 mV, net_e10 /
       e30 / e100 17.7 / 39.2 / 117 ps, window 2.92 ns
     This bench's skew grows by 4.4 ps at ff and 5.4 ps at ss, to
     -14.9 ps at ss, inside the 20 ps budget with 5 ps to spare. Its
     reset at ss grows 18 ps, where the q_lock deck's shrank 17 ps, and
     that deck (reltol 1e-4) read no change in skew. The difference
     between the decks is not traced.

   zarin_cp itself is unchanged (mismatch 0.43 / 0.50 / 0.67 %, idle
   leakage 0.08 / 0.07 / -0.30 pA).

   Off the sign-off corners the lag moves with temperature (not traced
   further; at VM, N = 31 and N = 16):
   - ff at 85 C: -25.4 ps at N = 31 and -17.4 at N = 16
   - ss at -40 C: +21.1 and +33.3
   - tt at -40 C: -7.1 and +2.3
   - tt at 85 C: -16.9 and -7.5

   With the pass gates, the same four read 27.7 and 36.7, -29.1 and -21.3,
   9.3 and 20.2, and 15.6 and 27.6.

**Fix, first round.** None adopted then. Attempt 3 was the candidate for
the release run, which must show it on the model bench at every corner and
on the loop's static phase error. Neither was run here, nor the model's
runs at the temperature ends. Its margin at ff,
N = 31 is 3 ps, and it moves the model's static phase at ss from -11.2 to
+0.7 ps.

Later: with the pump's larger unit devices (failure note "zarin_cp: up-down match under mismatch far over 2 %",
attempt 6) q_lock at N = 16 / 31 is -1.003 / -0.970 fC at tt, -0.099 / +0.820 at ss and
-2.124 / -3.062 at ff (21.3 / 10.6, 2.6 / -11.0 and 35.9 / 26.7 ps).

## The complements matched inside zarin_pfd (design review, Q4): tried, withdrawn

Design runs of 2026-12-23 on the working tree on b7d7c53: bench/blocks.py's
pump_dc and qlock_deck, unchanged, called by a command bench of a scratch
configuration (not committed) that names the sign-off corners and the four
crossings, `signoff sim CONFIG qlock --corner C --samples 0`; zarin_cp as
committed. Static phase by model/pump.py's charge balance (static_phase):
N = 16 and 31 at VM; at N = 31 also at the corner's lock Vctr where known
(1.032, 0.743, 0.753 V at ff, tt, ss). The lags are the complements'
crossings at VDD/2 less their true output's (upb's fall less up's rise at
set, upb's rise less up's fall at reset), N = 31, second edge.

The unchanged detector first (same runs; static phase N = 16 / 31, ps):

| corner | upb lag set / reset | dnb lag set / reset | static phase |
|---|---|---|---|
| tt | 21.2 / 12.5 | 20.6 / 7.0 | 21.2 / 10.5 (lock 10.1) |
| ss | 36.2 / 30.2 | 36.7 / 22.3 | 2.1 / -11.3 |
| ff | 8.5 / 3.1 | 7.1 / -0.3 | 36.2 / 27.3 (lock 27.6) |
| ss_cold | 64.1 / 21.4 | 62.3 / 14.9 | -21.6 / -29.3 |
| ff_hot_low | 13.2 / 3.9 | 13.5 / -1.7 | 33.5 / 22.9 |

Over all five the static phase at N = 31 follows the complements' mean lag
(the four lags' mean) within a few ps as -1.5 ps a ps of lag, zero near
20 ps of lag at every corner: the pump does not want the complements
matched in time, but late by about 20 ps on the mean. A lag that is a
pass gate's delay runs from 4.6 ps at ff to 40.7 ps at ss_cold.

Attempts (each with the flip-flops' and first stages' doubling of
doc/failures/mismatch-pfd-skew.md; static phase N = 16 / 31, ps):

1. Matched: upb through two inverters from uqb, alike the true path's two
   from uq. tt 36.3 / 32.9, ff 29.1 / 28.2, ss_cold 35.6 / 34.5. Missed:
   uqb falls one gate after uq rises but rises one gate before uq falls, so
   the lags are +40 to +65 ps at set and -62 to -97 ps at reset, a mean of
   -11 to -16 ps.
2. The pass gates kept (only the doubling): tt -17.9 / -26.8, ff -0.8 /
   -7.3, ss -44.3 / -55.6, ss_cold -61.2 / -67.5, ff_hot_low -6.4 / -15.4.
   The stronger first stage made the true path faster, the mean lag 22 to
   61 ps.
3. A res_high_po 0.35 x l in place of each pass gate. l = 4: tt 25.5 /
   17.8, ff 16.7 / 11.5, ss_cold 44.4 / 37.7. l = 7: tt -7.6 / -16.0, ff
   -11.1 / -16.6, ss -1.4 / -10.7, ss_cold 1.9 / -4.1, ff_hot_low -5.4 /
   -13.5. l = 6: tt 1.7 / -5.9, ss 13.7 / 3.2, ff -3.8 / -8.3, ss_cold 17.2
   / 10.2, ff_hot_low 4.3 / -3.8, but ss_rc_low 27.6 / 20.4 and ff_rc_high
   -18.4 / -24.3: about 40 ps of the lag is the resistor's RC, so it moves
   with the resistor's own corner.
4. Pass gate at twice the width with l = 2 in series: tt -12.6 / -20.7, ss
   -22.8 / -32.9, ff -2.8 / -8.9, ss_cold -37.4 / -42.5, ff_hot_low -8.8 /
   -16.4, ss_rc_low -19.8 / -28.2, ff_rc_high -9.0 / -14.5. Less spread
   with the resistor's corner, more with the transistors'.
5. Attempt 1 with the two first stages (ux1 from uq, uxb from uqb)
   cross-coupled by a pair of inverters of half their width, so that ux1
   and uxb cross together, and a res_high_po 0.35 x l from uxb into the
   complement's driver. l = 3: tt -7.5 / -12.0, ff -3.5 / -5.3, ss_cold
   -7.5 / -10.3, ss_rc_low -0.6 / -4.5. l = 2: adopted.

**Attempt 5 with l = 2 (commit 9f515b0, withdrawn in 8abbc2e).** upb and dnb come from the output
latches' own complements (uqb, dqb) through two inverters alike the true
path's (first stage 4 / 2 um at two fingers, driver 4 / 2 um); the first
stages are cross-coupled (1.68 / 0.84 um), and a res_high_po 0.35 x 2 um
(about 2 kohm) before each complement driver sets the mean lag near 12 ps
by VDD/2 (set +32 to +53 ps, reset -12 to -37 ps). The charge at lock
(same runs on 9f515b0; q N = 16 / 31 in fC, static phase in ps):

| corner | q_lock | static phase N = 16 / 31 | at lock Vctr, N = 31 | t_rst ps | skew ps |
|---|---|---|---|---|---|
| tt | -0.079 / +0.221 | 1.7 / -2.4 | -2.9 | 599.9 | -5.45 |
| ss | -0.046 / +0.325 | 1.2 / -4.4 | -4.8 | 808.1 | -6.20 |
| ff | -0.167 / -0.063 | 2.9 / 0.6 | 0.8 | 449.5 | -4.57 |
| ss_cold | +0.134 / +0.207 | -3.5 / -2.8 | | 738.8 | -6.08 |
| ff_hot_low | -0.136 / +0.033 | 2.7 / -0.3 | | 578.6 | -5.80 |
| ss_rc_low | -0.312 / -0.280 | 6.1 / 2.9 | | 808.1 | -6.56 |
| ff_rc_high | -0.261 / +0.187 | 6.0 / -2.2 | | 449.7 | -4.33 |

Every point is within 6.2 ps of zero against the 20 ps share, at both N.
The dead-zone gains at +-10 ps are 0.90 to 1.14 except at ff_rc_high, -10
ps: 0.44 (so the deck's t_dead reads 10 ps there; the same design before
the window's mend, attempt 5 at l = 2, read 0.85 there). The 10 ps lead
stands for 0.85 fC there against this deck's 0.02-0.14 fC tolerance at
reltol 1e-4 (doc/failures/blocks-qlock-reltol.md); not traced further.
Not run: the model and loop benches (the model's static phase at every
corner, the loop's), which a release run must show.

## In the loop: a low-gain stretch near +80 ps (attempt 5 withdrawn)

The loop bench at ss on the tree of 2b82b72 (the pump's larger units,
zarin_cmp_lo's larger pair, the ladder's lvt park switch and the detector of
9f515b0; `signoff sim signoff/zarin.toml loop --corner ss --out
build/scratch/loop_ss`, 2026-12-23): locked, lock_flag 1, spur -61.30 dBc,
static phase 48.98 ps, power 10.49 mW, model_peak_err 1.81 %, but
model_settling not measured: the settling run's theta (the mean over each
0.25 us, from its rawfile) approached its rest from above, held at 64-88 ps
for about 0.6 us (6.3-6.9 us), then drifted to -37 ps by 7.5 us; after the
2 ns step it came back to the same stretch and held at 78-84 ps from 11.75
us to the run's end at 13.69 us, 117 ps off the static phase before the
step, outside the 100 ps band, so the run gave no settling time. The net
charge a cycle is nearly flat over tens of ps there: qlock_deck's dead-zone
gains at +-10 ps (0.90-1.14) did not see it.

Two more runs of the same bench on copies of that tree, the settling run's
theta read the same way (mean over each 0.5 us from 5 us on):
- the detector of b7d7c53: 470, 244, 113, 32, 24, 22, 18, 16, 18 ps to the
  step, then back to 24, 19, 18, 22 ps: rests at about 20 ps both times;
- the detector of 9f515b0 with the output buffers of b7d7c53 (the skew's
  and the window's mends kept, the complements through the pass gates):
  rests at -45 to -55 ps before the step and -47 to -56 ps after it, within
  100 ps of it 2.4 us after the step.

So the matched complements are withdrawn (8abbc2e: the output buffers of
b7d7c53, the flip-flops' doubling and the lock window's mend kept), and the
pump's charge at lock stays over its share at ff and at ss, 1.71 V, -40 C
(budget_pump_charge). What is left to try: the charge against the lead over
+-150 ps (not +-10 ps alone) as the complement's judge, and a lag that the
loop sees as linear (a complement delayed by a matched stage, not by an RC
whose edge shape moves with the lead).

**On the adopted detector (8abbc2e).** The model bench of the CI run of
7d125a6: q_lock at N = 16 / 31 -0.452 / -0.218 fC at tt, +0.252 / +1.184
at ss, -1.107 / -1.459 at ff; model_static_phase_ps at N = 31 1.78, 16.74
and 13.03 ps, within the share at the three corners. At the crossings (the
q_lock deck under the crossings' headers, a scratch command bench, design
runs of 2026-12-23; static phase at VM, N = 16 / 31): -21.97 / -27.87 ps at
ss_cold, 19.05 / 10.86 at ff_hot_low, -11.39 / -18.98 at ss_rc_low, 23.1 /
16.24 at ff_rc_high: missed at ss_cold and ff_rc_high (budget_pump_charge).
