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

**Fix (9f515b0; its output stages withdrawn in 8abbc2e).** Twice the area where the edge runs: on
each side the clocked stage (XMu2*, XMd2*), the output latch (XMu5*, XMu6*,
XMd5*, XMd6*) and the first output stage (XMuo1*, XMdo1*, and the new
complement stage XMuo3*, XMdo3*) are two fingers of the first cut's finger
width (0.84 / 1.26 um PMOS / NMOS in the flip-flops, 2 / 1 um in the output
stage), so the bins are the same and the kit's spread, AGAUSS / sqrt(l w
mult) with w the total width, falls by sqrt(2). The pump drivers (XMuo2,
XMuo4, 4 / 2 um) are left as they were: they set the switch gates' edges,
and with them the pump's charge at lock.

`signoff sim signoff/zarin.toml pfd_mm --corner tt --samples 20 -j 2`
(2026-12-23):

| design | skew_ps range | sigma | 3sigma | skew_b_ps sigma | CPU, 20 samples |
|---|---|---|---|---|---|
| b7d7c53 | -17.2 to 7.7 | 7.48 | -24.89 / +19.98 | 8.14 | 122.1 s user |
| doubled, pass gates kept (design run) | -9.7 to 1.5 | 3.39 | -13.42 / +6.94 | 6.33 | 100.1 s |
| adopted, 9f515b0 | -9.5 to 1.8 | 3.12 | -13.73 / +5.00 | 2.51 | 128.7 s |

The row is met with 6.3 ps to spare. The complement's skew (skew_b_ps)
falls to 2.51 ps sigma with the complements crossed together (the note on
the pump's charge at lock). CPU a sample stays about 6 s (6.1 before, 6.4
after; the run-to-run spread of this figure is about 0.5 s a sample: the
doubled design with the pass gates took 5.0 s, the cross-coupled one
before the window's change 5.9 s).


**Adopted (8abbc2e).** The matched complements of 9f515b0 gave the loop a
low-gain stretch near +80 ps at ss (doc/failures/pump-charge-at-lock.md),
so the output buffers are those of b7d7c53 again (the first output stage of
one finger, the complements through the pass gates); the clocked stages'
and output latches' doubling stays. `signoff sim signoff/zarin.toml pfd_mm
--corner tt --samples 20 -j 3` on 8abbc2e (2026-12-23): skew_ps -12.5 to
2.7, sigma 4.26, 3sigma -16.13 / +9.46 ps (row pfd_skew met); skew_b_ps
sigma 5.65.
