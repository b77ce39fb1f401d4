# loop bench: transistor run A was not in lock, its pump starting up

**Seen.** `sim loop --corner tt` on 9ee74dd (2026-12-22; the same figures as
the CI run of 4ec1c86): run A's θ went -5, 46, 275, 369, 370, 332 ... 143 ps
over its ten cycles, its spur read -42.81 dBc against -69.69 dBc estimated
from the settling run's ripple, and its mean θ over the last five cycles
212 ps (review N3). Vctr at its reference edges: 737.7, 728.5, 710.9,
730.8 mV ...; at the second edge Vctr fell about 50 mV while UP and DN only
gave their reset pulse.

**Cause.** The transistor runs raised cp_en with the divider's release at
40 ns, as the logic's closing does. The pump's cascode gates return over
about 50 ns after en rises (zarin_cp), and over the first two reference
cycles its legs shared their charge with Vctr; in lock the pump has been on
for microseconds. Review N3 put the whole drift on the behavioural
oscillator's fit; that part is smaller and is set by the iDAC gate line,
which moves the ring about 6 MHz a mV (tt, band 16): at the settling run's
Vctr the fit reads 775.007 MHz (the VCO alone, the line at its own operating
point), the whole transistor deck with the line held at the settling run's
0.776866 V 774.877 MHz (-0.016 %), and the whole deck with the line at its
operating point there, 0.776923 V, 774.51 MHz (design runs).

**Fix.** bench/loop.py: cp_en is high from the transistor runs' start (REF
low and the divider held until 40 ns, so the pump is idle), and two ring
runs (the VCO alone at the settling run's Vctr ±5 mV, the line held at the
settling run's value, read over the span of run A's spur window) move Vctr
and vc onto the ring's own curve (+0.961 mV at tt). With cp_en alone θ went
-4.4 to 35.0 ps over the ten cycles (design run); with both, in `sim loop
--corner tt` on 7839966 with this change: -5.1 to 9.4 ps, 0.970 ps a cycle
over the spur window (a line through its nine edges), mean 6.452 ps there,
spur -80.55 dBc.
