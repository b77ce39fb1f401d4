# zarin_pfd: reset pulse too long

**Seen.** First drawing with four reset-delay inverters of L = 0.5 um after the
reset NAND: UP and DN were 1.20 ns wide at zero phase error (budget 0.4-1.0 ns).
Run: a throwaway ngspice deck at tt (25 MHz, equal inputs, 20 fF loads), not a
signoff bench.

**Cause.** The flip-flop's clear path (reset NAND, clear into two NAND latches,
output buffers) already takes about 0.4 ns; four long inverters added 0.8 ns.

**Fix.** Two inverters of L = 0.3 um: 0.63 ns in the same deck (two of L = 0.15
gave 0.49 ns, too near the 0.4 ns floor at ff). Bench: `signoff sim
signoff/zarin.toml pfd --corner tt` prints reset_ps.
