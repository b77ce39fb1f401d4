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
