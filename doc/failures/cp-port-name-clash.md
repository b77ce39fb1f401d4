# zarin_cp: inner nodes named like the bit ports

**Seen.** First DC run: no UP current at N = 31 and no DN current at N = 16.
Run: throwaway ngspice deck at tt.

**Cause.** The NMOS reference's source node and the vpc bias branch's node were
named n1 and n2, the names of the weight ports n1 and n2, so the reference sat
on a 1.8 V logic input.

**Fix.** Renamed them nr1 and nr2. Rule kept since: no inner node of a block
takes a port's name.
