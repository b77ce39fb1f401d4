# zarin_cp: binary legs as wide devices did not copy the unit

**Seen.** With each leg drawn as one device of k times the unit width (w = 3k,
nf = k for the sinks), DN was 100.6 uA against UP 90.5 uA at N = 31, vctr 0.9 V:
11 % mismatch, flat over vctr. Run: throwaway ngspice deck at tt.

**Cause.** The kit's device is not width-linear at equal finger width: at the
same bias a w = 48, nf = 16 NMOS carried 0.867 uA per unit against 0.742 uA for
the w = 3, nf = 1 unit (17 %). The reference was a single unit, the legs were not.

**Fix.** Every leg is k instances of the reference's own unit device (m = k),
sources, sinks and cascodes alike. Mismatch fell to 0.52 % worst over
[VL - 0.1, VH + 0.1] at N = 16 and 31: `signoff sim signoff/zarin.toml cp --corner tt`.
