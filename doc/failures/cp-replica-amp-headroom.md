# zarin_cp: replica amplifier lost dum above vctr ~ 0.8 V

**Seen.** With a PMOS input pair alone (body at source, tail 10 uA) the dummy
node was 87 mV off vctr at worst over [VL - 0.1, VH + 0.1], idle:
dum_err_idle_mv = 87.1 from `signoff sim signoff/zarin.toml cp --corner tt`.
An NMOS pair alone (tried in a throwaway deck at tt) failed the other way:
dum latched near 0 V for vctr below ~0.6 V (493 mV error).

**Cause.** The kit's pfet_01v8 needs Vsg ~0.87 V at 5 uA even with its body at
its source, so the PMOS pair's tail had no headroom above vctr ~0.8 V at 1.8 V;
the NMOS pair needs vctr above ~Vgs + 0.1 V ~ 0.6 V. The window spans 0.53 to
1.22 V at tt.

**Fix.** Both pairs, each with its own 10 uA tail and mirror load, drive the one
output node o1 (a PMOS common source against a 140 uA sink). Idle tracking:
14.1 mV worst over the window at tt (15.1 ss, 12.9 ff), same command. With one
switch held, so that the amplifier carries N x Iu, the error is still 74 mV
(up) and 100 mV (dn) at worst: open, see the block's report.
