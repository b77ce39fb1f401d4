# zarin_ladder: park over 2 us at ss, -40 C

**Seen.** `make crossings` (2026-12-23, working tree on d04ea3d), bench park
at ss_cold (ss, 1.71 V, -40 C, res and cap high): park_vc_us 2.172,
park_vctr_us 2.098 against the budget's 2 us (Vctr and vc within ±10 mV of
VM). The other crossings read 0.56-0.80 us. The architecture's sequencer
already counts on 2.17 us at ss, -40 C (park held through the search's first
count); the block's budget is still missed.

**Cause.** Both park switches to vc run out of overdrive at VM in the cold.
XMn1's source sits at VM (0.820 V) above its body, with 0.89 V on its gate;
XMp1 conducts only while vc is above its |Vt|, about 1.0 V at ss, -40 C.
From vdd, vc falls to 1.0 V in 0.82 us (0.55 us at ss, 85 C) and from 1.0
to 0.9 V in a further 0.76 us (0.31 us). XMn1's resistance at VM, from
operating points of the ladder with vc forced 10 mV either side of VM (a
scratch deck, not committed, `signoff sim` one run at a time, 2026-12-23):
2.35 kohm at ss, -40 C, 0.94 at ss, 85 C, 0.53 at tt, 0.46 at ff_hot_low;
the whole path from vc to the tap reads 8.75, 7.69, 6.31 and 5.59 kohm.

**The bench's measure.** Bench park times vc and Vctr against v(vm), the
tap as it moves, not its settled value. From 0 V the switch pulls the tap
down with vc (vm is 0.13 V 50 ns after park rises at ss, -40 C), so that
side reads "within 10 mV" at once (0.001 us); from vdd it reads early too.
Against VM settled (4 us), the same scratch deck reads, vc from 0 V / from
vdd: 1.49 / 2.61 us at ss, -40 C, 1.52 / 1.64 at ss, 85 C (bench 0.95),
1.29 / 1.39 at tt (bench 0.76), 1.14 / 1.19 at ff_hot_low (bench 0.56).
The tap's own resistance (about 6 kohm into 45 pF) sets about 1.2 us of it
at every corner.

**Not mended here** (analog/ and bench/ are the lead's to change). On copies
of the ladder at ss, -40 C: XMn1 in nfet_01v8_lvt (same size) gives vc 1.06 and
Vctr 1.18 us by the bench's measure, 1.71 and 1.73 us from vdd against VM
settled; XMn1 twice as wide (w = 20, nf = 4) 1.73 and 1.73 us, 2.23 and
2.23 us. An lvt switch's off leakage onto vc is not measured here.
