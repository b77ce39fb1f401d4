# Loop bench: over its 45-minute budget a corner

**Seen.** `signoff sim signoff/zarin.toml loop --corner tt` (first run with
the logic in the lock deck and the model beside the step deck, on a machine
shared by other runs, load 6 to 10 on 8 cores): the band pick took 153 s
(eight 250 ns oscillator decks, six of them one after another), the model's
inputs 242 s (BLOCKS' measure beside OSC's direct runs of the start band),
and the two decks side by side more than 50 minutes: the step deck (5.12 us,
from the model's settling 1.75 us x 1.5 after the step at 2.5 us) ran at
0.61 s of wall a simulated ns (52 minutes), and the lock deck (up to
8.82 us) had not ended when signoff stopped the bench at its 90-minute limit
(23:39): no figure of the run was judged (every loop row "not measured"). A design run of the lock deck at tt (1.2 us, `python3
bench/zarin_bench.py loop --standalone --band 18 --decks lock --lock-stop
1.2 --model none`) cost 0.47 s of CPU a simulated ns, against the 0.35 of
the first landing's deck without the logic; XSPICE's lower trtol added only
12 % more time points (51,968 against 46,512 at the 25.8 ps step cap).

**Cause.** The lock deck's length is set by the logic and the loop, not by
the bench: the loop closes about 1.9 us in (EN at 0.35 us, the REF
synchroniser, W = 32 cycles of bias and park, the start band's load), the
model predicts 3.1 us from closing to LOCK (acquisition from VM and 64
clean cycles), and the judged 2 us and 0.2 us follow: about 7.2 us at best.
The band pick and the model's inputs run before the decks because the decks'
lengths follow the model (review L9, L10), which adds 6.6 minutes in series.

**Fix (not done yet; each keeps every figure and limit).** Start the lock
deck right after the band pick, beside the model's measurement: the deck
already stops by itself once LOCK has been high for 2.2 us (the wrapper's
done bit), so the model's LOCK time only caps it and can be compared after
the run. Pick the band in one ngspice run (alter over the bands, as the osc
bench does) instead of six decks in series. Record each deck's CPU from the
CI run on an unloaded machine before judging the budget again.

**CI run of 170d39f (the lock deck started right after the band pick).**
At tt the whole bench took 6049 s of wall: band pick 169 s, the model's
inputs 1619 s (OSC's direct runs of the start band at twelve Vctr points,
each settling 1.5 us), the lock deck 6.8 us in 5879 s (0.86 s of wall a
simulated ns, the machine loaded with the other benches), the step deck
5.2 us in 3013 s. At ss the bench took 104 minutes (lock deck 6.7 us in
6059 s) and then stopped on the model's error ("the model does not settle
within 12 us of the step"); at ff the lock deck was still running when the
bench reached its limit of 110 minutes. The loop bench now runs at tt only
(`--corners tt` in signoff/zarin.toml); at ss and ff it stops at once with an
error, and its rows stand in signoff/pending. What would bring it back to
every corner within budget: the model's inputs from fewer direct points (or
the oscillator table), the lock deck on cores of its own, and a cheaper deck
(the logic's wait and the 64-cycle LOCK count set the deck's length).

**Design runs of 2026-12-21 (idle machine, tt, scratch copies of the decks
with one setting changed).** The lock deck's first 0.6 us (parked, the
divider held): 0.287 s of CPU a simulated ns at the tool notes' 50 steps a
cycle (23,716 time points), 0.176 at 25 and 0.124 at 12; the step deck over
its first 1.6 us (closed): 0.436 at 50 steps a cycle (63,720 points) and
0.343 at 25. Halving the steps is not taken: at 25 steps a cycle the closed
loop settled 18 mV higher in Vctr and theta moved by 200-350 ps against the
run at 50 (the ring runs slower under the coarser trapezoidal steps).
ngspice's `bypass=1` cut the parked deck's CPU by 22 % with the same time
points, but in the closed step deck Vctr ran away by 190 mV within 1.5 us of
the step: not taken either. So the cost a simulated ns stays; what moves is
how much is simulated and what waits for what.

**Second fix (commit 9f5cc95).** The step deck no longer waits for the
model's inputs (27 minutes in the CI run of 170d39f, twelve direct
oscillator points of 1.6 us each in one run): it starts with the lock deck
right after the band pick, at a fixed length (the step at 3.5 us, once the
closing transient is over, and 3.5 us after it), and its length is checked
against 1.5 x the model's predicted settling after the run (review L9). The
model's curve of the start band is seven direct points in two runs side by
side, beside the decks (550 s of wall at ff with the decks running, design
run of 2026-12-21). The bench still runs at tt only in CI: see below.

