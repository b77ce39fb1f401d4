# zarin_pfd: lock window 1.48 ns at ff, and an inverter chain cannot centre it

**Seen.** First cut (18 inverters of L = 0.5 a chain): window 1.48 ns at ff,
-40 C (`signoff sim signoff/zarin.toml pfd --corner ff`, first cut's run,
budget 1.5-3 ns), 2.14 ns at tt; a throwaway deck with the bench's window
ramp alone (build/analog/pfdw_body.sp, not a signoff bench) gave 2.82 ns
(REF leading) and 2.85 ns (FB leading) at ss, 85 C.

**Cause.** The window (tau less the reset path and the sampler's set-up) of
an all-inverter chain moves 1.93x from ff, -40 C to ss, 85 C, while the
budget allows 2.0x: stretching it to 1.5 ns at ff puts ss at 2.9-3.0 ns, with
margins below the bench's 30 ps resolution.

**Fix.** Eight of the 18 stages replaced by one RC stage (a strong inverter,
res_high_po 0.35 x 13.5 um, MIM 7 x 7 um, a receiving inverter): R and C have
their own corners, and the RC part moved about 1.74x between the same two
corners in the same throwaway deck (RL = 15 um: 1.68 ns at ff, -40 C, 2.97 ns
at ss, 85 C; RL = 21 um: 2.04 ns at ff and past 3.2 ns at ss). RL = 13.5 um
puts both ends about 6 % inside the budget by interpolation; signoff figures
in the block's report (pfd bench at tt, ss, ff).
