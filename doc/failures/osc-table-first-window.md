# model: the oscillator table's first window too short for band 0 at Vctr = 0

**Seen.** `signoff sim signoff/zarin.toml model --corner ss --out
build/r14/model_ss1` (2026-12-21, the ring with steered band legs) stopped:
"table at -40 C, band 0, Vctr 0.000 V: the ring does not oscillate (5 periods
in the window)". The tuning bench at ss, -40 C reads 107.5 MHz there
(f_b0_v0_mhz; 111.9 MHz with the first cut's legs).

**Cause.** osc_run sizes each point's window from the period last read under
the same Vctr key, and before any from PERIOD0 = 1/150 MHz. The table's first
point of the key Vctr = 0 is band 0, the slowest point of the table. With 8
periods a window (the model bench's TABLE_CYCLES) and 10 % to spare, the window
is 58.7 ns, which holds 6.3 periods at 107.5 MHz and, placed as it falls, 5
whole ones, against the 6 that a window must hold. The first cut's 111.9 MHz
just passed. The ring is not at fault: it oscillates there.

**Fix.** PERIOD0 = 1/100 MHz, below the slowest point of the table (bench/osc.py).
Only each key's first window grows, by 30 ns. Then `signoff sim
signoff/zarin.toml model --corner ss --out build/r14/model_ss2` ran the table.
