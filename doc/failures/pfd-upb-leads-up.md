# zarin_pfd: upb fell 18 ps before up rose, and the pump lost charge

**Seen.** `signoff sim signoff/zarin.toml pfd --corner tt` with the outputs
driving a pump's switch gates: up_upb_ps = -18.1, dn_dnb_ps = -20.6, and the
pump at N = 31 lost q_net_fc = -5.1 fC a reference cycle at zero phase error
(about 56 ps of static phase error at 90 uA).

**Cause.** The complement path (always-on pass gate 1.0/2.0 um, then an
inverter) was sized against 20 fF loads and ran ahead of the true path into the
lighter switch gates. dnb fell before dn rose: for a moment neither sink switch
conducted, and the sink's node then drew its excess charge from vctr.

**Fix.** Pass gate 0.42/0.84 um (0.7/1.4 still gave -18 ps under signoff), so
the complement now falls just after its true edge (make before break):
up_upb_ps = 24.2, dn_dnb_ps = 21.1, q_net_fc = -2.27, reset_ps = 614.7, same
command. The remaining -2.3 fC is the sink switch's own charge (about 25 ps of
static phase error at N = 31): open, see the block's report.
