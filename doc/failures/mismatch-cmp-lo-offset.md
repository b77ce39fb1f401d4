# zarin_cmp_lo: offset under mismatch over 10 mV

**Seen.** Row cmp_lo_offset, bench cmp (the mid-point of the two trip points
less the ideal tap, which is the input-referred offset with the hysteresis
taken out). `signoff sim signoff/zarin.toml cmp --corner tt --samples 20`
(2026-12-23): lo_offset_mv from -10.08 to 5.55 mV, mean -0.86, sigma 3.88,
3sigma -12.50 to 10.78 against +-10; one sample is over on its own. Nominal
0.02 mV. zarin_cmp_hi in the same run: -3.11 to 4.42 mV, sigma 2.13, 3sigma
-5.52 to 7.26, met. The same run's lo_hyst_mv spans 24.8 to 42.3 mV (one
sample over the budget's 40) and hi_hyst_mv 23.4 to 38.4.

**Cause.** A least-squares fit of the offset to the pairs' threshold shifts
(delvto printed from each sample's operating point) holds R^2 1.000: offset =
-(dVt XM1 - dVt XM2) - 0.42 (dVt XM3 - dVt XM4) - 0.43 (dVt XM5 - dVt XM6).
The PMOS input pair (16/0.5) gives 3.25 mV sigma, the diode loads (2/1) 1.40
and the cross-coupled pair that sets the hysteresis (2.6/1) 1.56; the output
stage gives nothing. The NMOS input pair of zarin_cmp_hi (8/1) draws less
spread than the PMOS pair of the same area.

**Fix.** Not made (analog is not this bench's). 3sigma within 10 mV needs
sigma below about 3.1 mV: the input pair at twice its area (about 2.3 mV) with
the loads and the cross-coupled pair at twice theirs gives about 2.7 mV.
