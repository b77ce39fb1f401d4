# ring: the extracted ring's band 31 under the band plan's 850 MHz at ss, -40 C

**Seen.** The first drawing of the ring core (layout/zarin_ring.py, floor 23
fingers, LSB 9), extracted by Magic and folded (layout/fold.py), in
`signoff sim signoff/zarin.toml tuning --corner ss --at temp=-40`:
f_31(VH) = 770.3 MHz, where the schematic with its 15 fF wire loads gave
895.9 MHz (the band plan asks for 850 on the extracted ring, the
specification's range for 775). At ff, 85 C, f_0(VL) fell from 336.0 to
254.7 MHz.

**Cause.** The drawn wiring. signoff's pex put 30-33 fF on each ring node
(x2 to vss 14.2 fF, to its tail 8.9 fF, to y2 5.1 fF) against the schematic's
15 fF estimate, and 195 fF on each tail, where the schematic had none. Design
runs of the ring's own bench (bench/ring.sp, band 31 at VH, ss, -40 C) with
parts of the extraction's capacitors taken out: all in 773.7 MHz; without the
ring nodes' 933.2; without the tails' 816.7; without the band legs' drains'
781.3. Most of the ring nodes' load was metal 1 running side by side over the
devices: every source and drain strip carried a metal-1 stub its whole
finger's length, so drain stubs ran 0.18 um from source stubs over 4 um of
every finger, and the input pair's tail bus crossed its drains.

**Fix.**
1. Wire lengths (layout): metal 1 on each strip only where the strip meets its
   own line (li1 carries the rest of the strip), and 0.5 um between the two
   nets' tracks. Ring nodes 18-21 fF, tails 122 fF; the ring bench at ss,
   -40 C 825.6 MHz, the tuning bench 815.8 MHz (still under 850).
2. Bands (schematic and layout): 1 LSB = 10 fingers (was 9) and a floor of 28
   (was 23). Design runs on a scaled copy of the extraction first: LSB 11 and
   floor 28 gave 905.6 MHz in the ring bench but 12.49 mW of V-to-I, ring and
   D2S at tt (over the ring's 12 mW); LSB 10 and floor 28 gave 870.7 MHz and
   11.56 mW. Drawn and extracted again, the tuning bench gives
   f_31(VH) = 865.6 MHz at ss, -40 C, f_0(VL) = 302.1 MHz at ff, 85 C, and
   11.55 mW at tt; overlap at least 47.4 %.

**Left.** In CI (run of 3e60d52, osc) f_31(VH) is 867.9 MHz at ss, -40 C,
2.1 % over 850, and f_0(VL) at most 299.2 MHz (ff, 85 C); the band plan
holds at all nine points, with little to spare at the top.
