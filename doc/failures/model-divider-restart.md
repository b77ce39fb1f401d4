# model: the divider's restart a whole period late

**Seen.** First cut of the loop model's cocotb plant, plan values, cold starts
with the RTL (`python3 bench/zarin_bench.py model --standalone --plan --cold
"16 31" --ramp ""`): at N = 16 and 31 the loop closed, Vctr on Cx jumped from
VM (0.86 V) to 1.61 V, theta ran to -45 ns in 16 cycles and stayed a cycle
off; LOCK rose later with every edge a slip, so lock_us counted both N as not
locked.

**Cause.** The model's divider counted N ring cycles after mmd_rst fell before
its first FB edge. The detector's UP is held high through the park (REF sets
it, FB is held), so the pump ran UP for a whole reference period after the
closing edge: about 3.7 pC into Cx. The transistor divider does not do this:
its reset holds the chain one ring cycle before a feedback edge, so the first
FB edge follows the first ring edge after the release (doc/failures, div23
restart latency) and meets the UP that the closing REF edge left high.

**Fix.** The model's divider restarts at floor(phase) + 1 (the first ring
edge), then counts N; the plant pairs theta from the closing REF edge, whose
partner that first FB edge is. The same cold starts then lock at 17.7 to
18.0 us with no slip (plan values, same command at N = 16, 24, 31). The
fast first edge is what keeps the closure quiet: a divider change that
delays it brings the full-period UP pulse back.
