# osc bench: the supply-pushing point at ss, 27 C read as unsettled

**Seen.** In the CI run's osc bench at ss, 27 C (`signoff run
signoff/zarin.toml`, run folder spec/osc/ss_temp_27) every band at VL and VH
was read (f_min_mhz = 161.524, f_max_mhz = 975.095, overlap_min_pct = 53.71),
then the bench stopped with "band 23 at VM, supply 1.660 V: not settled, the
window's halves differ by 0.315 %" (the bench's limit is 0.3 %), so the three
osc rows at ss, 27 C were not measured.

**Cause.** The pushing points step the whole supply by 50 mV. The bias, the
band iDAC's gate line and the floating nodes of the ring's off legs
(doc/failures/osc-ring-off-legs.md) then move, and the off legs settle over
0.4 to 1.5 us; the pushing points had only the default settling of a band
point (three periods, at least 6 ns).

**Fix.** Each pushing point settles 300 ns before its window (PUSH_SETTLE in
bench/osc.py); only the pushing figures' points are longer. The row figures
are read from the band points as before.
