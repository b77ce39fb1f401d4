# v2i: degeneration resistor four times too small

**Seen.** R drawn as res_high_po w = 1.41, l = 7 for 10 kohm, taking about
2 kohm/sq: the V2I output was about three times the plan (throwaway deck, tt).

**Cause.** A check of res_high_po in the kit (w = 1.41, l = 10 and 20) gives
about 326 ohm/sq plus about 280 ohm for the two ends; 2 kohm/sq is the
xhigh_po figure.

**Fix.** R = 8 kohm drawn as w = 1.41, l = 33.5 (plan 230 ohm/um + 280 ohm).
