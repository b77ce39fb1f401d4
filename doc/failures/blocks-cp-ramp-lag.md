# blocks: a ramp of Vctr misread the pump's DC currents

**Seen.** The first cuts of deck blk_cp in `bench/blocks.py` (tt) read the
pump's up and down currents from a ramp of Vctr in a transient, since a DC
sweep takes gmin stepping at every point in signoff's mode
(doc/failures/cp-bench-dc-sweep-slow.md). Ramps of 0..VDD in 4 us, rising
then falling in turn, gave at N = 31 a down current of 104.5 uA at 1.15 V
(falling) and 81.2 uA at 1.3 V (rising), a mismatch of 14 % inside
[VL-0.1, VH+0.1]; operating points of the same deck gave 90.61 and 90.63 uA.
A 20 us ramp in steps of 280 ns read 97 uA near 1.2 V. A step of Vctr from
1.0 to 1.3 V (DN held on, N = 31) took the down current from 90.6 to 80.2 uA
300 ns later, back to 90.5 uA after 1 us.

**Cause.** The pump's current lags a change of Vctr by about a microsecond
(a slow node of the pump's bias or replica loop; which one was not found).
A ramp is then not a DC sweep: its error grows with the ramp's rate, about
10 uA at 0.45 V/us near 1.1-1.4 V. Bench cp's 20 us ramp shows the same
dip, smaller: idn_n31_v13_ua = 89.24 against 89.80 at 1.1 V and 89.84 at
1.5 V (`signoff sim signoff/zarin.toml cp --corner tt`).

**Fix.** blk_cp solves operating points (17 points of Vctr, dense near the
rails) at N = 16 and 31; the other N are linear in N at each point. Each
point takes gmin stepping (0.6 to 1.7 s with the machine shared), so all 16
N would not fit measure()'s 4 minutes. In a run with N = 16, 24 and 31 at
tt, the line through N = 16 and 31 met N = 24 within 0.03 % inside
[VL-0.1, VH+0.1] and within 2.4 % near the rails, where the pump loses
compliance. For the pump's owner: the microsecond lag after a step of Vctr
(closing kicks, band hops) is not in the model, which takes DC currents.

Fixed by the replica amplifier that holds the dummy over the whole window
(doc/failures/cp-replica-cold.md): the lag was the dummy running off Vctr near
and above the window's top, where neither input pair was saturated. After it a
Vctr step from 1.0 to 1.3 V at tt keeps the down current within 0.05 µA, and a
step from 0.8 to 1.16 V at ss, -40 °C alike (design runs, 2026-12-23).
