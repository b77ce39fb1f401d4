# div23: a release in the first cell's setup window makes the first edge late

**Seen.** Scratch sweep of `zarin_mmd`'s highest input frequency (build/,
design runs of 2026-12-21 and 2026-12-22; doc/datasheet.md, the divider),
with the chain reset in mid-count and released 0.5, 0.25 and 0.75 fin periods
before a fin rising edge. A first check that wanted every fo period exactly
N fin periods failed at 2.0 GHz at ff (all three temperatures): after the
release 0.25 period (0.125 ns) before an edge, the first period was 30.93-30.94
fin periods at N = 31 and 15.93-15.94 at N = 16, every later one exact. At tt, -40 °C
the same release gave a first fo edge late by 15, 58 and 425 ps at 1.5, 1.6
and 1.7 GHz (release 0.167, 0.156 and 0.147 ns before the edge), and at
1.8 GHz (0.139 ns) the restart took the next fin edge with no delay. Read
that way the check put the limit at ff at 1.9 GHz, under the budget's
1.86-2.2 GHz.

**Cause.** rst falls asynchronously to fin; only the first cell sees it
with its clock running (rst -> ra, then the precharge of ya). Between a
release early enough to take fin edge 1 and one late enough to take edge 2
lies a narrow window (about 0.15 ns before the edge at tt, -40 °C) where the
first cell's flip-flop resolves slowly, and the whole chain's first edge
comes late: 0.43 ns (0.72 fin period) at most among the points run; a release
nearer the window's middle can make it later still (metastability). The state
it resolves to is the designed one: the count after it is right.

**Fix.** No change to the cell: the sweep and the datasheet judge the count
(every fo period but the first exactly N, and the second fo edge on fin edge
k + N with k = 1 or 2 after the release) and print the first edge's lateness
beside it. Judged so, N = 31 divides right to 3.1 GHz at ff, -40 °C, and
3.2 GHz at 27 and 85 °C. The loop releases mmd_rst on a REF edge with the ring
not yet locked to it, so some closings land in the window; the late edge is a
start phase error of the size seen (0.43 ns at most among the points run),
under the detector's 1.5-3 ns lock window. The cell's comment records the
window beside its restart description.
