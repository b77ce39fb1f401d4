# zarin_cp: up-down match under mismatch far over 2 %

**Seen.** Row pump_match (architecture, Benches and sign-off, Mismatch), bench
cp_mm: up and down of one pump over Vctr in [VL - 0.1, VH + 0.1] at N = 31
and 16. `signoff sim signoff/zarin.toml cp_mm --corner tt --samples 20`
(2026-12-23, zarin_cp as in the working tree with the replica amplifier of
doc/failures/cp-replica-cold.md): mismatch_max_pct 0.89 to 7.69 %, mean 3.83,
sigma 2.19, 3sigma 10.39 % against at most 2 (nominal 0.49 %). Signed at VM,
up less down: sigma 3.50 % at N = 31 and 4.14 % at N = 16, means 0.14 and
-0.26 %. The pump before that amplifier change read 10.67 % (same command,
same day).

**Cause.** The down current passes two unit copies that the up current does
not: XMP1, the PMOS unit copy that feeds the NMOS side, and XMNr, the NMOS
unit reference. Each is one unit device (8/2 and 3/2 at 3 uA, gm/Id 11.5 and
12.2 /V) and enters the down current with its whole error, while the legs
average over N units. A fit of the signed mismatch at VM to each device's
gm/Id x delvto (the kit's drawn threshold shift, printed from each sample's
operating point) over the 20 samples of the pump before the amplifier change
holds R^2 0.96, with XMP1 and XMNr at weight -1.0 and -1.1 (1.9 % and 2.2 %
sigma each) and the 16-unit legs XMPs4 and XMNs4 at 0.6 (N = 31) and 1.0
(N = 16). Those legs are written `m=16`
without `mult=16`, so the kit gives them one unit's threshold spread, four
times their real one (doc/failures/mismatch-folded-m.md). With `mult` beside
`m` (a scratch copy of the netlists, same command) the row still reads
8.78 %: the reference pair alone is about 2.9 % sigma.

**Fix.** Not made (zarin_cp is mended elsewhere). At most 2 % at 3sigma needs
about 0.6 % sigma for the whole pump: the reference path at about twenty
times the area of one unit (XMP1 and XMNr as arrays of units at the legs'
current density), or the down side set by feedback from the replica branch so
that it matches up, leaving only the legs' averaged error.

**Attempts.** Each on a copy of zarin_cp, with a copy of the sign-off
configuration whose zarin_cp schematic is that copy; runs of 2026-12-23 at tt:
`signoff sim -j 1 <copy> cp_mm --corner tt --samples 20` (pump_match, 3sigma,
at most 2 %) and `signoff sim -j 1 <copy> cp --corner C --at temp=-40,85
--samples 0` at C = tt, ss, ff (pump_mismatch, nominal). The pump as it stands
(mult beside m), same commands: cp_mm 8.78 % (mean 2.81, sigma 1.99; with
`--seed 2` 5.69 %); cp mismatch_max_pct 0.46 / 0.58 % at tt (-40 / 85 C), 0.52
/ 0.80 at ss, 0.43 / 0.65 at ff; at VM and tt, 85 C, up 90.02 and down 89.93 uA
at N = 31, 46.46 and 46.52 at N = 16; leakage 0.64 nA at tt, 0.79 at ff, 85 C;
power 0.56 mW at tt.

1. XMP1 and XMNr (and their cascodes XMP1c, XMNrc) at 4 times the area and the
   unit's W/L, W and L both doubled (XMP1 16/4, XMNr 6/4) at Iu: cp_mm 37.6 %
   (mean 32.9, sigma 1.58); the down current falls 30 %. Not adopted: in the
   kit a device of the same W/L but longer L does not carry the unit's current
   at the unit's Vgs (one operating point at tt, 27 C, Vds 0.3 V: PMOS 16/4
   -8.6 % and 32/8 -15 % against 8/2; NMOS 6/4 +25 % and 12/8 +54 % against
   3/2: the kit's parameters follow L, not W/L alone). The same at 16 times
   the area (XMP1 32/8, XMNr 12/8): 60.7 %, down 43 % low.
2. The same areas as unit devices in series and parallel, so that every device
   is the legs' own instance: XMP1 and XMNr each 2 in series of m=2 mult=2
   (4 x area): cp_mm 4.22 % (mean 1.55, sigma 0.89); 4 in series of m=4
   mult=4 (16 x area): 6.13 % (mean 2.86, sigma 1.09). The spread falls, but
   the stack does not copy a unit: nominal mismatch 2.16 / 2.70 % at tt (-40 /
   85 C), 2.16 / 2.53 at ss, 2.15 / 2.99 at ff for 2 in series, 2.44 / 5.21,
   2.49 / 5.01, 2.38 / 5.55 for 4, down low at -40 C and high at 85 C (down at
   VM, N = 31, tt, 85 C: 92.11 and 94.43 uA against up 90.02). Not adopted: it
   fails pump_mismatch (at most 2 %) at every corner.
3. XMP1, XMP1c, XMNr and XMNrc as m=16 mult=16, the NMOS reference fed 16 Iu
   by 16 unit copies of the iu diode (iu itself stays 3 uA): every reference
   device is the legs' own instance at their density, at 1/4 of one unit's
   spread. cp_mm 2.75 % (mean 1.25, sigma 0.50; with `--seed 2` 2.50 %, mean
   1.00, sigma 0.50). Nominal unchanged: mismatch 0.47 / 0.59 % at tt (-40 /
   85 C), 0.53 / 0.81 at ss, 0.43 / 0.65 at ff; at VM, tt, 85 C up 90.02 and
   down 89.93 uA at N = 31, 46.46 and 46.51 at N = 16; leakage 0.42 nA at tt,
   0.57 at ff, 85 C (at most 5); power 0.64 mW at tt (+0.08 mW for 45 uA),
   0.61 at ss and 0.67 at ff, inside the pump's 1 mW. With m=8 mult=8 (8 Iu):
   cp_mm 3.61 % (mean 1.41, sigma 0.73). The best of the three, not yet
   within 2 %: what is left is the legs' own spread (signed at VM, sigma 0.9 %
   at N = 31 and 1.0 % at N = 16), which the reference no longer adds to.
   Reaching 2 % at 3sigma needs the legs' unit devices larger as well (about
   twice the area or more, for 0.7 times the spread or less), not tried.
