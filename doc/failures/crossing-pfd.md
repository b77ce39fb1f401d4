# zarin_pfd: lock window over 3 ns at ss, -40 C

**Seen.** `make crossings` (2026-12-23, working tree on d04ea3d), bench pfd at
ss_cold (ss, 1.71 V, -40 C, res and cap high): window_up_ns 3.07,
window_dn_ns 3.13 against the budget's 1.5-3 ns (the bench's resolution is
30 ps). The other crossings read 1.90 (ff_hot_low), 2.23 (ss_rc_low) and
2.29 ns (ff_rc_high). The same bench at the signoff corners, `signoff sim
signoff/zarin.toml pfd --corner ss` and `--corner ff` on the same day, reads
2.92 ns both ways at ss (85 C) and 1.57 ns at ff (-40 C, 1.89 V): ss was
already within 80 ps of the top and ff 70 ps above the bottom, and the cold
adds about 150-210 ps at ss. From ff to ss, -40 C the window spans 1.99x
against the budget's 2x: re-centring tau alone leaves no margin at either
end.

**Cause.** The RC stage's receiver. A scratch deck (not committed) with one
zarin_pfd on equal REF and FB edges times the tau chain in parts
(`signoff sim` on a scratch configuration with the crossings' corners and
ss, one run at a time, 2026-12-23):

| part of tau (ps) | ss, 85 C | ss, -40 C |
|---|---|---|
| ref to sut8 (eight inverters of L = 0.5) | 1661 | 1519 |
| RC driver | 59 | 59 |
| sutr from vdd to vdd/2 (res_high_po 16.36 / 15.42 kohm, MIM 117 fF) | 1453 | 1339 |
| receiver: sutr at vdd/2 to sut16 at vdd/2 | 254 | 669 |
| sut16 to sut18 | 487 | 484 |
| tau, less the reset pulse (809 / 748 ps) | 3104 | 3323 |

The inverters and the RC node are faster in the cold; the receiver
(XMsutr1p/n, 0.84/0.42 um at L = 0.15, standard Vt) is 415 ps slower. Its
devices have little overdrive at its trip point (0.886 V at ss, 85 C,
0.823 V at ss, -40 C, a DC sweep of the pair, against the cold's raised
thresholds), so on the RC node's slow ramp its output slews slowly into
sut17's L = 0.5 gate.

**First attempt, on a copy** (2026-12-23). On a copy with the
receiver in lvt devices (pfet_01v8_lvt 1.68/0.35, nfet_01v8_lvt 0.42/0.15)
the receiver takes 95 ps at ss, -40 C, and tau less the reset pulse reads 2703
(ss, -40 C), 2823 (ss), 2010 (ff_hot_low) and 1664 ps (ff), against 3323,
3104, 2110 and 1809 on the block as it is: the spread from ff to ss, -40 C
falls from 1.84x to 1.63x, but ff moves 145 ps down, which would put bench
pfd's 1.57 ns at ff under 1.5 ns unless the RC is lengthened to centre the
window again.


**Attempts on the block** (2026-12-23, the working tree on b7d7c53 with the
mismatch and charge-at-lock mends of doc/failures/mismatch-pfd-skew.md and
doc/failures/pump-charge-at-lock.md). A design deck (not committed) holds
bench pfd's two window ramps alone (instances xa and xb, the same stimulus
and reading, about 1 minute a corner against the bench's 6), run by
`signoff sim` on a scratch configuration with the sign-off corners and the
crossings; it reads bench pfd's figures to its 30 ps step.

