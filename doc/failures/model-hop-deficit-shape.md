# model: the band hop's hit hid a slip when spread too slowly

**Seen.** The model bench with the hop's own hit (design review, N1), `signoff
sim signoff/zarin.toml model --corner ss` on the first steered ring (the
extracted ring before the N1 redesign, 2026-12-22): the hops lost up to
58.96 ns (15 -> 16 at -40 C) and had not settled within the hop run's 200 ns
segment (192-197 ns). With the hit as a frequency deficit whose time constant
was max(settle / ln 100, 2 |lost|), the ramp at N = 24 peaked at 36.50 ns with
no slip (12.18, 7.78, 5.70 ns at N = 16, 24, 31 with the hit set to zero on
the same figures). The same run's figures through the model again, N = 24
alone, with other deficit shapes: 27.62 ns with tau_h = settle (the deficit
spread widest), 64.84 ns, 6239 slips and two falls of LOCK with
tau_h = max(settle / ln 100, |lost|).

**Cause.** A hit of 59 ns cannot be lost faster than the ring can slow down,
and how fast it is lost decides whether the loop sees it before it can
correct it (crossover 0.56 MHz at ss). The floor 2 |lost| held the deficit
to half the ring's frequency, while the ring itself fell from 600 to 161 MHz
(73 % of f) at that hop (design review, N1): the model spread the hit over
about 120 ns where the ring lost it over about 80 ns, and showed no slip
where the review expects one.

**Fix.** model/osc.py takes tau_h = max(settle / ln 100, |lost|): the deficit
falls to 1 % of its start within the measured settling, and only where that
would need more than the ring's whole frequency does the floor hold it at f
(the ring may stop for an instant, never run backwards). On the redesigned
ring (hits at most 1.12 ns, settled within 16.1 ns at ss, design run of the
model bench on the extracted ring of 6daeb5b) the floor does not bind and the
shape moves the ramp by less than 0.02 ns.
