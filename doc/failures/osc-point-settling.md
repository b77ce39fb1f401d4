# osc: the first oscillator bench read unsettled or too short windows

**Seen.** Three forms of bench/osc.py before the present one, each run as
`python3 bench/zarin_bench.py osc --standalone --out build/osc_tt` (tt, 27 C):
- windows fixed in ns (60 ns to settle, 30 ns to read): with the second
  cut's band plan band 0 at VL runs at 222 MHz, and its window held 5 periods
  ("band 0 at VL: the ring does not oscillate (5 periods in the window)");
- VL and VH in one transient, Vctr stepped from VL to VH: after the step the
  frequency overshot by up to 24 % and took about 70 ns to come back within
  0.1 % (band 8, throwaway deck on the same circuit);
- the ring started from the DC operating point and left alone: with the band
  iDAC's gate line now carrying its L7 filter capacitor (bypassed by park, a
  time constant of about 70 ns), the frequency was 0.6 % low 10 ns after the
  start and still 0.2 % low after 150 ns (bands 0, 8, 16, 31, 400 ns runs).

**Cause.** The band plan spans 130 MHz to 1.6 GHz over the corners, so a
window in ns holds from 4 to 50 periods. The V-to-I's slow internal node
(0.5 uA bias) makes a large Vctr step slow. The ring's onset shifts the tails'
mean voltage, which the mirrors' gate-drain capacitance couples into the iDAC
gate line; the line carries no DC current and returns to its DC value only
with its own time constant.

**Fix.** Each point is a transient of its own from the DC operating point.
A 10 nF capacitor to vdd, switched onto the iDAC line, takes the line's DC
value in the transient's operating point and holds it while the ring starts
(3 periods, at least 8 ns), then opens; the window then holds 16 periods, its
length taken from the period last read under the same key (VL, VH, ...).
Same command: every window holds 17 periods or more, the fitted drift across
a window is at most 0.03 % at tt, and a held start is within 0.01 % of a
300 ns run from its first window on. What the hold cannot reach is in
osc-ring-off-legs.md.
