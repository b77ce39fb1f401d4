# blocks: the pump's charge at lock depends on the solver tolerance

**Seen.** The q_lock deck of `bench/blocks.py` (REF = FB into zarin_pfd and
zarin_cp with zarin_bias, Vctr held at VM, charge integrated over the second
reference cycle, tt) run by hand with only its `.options reltol` changed.
Three pumps (N = 16, 24, 31) in one deck:

| reltol | N = 16 | N = 24 | N = 31 (fC a cycle) |
|---|---|---|---|
| 1e-3 (ngspice's default) | +0.461 | +0.749 | +0.944 |
| 1e-4 | -1.128 | -1.185 | -1.139 |
| 1e-5 | -1.138 | -1.170 | -1.114 |
| 1e-6 | -1.089 | -1.169 | -1.131 |

With five pumps in the deck (the dead-zone pumps added, blocks of a later
hour) reltol 1e-4 gave -0.985 fC at N = 31 against -1.121 fC at 1e-5: the
other instances move the shared time steps, and the result with them.
The first landing's pfd bench (`signoff sim signoff/zarin.toml pfd --corner
tt`, default reltol, ideal bias sinks) prints q_net_fc = -2.3805, the
-2.38 fC of review L9.

**Cause.** The net charge is about 2 % of the gross UP and DN charges (about
54 fC each at N = 31, 90 uA for 0.6 ns). At reltol 1e-3 the time-step control
admits current errors of that order, so the integral of two nearly equal and
opposite currents carries no information, not even its sign; 1e-4 is good
to about 0.15 fC (1.5 ps of static phase error at 90 uA).

**Fix.** The q_lock deck runs at reltol 1e-4, never at the default: 0.02 to
0.14 fC from 1e-5 and 1e-6 above, at most 1.5 ps of static phase error at
90 uA. 1e-5 (within 0.05 fC of 1e-6) took 93 to 101 s at ss and ff with the
machine shared, which with the pump's operating points passed measure()'s
budget of 4 minutes. Two pumps (N = 16 and 31, linear in N between: N = 24
lay 0.045 fC from that line) and the two dead-zone pumps share the deck. The
pfd bench's q_net_fc, and the -2.38 fC that review L9 and the architecture's
static-phase budget quote, come from the default tolerance and should be
measured again at 1e-4 or tighter.
