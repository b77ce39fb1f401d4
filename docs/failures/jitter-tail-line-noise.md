# jitter: V-to-I and iDAC-line noise far over their budget at ss

**Seen.** `python3 bench/jitter.py --standalone --header <the models part of
a deck signoff wrote at ss> --vdd 1.71 --temp 85 --corner ss --band 22
--vctr 0.7754` (leaves of the working tree, with the iDAC gate-line filter in
zarin_bias; loop at plan values with this run's Kvco; 775.0 MHz): v2i
10.73 ps, idac_line 7.94 ps, bias 1.19 ps, so V-to-I + bias + iDAC line =
13.4 ps against the architecture's 4 ps (Budgets, Jitter); total 14.56 ps of
15 before PFD and divider (3 ps budget, not modelled). At tt (`python3
bench/jitter.py --standalone`, band 15): v2i 13.3, idac_line 6.9, bias
1.3 ps. The ring itself meets its budget (5.18 ps, L(1 MHz) = -100.1
dBc/Hz at ss) but its 1/f^3 corner is 0.98 MHz at ss against 200 kHz.

**Cause.** Mean tail-current noise from the run's .noise (A/sqrt(Hz) a tail,
white and 1/f at 1 MHz, ss): the V-to-I's NMOS output mirror XN1/XN2 (8/0.5)
1.0e-11 and 2.3e-11 each, then XPD and XM3, all multiplied 3x by the tail
mirrors; df/dI = 0.77 MHz/uA makes that frequency noise, which the loop only
suppresses below about 0.75 MHz. On the iDAC line the filter resistor Rf
(230 kohm) dominates, 1.2e-11 at 1 MHz: above the 35 kHz pole its noise falls
only as 1/(2 pi f Rf Cf), and about 160 mirror fingers a tail (gm of several
mS) turn the 2 nV/sqrt(Hz) left on the line into tail current.

**Fix.** Not made here (ANALOG's blocks): the V-to-I needs lower noise in
its output mirror and diode (longer L and lower gm/I of XN1/XN2/XPD, or a
smaller 3x copy into the tails with the gain taken in the degeneration), and
the iDAC line a larger Cf for the same pole with a smaller Rf, or
degenerated mirrors. The jitter bench names each source, so the fix is
judged by the same command.
