# ring: a band hop kicks the filtered iDAC gate line

**Seen.** Throwaway deck at tt (build/analog/hop_body.sp: zarin_bias with park
low and its filter then at 230 kohm, 20 pF, zarin_vco at Vctr = VM, band 15 to 16 at 20 ns, every bit toggling; not a
signoff bench): the filtered line idac moved +9.1 mV at peak and -2.8 mV,
and still stood +1.45 mV off 200 ns later; f went from 766.1 MHz to 786.4 MHz
(150-220 ns after the hop) where the static step is 766.8 to 795.2 MHz
(`signoff sim signoff/zarin.toml tuning --corner tt`): about 28 % of the
step arrives only with the filter's time constant (about 5 us then; 16 us
with the final 800 kohm, chosen for the line's noise).

**Cause.** The bit switches sit between vdd and each leg's mirror source, so a
leg's source node jumps by several hundred mV when its bit changes and its
gate-source capacitance pushes charge into the gate line; with the line
filtered the charge leaves only with the filter's time
constant, and the legs of a binary code do not cancel it exactly.

**Fix (not made yet).** Move the bit switches to the legs' drain side (the
mirror's source stays at vdd, so only the small gate-drain charge moves), or
add half-size dummy legs switched in antiphase; then rerun the hop deck and
the tuning bench at every corner. Until then the loop and its model should
see a hop's frequency step arrive in two parts (about 72 % at once, the rest
with the line's time constant).

**Fixed (review M1).** The legs are now steered by cascode switches on the
mirrors' drains (doc/failures/ring-drift-after-close.md, section "Fixed: band
legs steered by cascode switches"). Every mirror keeps its state through a
hop, and a hop leaves 24 uV on the line 1.2 us later, about 0.019 % of f, at
tt, for hops 15 -> 16 and 0 -> 1. The scratch hop deck is there.
