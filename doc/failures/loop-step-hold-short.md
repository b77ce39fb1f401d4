# loop bench: the settling run ended before the step had settled at ss

**Seen.** CI run of d524220 (every bench on the extracted ring): the row
model_settling failed at ss as not measured. The loop bench's command.log at
ss says "the settling run held 2.998 us after the step, less than 1.5 x the
model's predicted settling (2.040 us): model_settle_err_pct is not printed",
and settle_step_settled = 0: θ was still 0.11 ns off the loop's own static
phase error 2.4 us after the step (it came within 0.1 ns about 2.56 us after
it). At tt and ff the rows held (3.85 and 12.50 %).

**Cause.** The settling run held a fixed 3 us after the 2 ns step (AFTER_US).
On the extracted ring the loop at ss is slower: Kvco at the lock point fell
and the bandwidth at ss went from 0.627 to 0.565 MHz (model bench), so the
model predicted 2.04 us of settling, and 1.5 x that is more than 3 us. The
bench checked the rule of review L9 after the run but did not plan the run's
length by it.

**Fix.** bench/loop.py holds the settling run for the longer of AFTER_US and
twice the model's predicted settling, in whole reference periods (4.08 us at
ss for 2.04 us predicted), so the run is long enough before it is judged.
