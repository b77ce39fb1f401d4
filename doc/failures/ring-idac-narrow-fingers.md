# ring: iDAC mirrors with 1 um fingers gave the wrong currents

**Seen.** iDAC reference 5/0.3 nf = 5 and floor 50/0.3 nf = 50 (1 um fingers):
in a DC check (throwaway deck, kit tt) the floor mirror gave 46 uA for a
nominal 200 uA, and the same 50 um drawn as nf = 25 or nf = 5 gave 31 and
22 uA. An nfet of 1 um fingers at L = 0.3 stopped at parameter check
("Pclm = -0.047 is not positive", bin nshort_model.22). The ring ran at
about a quarter of the planned tail current.

**Cause.** The kit chooses the model bin by the total width; a finger far
narrower than that bin's range is evaluated by extrapolated width terms (the
same effect as in obuf-nf-model-range.md).

**Fix.** Every iDAC and tail device uses 2 um fingers: reference 10/0.3 nf = 5
(4 uA a finger), LSB 12/0.3 nf = 6 a cell, floor 104/0.3 nf = 52. Band 0 and
band 31 then land where planned (`signoff sim signoff/zarin.toml tuning
--corner tt`: f_b0_vl_mhz = 318, f_b31_vh_mhz = 1020).
