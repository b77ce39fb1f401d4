# div23: the first restart gave the loop a large start phase error

**Seen.** First restart design of `zarin_div23`: in reset every cell held
a = 0, e = 0. In the four-cell chain (throwaway ngspice deck, tt, 1.5 GHz,
N = 31) the first feedback edge came 9.06 fin cycles after rst fell, then one
every 31. A model of the chain's state machine gave 9 fin cycles for every N.

**Cause.** All-zero is not a state of the divider's cycle near a feedback edge:
the chain first counts 8 fin cycles before the last cell can raise its modout.
With the logic releasing mmd_rst on the closing REF edge (the design review,
finding R3), the first feedback edge would come 12 to 23 ns after it at 775 to
400 MHz: the start phase error R3 was meant to remove, and worse at low N.

**Fix.** The reset now holds the chain in its own state one fin cycle before a
feedback edge: a = 1 in the last cell, a = 0 in cells 0..2, e = 0 everywhere.
Cells are still the same cell: the last one is told apart by its modin, tied
high, while every other modin is the next cell's e, low in reset. The first
feedback edge comes on the first fin rising edge after the release
(`restart_cycles` in `bench/div.sp`) and the next N fin cycles later, so the
loop starts with about one fin cycle plus the divider delay of phase error.
