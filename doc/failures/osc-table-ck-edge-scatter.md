# osc: the model bench's table read a settled ring as drifting

**Seen.** In the CI run of 0d9eeb5 the model bench stopped on its oscillator
table at -40 C: "band 4, Vctr 0.615 V: not settled, the window's halves
differ by 0.402 %" (tt) and 0.492 % at ss, Vctr 0.582 V, against the
bench's 0.3 % (bench/osc.py, DRIFT_MAX_PCT). Reproduced on 2026-12-21 with
bench/osc.py's own osc_run, called as osc_table calls it (bands 0-4 at the
table's seven Vctr points from modelbench.table_grid, 8 periods a window,
trip points from osc.trip_points at the corner's temperature, the models'
part of a deck of `signoff sim signoff/zarin.toml tuning --corner tt|ss`,
zarin_v2i of 0d9eeb5): +0.402 % at tt and -0.492 % at ss at that very point,
the other 34 points of each run within 0.22 % (tt) and 0.24 % (ss); the first-cut V-to-I in the
same run read up to 0.197 %.

**Cause.** The bench's reading, not the circuit. The periods were taken at
ck, the D2S output, whose edge goes rail to rail in about 80 ps, while the
table's time step follows the previous point's period (50 points a cycle
with 25 % to spare: 52 ps at 345 MHz). An edge gets one or two time points,
so its linearly interpolated crossing scatters single periods by up to
+-0.5 % (2907, 2901, 2899 ... 2885 ps at that point), and a line fitted to
8 of them moves by as much. In the same run and on the same time points the
ring's differential output op - on (smooth at its zero crossing) gave
periods within 0.04 % and a drift of -0.008 %; the same points at a four
times finer step (osc_run's `steps=200`) read at most 0.034 % from ck.
Which point draws the large reading depends on where the time points fall,
so another V-to-I (a few more nodes, other time points) moved it: the
degenerated V-to-I was never unsettled there.

**Fix.** bench/osc.py, osc_run: each point also saves the ring's outputs op
and on inside zarin_vco, and the frequency, its periods and the drift are
read from the rising zero crossings of op - on; ck must rise as many times
in the window (one apart at most), else the run stops with "the D2S does
not follow the ring". A point whose ck has too few edges still reads as not
oscillating (f = 0), as before. With a behavioural VCO (no op, on) ck is
read as before. DRIFT_MAX_PCT (0.3 %), the windows and the time step are
unchanged. Same calls after the fix: every one of the 35 points within
0.025 % at tt, -40 C, band 4 at VL -0.008 %, frequencies within 0.045 % of
the ck reading. Test: the model bench at ss (`signoff sim
signoff/zarin.toml model --corner ss`) with the degenerated V-to-I, whose
table at -40 C stopped the CI run (see jitter-tail-line-noise.md).
