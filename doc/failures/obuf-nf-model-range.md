# obuf: a 4-finger 6 um nfet stopped the simulation

**Seen.** First sizing of `zarin_obuf` (throwaway ngspice deck, kit tt models):
the output NMOS drawn as w = 6, nf = 4 stopped the transient at parameter check
("u0 at current temperature = -0.0114 is not positive", bin nshort_model.16).

**Cause.** The bin that ngspice chose (5 to 7 um, the total width) does not
hold a 1.5 um finger: evaluated there, the bin's width terms extrapolate u0
negative. A one-point check showed w = 6
with nf = 1 or 2 and w = 12 with nf = 4 valid.

**Fix.** The NMOS is w = 6, nf = 2 (fingers of 3 um); every other device's
finger count was checked to simulate without model errors.