**Why three corners still do not fit (design runs of 2026-12-21).** The
lock deck costs twice the step deck a simulated ns: at ss, in one run of the
bench's decks side by side (`/tmp` scratch harness calling bench/loop.py's
run() under a corner header written as signoff's; band 22), the lock deck
took 5756 s of wall for 6.69 us (0.86 s a ns) and the step deck 2542 s for
6.0 us (0.42 s a ns). The lock deck holds 60 time points a ns once closed
against the step deck's 39 (the cap of 50 steps a cycle is 38.75 a ns), and
its log has "Too many iterations without convergence": with the logic in
it, the deck's time step is cut after closing (the cause below). It is not
d_cosim's own cost: over the parked first 0.4 us at tt, the deck took
0.353 s of CPU a ns with the logic, 0.338 with the d_cosim instance left out
and 0.334 with its input bridges left out too.
The time step is cut by the truncation-error tolerance: with XSPICE code
models in a deck ngspice lowers trtol, unless the variable xtrtol says
otherwise. The lock deck at tt to 2.6 us (closed from 1.85 us; scratch
copies of its deck, both on the machine loaded by a whole CI run): 59.70
time points a ns after 2 us and 0.712 s of CPU a ns over the deck with the
default, 39.82 and 0.452 with `set xtrtol=7` (the step deck's trtol, as it
has no XSPICE model). Not taken yet: the two runs' theta during the
acquisition differ by up to 150 ps and Vctr by up to 8 mV, and both use
ngspice's default reltol, which the ring-drift study (doc/failures/
ring-drift-after-close.md) shows too loose for the filtered iDAC line. At
0.86 s a ns, 7 us a corner is about 100 minutes, and three corners beside
the other benches exceed CI's 120 minutes. Next: a reference run of the lock
deck at a tight tolerance (reltol 1e-5) over its closed part, against which
xtrtol 7 and the tolerance the line needs are chosen; then the bench at
every corner.

**Third fix: xtrtol 7 in the lock deck (this change), and what it moves.**
Design runs of the whole bench at tt, ss and ff side by side on 2026-12-21
(scratch harness calling bench/loop.py's run() under a corner header written
as signoff's, the V-to-I before its noise change, load 8-14 on 8 cores):

| | tt, trtol 1 (CI run of 9f5cc95) | tt, xtrtol 7 | ss, trtol 1 (design run) | ss, xtrtol 7 |
|---|---|---|---|---|
| lock deck, wall a simulated ns | 0.79 s | 0.64 s | 0.86 s | 0.62 s |
| LOCK after closing | 2.76 us | 2.76 us | not recorded | 2.64 us |
| locked, lock_flag, count_errors | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 |
| spur | -55.44 dBc | -53.13 dBc | -42.60 dBc | -50.37 dBc |
| static phase | 40.77 ps | 73.69 ps | 457.97 ps | 195.64 ps |
| power | 7.255 mW | 7.259 mW | 7.117 mW | 7.140 mW |

LOCK's time, the lock figures and the power do not move; the spur moves by
2-8 dB and the static phase error by 33 ps at tt and 262 ps at ss, the same
figure the ring-drift study finds set by the solver's error on the iDAC line
(doc/failures/ring-drift-after-close.md): neither trtol gives the circuit's
own static phase error while the line's error is there, and trtol 1 costs
1.5 times the time points. xtrtol 7 is taken; the static phase error stays
unmet at ss and is named as a figure the tolerances move. The bench took 4527 s
(tt) and 4548 s (ss) of wall, the decks 4345 and 4159 s (lock) and 4376
and 4398 s (step, 7.0 us); the model's inputs ran at the bench's own
priority then (1204-1263 s) and now run at nice 5 beside the decks.

**Seen at ff: the lock deck never leaves its operating point.** The same
runs at ff: the step deck ran (7.0 us), but the lock deck's log held only
"Dynamic gmin stepping failed", "True gmin stepping failed", "source
stepping failed", "Transient op started / finished successfully", four
times over its first 68 minutes, and nothing after until it was stopped at
89 minutes (the earlier ff runs that "had not ended after 185 minutes of
CPU" were the same). The deck's own operating point alone (`.tran` to
0.2 ns, the same deck, /tmp scratch) hangs the same way at ff; with `uic`
on the `.tran` line it ends at once. **Cause:** at DC the logic's outputs
are all low, so the circuit is powered off (EN low), and at ff, -40 C
Newton, gmin and source stepping find no solution (likely on nodes held
only by leakage; not traced node by node); the transient operating point
finds one, and XSPICE's event
iteration at DC solves the analog part again after each change of the
logic's outputs, each time by the slow path. tt and ss converge at the
first Newton solve. **Fix:** the lock deck starts from the supply with
`uic` (every node at 0 V but the ring's kick), as the chip does at power-up,
EN low for its first 0.37 us. Design runs of 2026-12-21 (scratch harness as
above, the lock deck alone, no model; beside the whole CI run of 0d9eeb5):
- ff (band 9, the V-to-I after its noise change): the deck ran, 6.81 us in
  3275 s of wall (0.48 s a simulated ns); closed at 1.8461 us, LOCK at
  4.6061 us (2.76 us after closing), locked 1, lock_flag 1, count_errors 0
  over 54 FB periods, static phase 13.66 ps, spur -65.48 dBc, 7.112 mW.
- tt to 2.5 us against the run without `uic` (the same netlists, the V-to-I
  before its change): EN, the park's end and the closing at the same
  instants (0.3661, 1.8461 us); Vctr at the park's end 0.85782 against
  0.85773 V; theta after closing 2.575 against 2.323 ns at the first edge
  and 1.482 against 1.333 at the second, then within 79 ps, and 61 ps from
  the fourth edge to the fifteenth (the acquisition's own spread, as between
  the two trtols above).
The bench runs at every corner again.
