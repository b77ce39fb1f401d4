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

**Not mended here** (analog/ is the lead's to change). On a copy with the
receiver in lvt devices (pfet_01v8_lvt 1.68/0.35, nfet_01v8_lvt 0.42/0.15)
the receiver takes 95 ps at ss, -40 C, and tau less the reset pulse reads 2703
(ss, -40 C), 2823 (ss), 2010 (ff_hot_low) and 1664 ps (ff), against 3323,
3104, 2110 and 1809 on the block as it is: the spread from ff to ss, -40 C
falls from 1.84x to 1.63x, but ff moves 145 ps down, which would put bench
pfd's 1.57 ns at ff under 1.5 ns unless the RC is lengthened to centre the
window again.
