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

## Attempts

Each on a copy of zarin_ladder with only the named switches changed, run by
bench park through a scratch configuration (outside the tree) that names the
copy and the corners tt, ss, ff and ss_cold as in signoff and the crossings:
`signoff sim <scratch config> park -j 1 --corner ss_cold,tt,ss,ff`, one
ngspice run at a time, 2026-12-23. Figures by the bench's measure (against
v(vm) as it moves); park_leak_na is the bench's off leakage onto Vctr with
park low (the larger of Vctr at VL - 0.1 and VH + 0.1); at DC vc sits at
Vctr through the filter's 16 kohm, so it takes in XMn1 and XMp1 as well.
This measures the lvt switch's off leakage that the note above left open.

| attempt | corner | park_vc_us | park_vctr_us | park_leak_na |
|---|---|---|---|---|
| today (XMn1 nfet_01v8 10/0.15) | ss_cold | 2.172 | 2.098 | 0.0014 |
| | tt | 0.762 | 0.586 | 0.0015 |
| | ss | 0.952 | 0.734 | 0.0022 |
| | ff | 0.600 | 0.480 | 0.0017 |
| 1: XMn1 nfet_01v8_lvt, same size | ss_cold | 1.061 | 1.183 | 0.0014 |
| | tt | 0.561 | 0.447 | 0.0015 |
| | ss | 0.736 | 0.596 | 0.0022 |
| | ff | 0.423 | 0.397 | 0.0017 |
| 2: XMn1 twice as wide (w = 20, nf = 4) | ss_cold | 1.733 | 1.731 | 0.0014 |
| | tt | 0.675 | 0.551 | 0.0015 |
| | ss | 0.848 | 0.686 | 0.0035 |
| | ff | 0.528 | 0.456 | 0.0017 |
| 3: XMn1 and XMn2 both nfet_01v8_lvt, same sizes | ss_cold | 1.045 | 0.987 | 0.0014 |
| | tt | 0.558 | 0.326 | 0.0015 |
| | ss | 0.733 | 0.493 | 0.0022 |
| | ff | 0.422 | 0.286 | 0.0017 |

The leakage stays at 1.4 to 3.5 pA in every attempt: with park low the
NMOS gates sit at 0 V and the PMOS gates at vdd while the switched nodes sit
at 0.5 to 1.3 V, so every gate is at least 0.4 V on its off side. The figure
does not move with the threshold (lvt) but grows with drain area (attempt 2
at ss, 85 C): it is not channel leakage. The pump's own off leakage is held to 5 nA for its 5 ps share of
the static phase budget (architecture, Blocks, zarin_cp; Budgets, Static
phase error); the ladder's adds about a thousandth of that.

**Adopted?** Attempt 1 (XMn1 lvt) is the candidate: it meets 2 us at ss_cold
with 0.8 us margin, is faster at every normal corner, and changes no size and
no measured leakage. Attempt 3 takes a further 0.2 us off Vctr at ss_cold for the same
leakage; it is the choice if Vctr's margin is wanted. Attempt 2 meets by
0.27 us only, misses against VM settled (2.23 us from vdd, above), and adds
drain area (leakage at ss 3.5 pA against 2.2, still pA). None is
applied to analog/ here. The bench's measure (against the moving tap) is
unchanged: the earlier scratch reading against VM settled (1.71 / 1.73 us
from vdd with XMn1 lvt at ss, -40 C) is the firmer figure, also within 2 us.
