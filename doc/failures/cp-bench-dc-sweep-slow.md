# bench cp: DC sweep too slow under signoff, transient leakage misleading

**Seen.** Under `signoff sim signoff/zarin.toml cp --corner tt` the first deck
(a `dc` sweep of vctr in 10 mV steps with six pumps, and a detector-driven
pump in the same circuit) needed gmin stepping at every point: 8 min for the
sweep (12 min with the detector in it), against 30 s in a plain ngspice run.
A leakage measured in a transient (en low, vctr stepped and held 3.3 us) read
105 nA.

**Cause.** signoff runs ngspice in its HSPICE-compatible mode, in which each
sweep point of this circuit restarted with gmin stepping; the detector's
latches made it worse. With en low the pump's inner nodes float, and the
transient showed them charging through subthreshold devices, not the leakage.

**Fix.** The sweep is a 20 us ramp of vctr in a transient, resampled every
10 ns (its own capacitive current is a few nA against 47-93 uA): 10 s a corner.
Leakage is solved by operating points at 0.1 V, VM and vdd - 0.1 (0.05 nA at
tt). The detector-driven charge test moved to bench pfd.
