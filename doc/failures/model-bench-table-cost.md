# model bench: the oscillator table alone passes the bench's budget

**Seen.** `python3 bench/zarin_bench.py model --standalone --out build/model_tt
--jobs 2` (tt, 27 C; the machine loaded with the other benches, load average
8 on 8 cores): bench/osc.py's osc_table took about 4.3 s a point, 224 points
(32 bands x 7 Vctr points) a temperature, 16 minutes each; with two
temperatures side by side the three tables and the block figures took 36
minutes before the run stopped (in blocks.measure, the divider's check).
A first try with 9 points ran at 5.2 s a point at -40 C (stopped by hand).
The table's check (osc.direct_f at four points, 200 cycles each) took 14
minutes by itself beside a jitter run (private run of the bench's table
check and jitter on plan values, tt). The bench's budget is 15 minutes a
corner.

**Cause.** Every (band, Vctr) point is a transient of its own from the
operating point (the ring started, held, settled, then measured over its
cycles), and the table needs every band at every point and three
temperatures: 672 transients a corner. osc_table's own note says 0.7 s a
point; on the loaded machine it was six times that.

**Fix.** Not made yet. The bench runs the three temperatures side by side
(`--jobs 3`, three cores beside its own) and uses seven Vctr points (rails,
window ends and middle, 0.2 V outside the window). What would meet the
budget is the architecture's cheaper route (section Model): f_ring(I_tail)
from a few ring transients and the tail current I(band, Vctr) from DC runs
of the V-to-I and the band iDAC, judged by the same table check (review L10)
-- OSC's to build in bench/osc.py.
