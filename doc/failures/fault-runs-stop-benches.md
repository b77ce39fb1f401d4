# Planted circuit faults: the benches stopped instead of failing a row

**Seen.** The release run of 8e2fee9 (`signoff run -j 24 signoff/zarin.toml
--release`, which runs the two faults registered with release = true) ended
SIGNOFF FAIL on its faults group: every spec row passed clean, but neither
circuit fault turned its row failing, because the bench stopped.
- band_bits_swapped (bits 3 and 4 swapped on zarin_vco's ring instance): the
  osc bench stopped at every point, "band 8 at VL: only 39 time points a
  cycle". Rerun on a copy at tt, 27 C after a first fix: "band 16 at VL: the
  ring does not oscillate (8 periods in the window)".
- pump_leg_cut (the 16-unit leg of the pump cut): the model bench stopped at
  every corner in its linear sweep, "|H| does not fall through -3 dB below
  F_REF / 2"; before the first fix, N = 16 would have stopped it with "no loop
  gain".

**Cause.** Each osc point's time step and window follow the period read at
the point before it under the same Vctr key, so a key's points must ascend
in frequency. With the bits swapped, band 8 runs as band 16 (far faster than
band 7: too few time points a cycle) and band 16 as band 8 (far slower than
band 15, which runs as 23: too few periods in the window). The model's
linear sweep took a loop with no pump current, or a -3 dB bandwidth below
the search's 1 kHz start, as an error of the run.

**Fix.** osc_run runs such a point again on its own, from the period it
read or, where it read none, from the first point's safe PERIOD0 window and
TMAX0 step (bench/osc.py): a healthy band plan never triggers it (the osc
bench at tt, 27 C gave the same figures as the release run). The model's
sweep counts a (N, band) point whose loop gain stays below 1 from 100 Hz up,
or whose |H| stays below -3 dB from there, at 100 Hz, an upper bound, with a
note (model/linear.py), and both searches start at 100 Hz; the plan's
figures are unchanged to 1e-8. Results of the faults on copies: see
signoff/pending, row faults.

**Results on copies (signoff sim, 2026-12-23, beside the final CI run).**
- band_bits_swapped at tt, 27 C: the bands run completed with the rerun
  points; overlap_min_pct -308.12 (pair 7 -> 8, band 8 running as 16; band 16
  at VL 501.3 MHz under band 15's 956.0), row band_overlap missed: caught.
- pump_leg_cut at tt: the linear sweep printed bw_min_mhz 0.0004, then the
  bench stopped, "the ramp at N = 16 never locked at 85 C before the ramp":
  an error of the run, so no row was judged and the fault is still a miss.

**Second fix.** With no pump current at N = 16 the model's cold start and
ramp at N = 16 never lock. The cold start already counted such a case as its
60 µs limit; the ramp stopped the bench. A ramp whose loop never locks now
counts as one LOCK fall (row ramp_lock_drops) and gives no phase error, and
the start-band case that never locks counts as the cold start's 60 µs
(bench/modelbench.py, 70b8246); on healthy figures neither path is taken.

**Results in the release run of 70b8246** (`signoff run -j 24
signoff/zarin.toml --release`, 2026-12-23, SIGNOFF PASS, faults 8 of 8):
- band_bits_swapped: caught by band_overlap, -318.26 % at ff, 27 C, the
  nine points -318.26 to -299.71 %.
- pump_leg_cut: caught by bandwidth_low, 0.0004 MHz at tt, the three corners
  0.0004 to 0.0006 MHz; the model benches ran through (the ramp at N = 16
  never locked at any corner: ramp_lock_drops 1).
