# osc: the ring's off band legs settle for hundreds of ns, after every start or hop

**Seen.** Long runs of the VCO with the real bias (bench/osc.py's circuit,
band 16 at VL, the iDAC line held at its DC value while the ring starts):
- ss, -40 C (header of `signoff sim signoff/zarin.toml osc --corner ss --at
  temp=-40`), 900 ns: 554.1 MHz at 30 ns, 553.9 at 100 ns, 556.1 at 200 ns,
  558.6 at 400 ns, 558.9 from 600 ns on (+0.9 %, about a fifth of the band
  step there). The sources of the off legs' mirrors (s1_k .. s4_k of
  zarin_ring) rise from 1.21-1.31 V to 1.43-1.44 V over the same time; no
  other node moves.
- tt, 27 C, 2 us: 768.44 MHz at 20 ns, 768.95 at 500 ns, 769.62 at 1.6 us
  (+0.17 %); the off legs' sources rise from 1.276 to 1.345 V.
- ss, -40 C, bands swept up in one transient (band 31, then 0, 1, 2, 3, 15,
  16, 80 ns each): band 16 reads 563.6 MHz 10 ns after its switch and 562.7
  at 60 ns, coming down towards 558.9 from above, as slowly.

- The bench against its own 1.5 us direct runs (bench/osc.py, ACCURACY):
  band 16 at VL reads 0.91 % low at ss, -40 C (0.22 of the band step) and
  0.21 % low at tt; band 0 at VL and band 31 at VH within 0.06 %.

**Cause.** A band leg that is off has its switch (source side) open, so the
node between the switch and the mirror floats. With the mirror's gate on the
iDAC line and its drain on the oscillating tail, the mirror conducts into the
node when the tail swings above it and out of it at the tail's low side; the
node's charge, and with it the current the leg adds to the tail over a cycle,
settles only at the rate those sub-threshold currents allow. Its DC value
(from the operating point) is not its value under oscillation.

**Fix.** Not the bench's to make (the ring is ANALOG's): a leg whose off
state leaves no floating node, e.g. the mirror's source tied to vdd and the
switch at its drain with the off leg's drain pulled to vdd, or the leg's gate
switched between the iDAC line and vdd. The bench reads each point from its
DC operating point within about 40 ns, so until the ring changes its figures
carry this error, which its `--check` prints against 1.5 us runs (see the
ACCURACY note in bench/osc.py); the loop sees the same slow move after every
band hop.

**Fixed (review M1).** The band legs no longer have a switch at the mirror's
source. Each mirror sits on vdd, and its current is steered into the tail or
into vss by two cascode switches on its drain. No node of an off leg floats
(doc/failures/ring-drift-after-close.md, section "Fixed: band legs steered by
cascode switches").
