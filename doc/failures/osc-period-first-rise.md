# osc: a point's time step from a misread period

**Seen.** The CI run of 7e30cf6 (2026-12-22, clean clone) failed the osc
bench at ss, -40 C: "band 2 at VL: only 40 time points a cycle", against the
45 that a window must hold. Every other point of the nine osc runs held 52 or
more. The CI run of b20732b (same benches) also ended SIGNOFF FAIL; its log
is lost.

**Cause.** osc_run sizes each point's time step and window from the period
that the point before it under the same key read, by `meas ... when v(ck)=mid
rise=1 td=$wa` and `rise=5`. After band 1 at VL (6.39 ns period) ngspice 45
returned a first rise 10 ns before td (39.17 ns for td = 49.09 ns), so the
period read 8.89 ns and band 2 ran with a step 39 % too long. Rerun alone from
the same deck (build folder of that CI run, points 0 and 1), the same meas gave
48.22 ns, again before td, and `rise=2` skipped the true first rise: the
misread is the first crossing just after td (ck rose through 0.72 V at
49.14 ns there), and what ngspice returns for it depends on what ran before.

**Fix.** The period is read from the second to the sixth rise after td
(bench/osc.py): both are true edges, four periods apart, whether or not the
first is misread; the rerun read 6.398 ns for band 1. The trip deck's delays
use `rise=1 td=` too; a delay read before its step is now an error of the run
instead of a figure.
