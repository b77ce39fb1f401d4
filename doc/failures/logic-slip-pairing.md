# Logic: the slip count learnt a pairing one edge off

**Seen.** First slip detector: a Gray count of FB edges sampled on REF's
rising edge against REF's edge count, both through two REF flops, with the
pairing snapped back into the window whenever it left it before LOCK. The
logic bench's cocotb cases (`tests/logic/test_logic.py` with Icarus through
cocotb_tools.runner, as `python3 bench/logic.py` runs them): in case
drift_hops_up LOCK fell and LOL rose four REF cycles after the first band hop,
though theta measured from the edges stayed within 3.1 ns.

**Cause.** Sampled on REF's edge, the difference of the counts is c or c + 1
by theta's sign, so one value seen at lock cannot tell which of the pair it
is. After the closing, the divider's first edge (the closing edge's partner)
came with theta > 0; snapping kept the pairing one edge off, and when the hop
turned theta negative the difference left the window: a false slip.

**Fix.** The FB count is also sampled half a REF period after the edge,
where it counts FB's paired edge whatever theta's sign while |theta| < 20 ns;
the pairing is learnt there on clean cycles (both late flags low) before LOCK
and frozen while LOCK is high, and slips are judged at REF's edge against it,
exactly |theta| >= 40 ns. Case drift_hops_up then passes with LOCK held
through three hops.
