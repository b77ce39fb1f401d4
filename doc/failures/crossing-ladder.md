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

**Fix (adopted).** XMn1 in nfet_01v8_lvt at the same size (w = 10, l = 0.15,
nf = 2): attempt 1 below, now in analog/ (zarin_ladder). Its lower threshold
gives the overdrive back at VM in the cold; XMp1, XMn2 and XMp2 are
unchanged. Before the mend, on copies of the ladder at ss, -40 C: XMn1 in nfet_01v8_lvt (same size) gives vc 1.06 and
Vctr 1.18 us by the bench's measure, 1.71 and 1.73 us from vdd against VM
settled; XMn1 twice as wide (w = 20, nf = 4) 1.73 and 1.73 us, 2.23 and
2.23 us. (The lvt switch's off leakage is measured below.)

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

**Adopted: attempt 1** (XMn1 lvt): it meets 2 us at ss_cold with 0.8 us
margin, is faster at every normal corner, and changes no size. Attempt 3
takes a further 0.2 us off Vctr at ss_cold for the same leakage; it is the
choice if Vctr's margin is wanted, but Vctr already parks in 1.18 us there.
Attempt 2 meets by 0.27 us only, misses against VM settled (2.23 us from
vdd, above), and adds drain area (leakage at ss 3.5 pA against 2.2).

## The adopted switch in the product

Working tree on b7d7c53 with analog/zarin_ladder.spice as committed,
2026-12-23. Bench park (park_vc_us / park_vctr_us, by the bench's measure
against the moving tap; park_leak_na; i_ua):

| run | point | park vc / Vctr, us | leak, nA | ladder, uA |
|---|---|---|---|---|
| `signoff sim signoff/zarin.toml park --corner tt,ss,ff --samples 0 -j 2` | tt | 0.561 / 0.447 | 0.0015 | 77.8 |
| | ss (1.71 V, 85 C) | 0.736 / 0.596 | 0.0022 | 63.4 |
| | ff (1.89 V, -40 C) | 0.423 / 0.397 | 0.0017 | 97.7 |
| `... --corner tt,ss,ff --at temp=-40,85 --samples 0 -j 2` | tt, -40 C | 0.637 / 0.735 | 0.0015 | 80.0 |
| | tt, 85 C | 0.505 / 0.006 | 0.0023 | 75.4 |
| | ss, -40 C | 1.061 / 1.183 | 0.0014 | 67.3 |
| | ff, 85 C | 0.360 / 0.006 | 0.0023 | 92.1 |
| `signoff sim tests/cases/crossings/zarin_crossings.toml park --corner C` | ss_cold | 1.061 / 1.183 (2.172 / 2.098 before) | 0.0014 | 67.3 |
| | ff_hot_low | 0.425 / 0.007 (0.558 / 0.006) | 0.0022 | 83.3 |
| | ss_rc_low | 0.616 / 0.556 (0.797 / 0.639) | 0.0022 | 84.4 |
| | ff_rc_high | 0.509 / 0.003 (0.735 / 0.555) | 0.0017 | 73.4 |

(ss at 85 C and ff at -40 C are the corners' own points.) Every park time
is within 2 us. Against VM settled (a scratch deck, not committed: the header of signoff's
park deck for that point, the committed ladder, the project's ngspice
start-up file, ngspice run directly; the bench's two ladders from 0 V and
from vdd, time of the last exit from ±10 mV of v(vm) at 4 us), vc / Vctr
from 0 V and from vdd: ss_cold 1.39 / 1.40 and 1.71 / 1.72 us; ss 1.48 /
1.48 and 1.56 / 1.56; tt 1.27 / 1.27 and 1.33 / 1.33; ff, 85 C 1.14 /
1.13 and 1.17 / 1.16; ff_hot_low 1.12 / 1.11 and 1.16 / 1.15: within 2 us
there too, by 0.28 us at the slowest.

**Off leakage, park low.** The bench's park_leak_na (Vctr held at VL - 0.1
and VH + 0.1, vc on it through the filter's 16 kohm, so all four switches)
reads at most 2.3 pA, at ff, 85 C (0.0023 nA) and ff_hot_low (0.0022), as
before the mend. The same scratch deck holds vc and Vctr on separate
sources and reads each node's current, the adopted ladder beside one with
XMn1 standard (|pA|, vc / Vctr):

| held at | ff, 1.89 V, 85 C: lvt | standard | ff_hot_low (1.71 V, 85 C): lvt | standard |
|---|---|---|---|---|
| 0 V | 1108 / 48.7 | 274 / 48.7 | 975 / 42.8 | 234 / 42.8 |
| 0.3 V | 1.71 / 1.89 | 1.42 / 1.89 | 0.40 / 1.47 | 0.15 / 1.47 |
| VL - 0.1 | 0.41 / 1.08 | 0.39 / 1.08 | 0.55 / 1.00 | 0.53 / 1.00 |
| VM | 1.21 / 0.36 | 1.19 / 0.36 | 1.22 / 0.36 | 1.20 / 0.36 |
| VH + 0.1 | 1.94 / 0.37 | 1.92 / 0.37 | 1.90 / 0.32 | 1.88 / 0.32 |
| 1.5 V | 3.84 / 1.18 | 3.82 / 1.18 | 350 / 82.6 | 350 / 82.6 |
| vdd | 80922 / 18603 | same | 65680 / 15085 | same |

Over [VL - 0.1, VH + 0.1] the lvt switch leaks what the standard one did,
2 pA at most: its gate is 0.5 V or more below both ends. Only with vc near
0 V, its gate-source at 0, does it leak more: 1.1 nA at ff, 85 C against
0.27 (0.12 nA at ss, 85 C; 22 pA at tt). The top rows are the PMOS switches, unchanged.

**The budget.** The architecture gives zarin_ladder no leakage budget of its
own (Blocks, zarin_ladder: at most 100 uA, and the park time). The off
leakage onto Vctr that it budgets is the pump's, at most 5 nA (Blocks,
zarin_cp), the static phase error's share "pump leakage ≤ 5 ps"
(Budgets, Static phase error: 5 nA × 40 ns / (16 × 3 uA) is 4.2 ps at
N = 16). The ladder's 2 pA over the window is a two-thousandth of it. At a
rail (a no-band case, the loop pinned there) the lvt switch's 1.1 nA at
0 V, ff, 85 C would be 0.9 ps at N = 16; at vdd the PMOS switches' 100 nA
(unchanged by this mend) would be about 43 ps at N = 31.

**The sequencer** (architecture, Logic, Sequencer): W = 40 cycles, 1.6 us,
holds the bias and the park. The slowest park by the bench, 1.18 us (Vctr,
ss, -40 C), leaves 35 % against the 30 % that W is set with; against VM
settled from vdd (1.72 us) the search's first count, with park still
closed, covers the rest, as it did the 2.17 us before. At ss, 85 C the
park (0.74 us) is no longer what binds W: the ring's current settling
(1.12 us) does.
