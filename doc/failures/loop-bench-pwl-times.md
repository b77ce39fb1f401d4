# Loop bench: control sources with an expression for a time

**Seen.** ngspice warned "voltage source vrst has non-increasing PWL time
points" (and vcpen, vpark, vparkb) on the first loop deck.

**Cause.** The deck wrote the closing edge as `2.003e-07+50p`, which a PWL
source does not evaluate.

**Fix.** bench/zarin_bench.py computes the edge's end time as a number. The
bench's ngspice wrapper now counts this warning, as it counts any ngspice
error line, as a failed run.
