# div23: stage 1 lost its state by charge sharing while fin was high

**Seen.** First drawing of `zarin_div23`, four cells as `zarin_mmd`, N = 31, fin
1.5 GHz, tt (a throwaway ngspice deck with the kit's tt models, 100 ns transient;
not a committed bench). The first two cells divided by 2; in the last cell `fo`
rose on every rising edge of its clock (period 8 fin cycles instead of 16) and
`modout` never rose. In that cell, while its clock stayed high for several ns,
`xa` rose to 0.68 V and `ya` drooped from 1.8 V to 0.7 V, so `ab` flipped before
the next edge.

**Cause.** Stage 1's fin PMOS sat at the vdd end of the pull-up. While fin was
high, the data PMOS that turned on (`ab` falling) connected the pull-up's inner
node, precharged to vdd during the low phase, to `xa`: charge sharing lifted
`xa` to about Vt, which half opened the stage-2 NMOS and discharged the dynamic
`ya`. Cells late in the chain have long high phases, so the droop completed.

**Fix.** The fin PMOS is placed next to `xa` (and `xe`): with fin high it is off
and isolates x from every inner node of the pull-up. The same deck then divided
by 31, and a throwaway sweep at 1.5 GHz divided right at every N from 16 to 30;
the committed bench
`bench/div.sp` checks N = 16 and 31 at 775 MHz and 1.5 GHz.
