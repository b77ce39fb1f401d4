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
set at band 0.

**Traced** (a design run of 2026-12-23: the cocotb case alone, N = 16 with
every frequency doubled, on the tt figures of the release run of 70b8246,
lo, hi, band and Vctr recorded every 20 ns and every REF cycle). The search
ends at band 0 and the loop closes at 15.78 us with Vctr at VM (0.864 V).
Vctr falls through VL (0.6148 V falling trip) to 0.524 V, 91 mV under it,
at about 16.0 us, where lo rises; it then settles at 0.6365 V, 21.7 mV above
the falling trip and 9.2 mV under the rising one (0.6457 V), so lo never
falls. LOCK rises at 19.7 us and falls with RANGE_ERR and LOL at 21.3 us,
when the tracking reads lo at band 0. The closing's undershoot and the lock
point inside the hysteresis together make the miss; the case's list of
bands holding the target uses the window from the falling trip.

**Fix.** None made. The case stays as it is, a listed miss (noband_tt_edge in
signoff/pending). Whether the case should count a band whose window holds the
target only within the comparators' hysteresis, or the logic should close
such a band, is open.

**Since.** RANGE_ERR no longer forces LOCK low (design review P3), and the
case is judged by what the pins promise, not by the window (design review
Q2; failure note "model bench: a no-band case wrong at ff, judged by the
window"): at band 0 with lo held, RANGE_ERR 1 and LOCK 1 with no slip over
the last 4096 cycles is right.
