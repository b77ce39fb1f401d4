# CI: over the architecture's 45 minutes after review N1's hop runs

**Seen.** The CI run of b20732b took 3242 s and that of 7e30cf6 (the same
benches) 3254 s, against 45 minutes (architecture, Benches and sign-off).
CPU sampled from every process of the second (`/proc`, every 5 s): the
model bench 42 to 50 minutes a corner, an osc run 7.6 (27 C) to 13 (-40 and
85 C, with its hop run), the loop bench about 30 a corner (from its runs'
wall times). signoff starts runs in the rows' order, eight at a time: the
loop's three and five osc runs first, the model's three only once five of
those had ended, about 20 minutes in; at nice 5 beside the loop's own
threads each osc run took 15 to 20 minutes of wall, and the model bench
(1708 s at ss) ended the run.

**Cause.** The hop runs of review N1 stood twice: the osc bench's at -40
and 85 C (six runs of about 4 minutes of CPU) and the model bench's same
runs for the model's hop. The model, the longest chain of runs, started
last and waited for slots that starved osc runs held.

**Attempts.**
1. The hop rows judged on the model bench's hop runs, the osc bench's
   removed; the table check's four direct runs side by side; the loop at
   nice 5, osc and model at normal priority (CI run of e022ff2): the osc
   runs took 481-587 s, the model bench started at 9 minutes, but the loop
   at nice 5 starved (its settling run 1142-1159 s of wall) and the flow
   bench passed its own 720 s limit; stopped at 42 minutes with the loops
   unfinished.
2. Every run at once (`signoff run -j 24`), the loop, model, logic and flow
   at normal priority and the osc's single runs at nice 10; the flow bench
   without a wall-clock limit of its own; the push points' settling 300 ->
   100 ns and the table check's direct runs' 1.5 -> 0.3 us (read from the
   first attempt's rawfiles: the frequency within 0.004 % and 7 ppm of the
   longer runs' at every point). The release run of 8e2fee9 (the same
   schedule): its spec group 2541 s, 240 core-minutes by 31 minutes in
   (7.7 of 8 cores busy); the osc runs, filling, ended last at 2437-2520 s.
3. The same schedule in CI: the CI run of 5a8e3ac took 2865 s (two fault
   design runs beside it), the landing CI of 0d4dad1 2245 s, the CI run of
   de13aeb, alone on the machine, 2778 s (spec group 2651 s, against 1979 s
   for the same group in the release run of 70b8246 with no check-main
   beside it); README, section CI.

**What stays.** The runs' CPU, about 300 core-minutes, bounds the wall at
about 38 minutes on 8 cores: the 30-minute aim is missed, and the loop
bench's 20 minutes a corner (it shares the cores with the model now) and
the osc's 10 a point stand missed (signoff/pending, budget_bench_time).
Cheaper runs not tried: the hop run's time step from its own highest
frequency (it takes 50 points a cycle of 1.6 GHz, 2.0 at ff, where band 24
at VM runs at 0.9 to 1.2 GHz), and each oscillator table's first point of a
Vctr key at TMAX0 over a PERIOD0 window (about 12 % of a table).
