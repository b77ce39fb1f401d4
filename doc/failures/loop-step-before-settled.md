# Loop bench: the step comparison at tt misses on overshoot and settling

**Seen.** CI run of 170d39f, bench loop at tt (step deck, band 15, closed at
0.883 V, 2 ns reference step at 2.5 us, deck to 5.18 us from the model's
predicted settling of 1.787 us): step_peak_ns 2.116 against the model's
2.008 (model_peak_err_pct 5.12, met); step_overshoot_ns 0.246 against the
model's 0.441 (model_overshoot_err_pct 79.14, limit 20); step_settled = 0,
so no settling time and model_settling not measured. The static phase errors
read before the step were -6.8 ps (transistor) and -96.7 ps (model), and
both theta traces were still moving before the step (the transistor loop
from +0.15 to -0.11 ns between 1.1 and 2.5 us; plot doc/plots/step_tt.png).

**Cause.** The step comes 2.45 us after the closing, before the closing
transient has settled: the "static phase error" each side reads is the mean
of a drifting theta, so the overshoot (measured from it) and the settling
band (100 ps about it) are taken from different references in the model and
in the transistor loop; and the deck's length, 1.5 x the model's settling,
ended before the transistor loop was inside its band. The model's own
static phase error before the step (-96.7 ps) is far from its charge-balance
value (10.8 ps at tt, model bench), which also says the closing transient,
not the lock point, is being read.

**Fix (not made yet).** Step after the closing transient has settled (the
step deck's closing transient lasts about 2.5 us at tt: step at 4 us or
later), and run the deck until the transistor loop has settled (review L2),
then compare again; and check the model's closing from the same lock
voltage (its trace starts 0.45 ns away from the transistor loop's). This is
the first of the row's recorded attempts.

**Second attempt (commit 9f5cc95).** The step deck steps at 3.5 us (the
closing transient in design runs of 2026-12-21 was within 20 ps of its end
by 1.5 us at ff and 1.0 us at ss) and runs 3.5 us after it; the model's own
predicted settling now comes from its step 8 us after a closing at its
lock voltage, so its static phase error is read once settled (at ss the
former prediction, stepped 2.45 us after closing, did not settle within
12 us; the new one gives 1.802 us, design run of the bench's model inputs at
ss, 2026-12-21). Design run at ff with this bench (band 9): the transistor
loop's static phase error before the step 13 ps, overshoot 0.39 ns, settled
within 100 ps about 1.0 us after the step (the model predicted 0.88 us).
Whole run of 9f5cc95 at tt (README.md): peak 2.137 ns against the model's
1.992 (6.81 %), overshoot 0.3557 ns against 0.3555 (0.06 %), settling
1.347 us against 1.427 (5.94 %), the transistor settled with 2.153 us of the
deck left: the three comparisons met at tt. The static phase errors before
the step still differ (transistor -115.7 ps, model -6.0 ps); the likely
cause is the solver's error on the filtered iDAC line at the default
tolerance (doc/failures/ring-drift-after-close.md, a study of the VCO
alone; the loop decks were not rerun at a tighter one). ss and ff are not run in CI (the lock deck's cost).

**Third attempt: the model closed at its own lock voltage (this change).**
Design runs of the bench at tt, ss and ff on 2026-12-21 (scratch harness
calling bench/loop.py's run() under a corner header written as signoff's;
the lock deck at xtrtol 7, the V-to-I before its noise change): at ss the
model, closed at the deck's v_start 0.7229 V, still drifted from -234 ps at
2.0 us to -34 ps at 3.45 us, so its static phase error (-98.9 ps, the mean
over 2.0-3.5 us) was not its lock's, its theta after the step stayed near
+100 ps of that mean, and it never settled within the band: peak 6.19 %,
overshoot 12.95 %, no settling time (model_settling not measured). Its table
puts band 22 at 775 MHz at 0.6802 V, 43 mV lower. Recomputed on the same
transistor traces (the runs' step.csv) with the model's inputs measured
again at each corner (the same netlists), closed at that voltage instead:

| corner | model closed at | model static | peak err | overshoot err | settling err |
|---|---|---|---|---|---|
| tt | v_start 0.8834 V | -6.0 ps | 6.81 % | 0.07 % | 5.94 % |
| tt | its own 0.8638 V | 2.6 ps | 6.87 % | 2.35 % | 0.00 % |
| ss | v_start 0.7229 V | -98.8 ps | 6.19 % | 12.94 % | not settled |
| ss | its own 0.6802 V | -41.4 ps | 6.80 % | 1.21 % | 2.01 % |

The specification takes the step "in the locked loop", so each loop now
closes at its own lock voltage (bench/loop.py, compare_model): the deck at
the direct oscillator runs' v_start, the model where its table puts the band
at 775 MHz; the CSV and the log name both voltages.