1. Receiver lvt (pfet_01v8_lvt 1.68/0.35, nfet_01v8_lvt 0.42/0.15), RC as
   it was (l = 13.5): ff 1.54, tt 2.08, ss 2.59, ss_cold 2.41, ss_rc_low
   2.02, ff_rc_high 2.14 ns; ss_cold is no longer the top, but ff is 40 ps
   from 1.5 ns. At ff_hot_low the deck read 3.40 ns: up_late rose at a lead
   of 1.84 ns and then fell and rose again at leads of 3.07 ns and more.
   The same deck on b7d7c53's own detector at ff_hot_low has no up_late
   rise at all (window_dn_ns 1.90 only; `make crossings`' 1.90 there was
   the down sampler's), and on the mismatch mend alone it toggles as in
   this attempt.
2. As 1, with the two stages after the receiver (sut17, sut18 and the
   down chain's) at L = 0.15 and the RC at l = 20 (about 19 kohm): ff_hot_low
   1.90 ns with one rise, ss 2.77, ss_cold 2.59; at ff the deck's up_late
   rose at 1.69 ns and rose again at 2.86 ns.
3. As 2 with sut18 at twice the width: not applied (the deck's file kept
   sut18 as in 2, the same figures).

The toggles are the samplers' (7474 form): their output changed at their
own clock's falling edge, with D low, about 0.4-0.6 ns before FB's fall,
only at some leads and corners (ff_hot_low, ff), and the full bench at ff
on attempt 2 reads one rise (below). A sampler that misreads a lead of 3 ns
as inside the window is a fault of the lock detector's input: the samplers
are to be mended (a master-slave sampler without the clock-fall race), not
done here.

**Fix (9f515b0, its output buffers withdrawn in 8abbc2e): attempt 2.** Bench pfd on 9f515b0
(`signoff sim signoff/zarin.toml pfd --corner C --samples 0` and `signoff
sim tests/cases/crossings/zarin_crossings.toml pfd --corner C`,
2026-12-23); margins to 1.5 and 3 ns:

| corner | window up / dn, ns | margin to 1.5 / 3 ns | reset ps | skew ps | power mW |
|---|---|---|---|---|---|
| tt | 2.20 / 2.20 | 0.70 / 0.80 | 601.5 | -6.4 | 0.068 |
| ss (1.71 V, 85 C) | 2.77 / 2.77 | 1.27 / 0.23 | 760.2 | -3.4 | 0.062 |
| ff (1.89 V, -40 C) | 1.66 / 1.66 | 0.16 / 1.34 | 446.1 | -3.5 | 0.072 |
| ss_cold | 2.59 / 2.59 (was 3.07 / 3.13) | 1.09 / 0.41 | 703.6 | -8.1 | 0.055 |
| ff_hot_low | 1.90 / 1.90 | 0.40 / 1.10 | 558.7 | -3.9 | 0.066 |
| ss_rc_low | 1.96 / 1.96 | 0.46 / 1.04 | 777.1 | -3.8 | 0.055 |
| ff_rc_high | not read: its bench run had not ended when this note was written (the design deck of attempt 2 read 2.14 ns on attempt 1) | | | | |

From ff to ss the window spans 1.67x (was 1.86x). Reset pulse 446-778 ps
(0.4-1.0 ns), skew -3.4 to -8.1 ps, power at most 0.072 mW (0.3 mW); the
dead-zone figures net_e10 / e30 / e100 8.2-14.6 / 20.4-33.1 / 98.8-115.6 ps.
The bench's own pump figures moved with the complements (mends of
doc/failures/pump-charge-at-lock.md): dum_err_mv 19.8 at tt (13.6 before),
38.6 at ss (19.6), 19.9 at ff (7.3), 50.0 at ss_cold (11.0); q_net_fc 0.75
at tt (-2.35 before), 0.91 at ss, -1.05 at ff, 6.22 at ss_cold, 5.97 at
ss_rc_low, 3.21 at ff_hot_low, at the bench's default tolerance with ideal
pump bias, where the q_lock deck (reltol 1e-4, zarin_bias) reads +0.02 to
-0.31 fC at those points. The q_lock deck is the model's figure; the two
decks' difference is not traced.

**Adopted (8abbc2e).** Attempt 2's window mend with the output buffers of
b7d7c53 again (the matched complements gave the loop a low-gain stretch at
ss: doc/failures/pump-charge-at-lock.md). `signoff sim
tests/cases/crossings/zarin_crossings.toml pfd --corner C` on 8abbc2e
(2026-12-23, five ngspice runs at once, then beside a CI run): window up /
dn 2.68 / 2.68 ns at ss_cold (margin 0.32 to 3 ns), 1.93 / 1.90 at
ff_hot_low, 1.90 / 1.93 at ss_rc_low; skew -6.2, -4.0, -3.5 ps. At
ff_rc_high and at the sign-off corners tt, ss and ff the bench did not
finish: beside the CI run the ff_rc_high run passed signoff's 30-minute
limit, and the tt and ss runs were ended by the kernel's out-of-memory
killer. The model bench of the CI run measures the window at tt, ss and ff
(datasheet, Blocks at the corners).

Later, alone on the machine (2026-12-23, 8abbc2e): ff_rc_high 2.50 / 2.50 ns
(`signoff sim tests/cases/crossings/zarin_crossings.toml pfd --corner
ff_rc_high`), and at the sign-off corner ff (`signoff sim
signoff/zarin.toml pfd --corner ff --samples 0`) 3.31 / 3.31 ns, where the
CI run of 7d125a6's model bench reads 1.493 ns at ff by its bisection of the
lead (tau_late_ns 1.9608, t_rst_ps 467.7): bench pfd takes the samplers'
last rise, and at ff they rise again at a large lead, the race above. Both
miss the budget at ff (1.493 by 7 ps, under its 8.8 ps resolution); the
race is the fault to mend first (pending pfd_sampler_race), then a longer
RC re-centres the window (pending crossing_pfd_window).
