# jitter: kicks leaked into the bias lines and drifted the phase for many cycles

**Seen.** After the start-up fix (`jitter-kick-fit-startup.md`), same command:
within each 8.6-cycle gap between kicks the edge residual fell steadily from
about +400 fs to -300 fs (rms 262 fs on the first edge after a kick, 23 fs on
the fifth), the mark of a slow state still relaxing when the next kick came.

**Cause.** A kick on a ring node or tail couples through the tail mirrors'
gate-drain capacitance into the V-to-I line (vbp_vi) and the iDAC gate line;
both are high-impedance lines with time constants of many cycles (the iDAC
line's filter pole is below 50 kHz), and their slow return moves the tail
current and so the phase. This is not the ring's own sensitivity, and the
frozen .noise decks hold both lines anyway (their noise is a source of its
own).

**Fix.** The kick deck holds vbp_vi and idac at their mean voltages from the
F deck (same run), as the .noise decks do. Same command: rms residual 47 fs,
with a residual ramp of about ±100 fs across a gap (a slower state of the
ring itself, about a tenth of a typical step); the bench prints the residual
(jitter_kick_fit_resid_fs) with every run.

At ss the ring's frequency was still settling when the kicks began (0.15 %
from cycle 60 to 120; residual 406 fs, `--corner ss` design run); the fit
now carries three decaying exponentials (15, 40 and 120 cycles) beside its
line and parabola, and the kicks start at cycle 80. Final runs: residual
9.9 fs at ss, 13.8 fs at tt, flat from the second edge after a kick on, so
kicks now come every 5.6 cycles.
