# bias: start time read wrong at the default tolerance

**Seen.** First run of `signoff sim signoff/zarin.toml bias --corner tt`:
start_us = 1.05, then 1.96 (budget <= 1 us). vbn and every output node were
settled to 1e-6 V by 0.3 us, yet the ib_v2i and ib_d2s currents read through
their 0 V sources drifted 1-3 % over 2 us.

**Cause.** Not the circuit: at ngspice's default reltol = 1e-3 the current
through a 0 V source in series with a mirror output carries a slowly
drifting error of a few percent; a 2 % settling criterion reads it as a slow
start. With reltol = 1e-5 the same currents hold to 0.02 % from 0.3 us, and
match an isolated mirror driven by an ideal gate voltage.

**Fix.** bench/bias.sp runs with `.options method=trap reltol=1e-5`:
start_us = 0.091 at tt (0.106 ss, 0.080 ff). Benches that judge currents to
a few percent (pump mismatch, iDAC steps) should tighten reltol likewise.
