# zarin_pfd: up/down skew under mismatch over 20 ps

**Seen.** Row pfd_skew, bench pfd_mm: DN's rise less UP's at zero phase
error, the detector driving a pump at N = 31. `signoff sim
signoff/zarin.toml pfd_mm --corner tt --samples 20` (2026-12-23): skew_ps
from -17.2 to 7.7 ps, mean -2.50, sigma 7.44, 3sigma -24.82 to 19.83 against
+-20. Nominal -5.1 ps. The complements lag alike: skew_b_ps (DNB's fall less
UPB's) -30.8 to 3.2 ps, mean -8.34, sigma 8.15, which moves the pump's charge
at lock (doc/failures/pump-charge-at-lock.md).

The first deck counted the fourth rise from time zero; in one sample DN
stood high at the operating point, so its count ran a cycle late and the
skew read 39989 ps. The edges are now taken after 110 ns, and a run whose
edges fall outside 121.9 to 124 ns stops with an error.

**Cause.** Every device on the two edge paths is of minimum length and
0.84-1.26 um wide; the kit's threshold spread there is 14 to 26 mV sigma
(delvto printed from each sample's operating point). With 192 devices and 20
samples no single device stands out: correlations near 0.5 with the skew
turn up as often on the lock-window samplers, which do not drive UP or DN.

**Fix.** Not made (analog is not this bench's). 3sigma within 20 ps needs
about 5.8 ps sigma: the flip-flops' clocked stages and the output stages of
both paths at about twice their area, each side's devices kept alike.
