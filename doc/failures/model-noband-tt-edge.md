# model bench: a no-band case wrong at tt on the extracted ring

**Seen.** CI runs of 3e60d52 and c060614 (model bench at tt): noband_fails = 1.
The case N = 16 with every frequency of the oscillator table doubled lists
band 0 as holding 400 MHz, closes at band 0, LOCK rises, and the run ends with
RANGE_ERR set, LOCK low and LOL set, where the case wants LOCK. The other
eleven no-band cases at tt, ss and ff are right. No row of the specification
judges noband_fails.

**Cause (in part).** With the extracted ring band 0 at VL, doubled, is
392.7 MHz at tt (196.4 MHz, osc at 27 C), so its window holds 400 MHz by
1.8 %; before the layout it was 424 MHz and no band held it (the case then
wanted RANGE_ERR, and got it). The lock point then sits about 21 mV above VL
by the table's Kvco at band 0 (an estimate), inside the low comparator's
30.8 mV of hysteresis, so a dip under VL while the loop acquires can leave lo
set at band 0. Not traced in the run's records.

**Fix.** None made. The case stays as it is, a listed miss (noband_tt_edge in
signoff/pending). Whether the case should count a band whose window holds the
target only within the comparators' hysteresis, or the logic should close
such a band, is open.
