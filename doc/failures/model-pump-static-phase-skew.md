# The model's charge balance misread a negative skew with unequal currents

**Seen.** tests/model/test_model.py's case of the pump by temperature
(2026-12-23): `Pump.static_phase`, the offset at which the pump's charge a
cycle is zero, printed beside the model's step, was off by 1.00 ps from the
edge model with a skew of -6 ps and the up current 1.2 times the down one.

**Cause.** With DN late (skew < 0) the charge at zero offset was taken as
i_up (t_rst) - i_dn (t_rst + |skew|), and the offset that cancels it was
divided by one current for both signs: the error is |skew| (1 - i_dn / i_up)
when the currents differ.

**Fix.** The offset is solved piecewise with the current of the side that
is on for it. The case checks it against the edge model within 3 fs over
skews of ±30 ps and charges of ±3 fC. Only the printed comparison and the
model bench's `pump_static_phase_ps` read it; no row does.
