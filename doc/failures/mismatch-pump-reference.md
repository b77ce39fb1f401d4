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

**Fix.** Made (attempt 6 below, adopted): every unit device of the pump larger,
legs and references alike, and the down side's reference as 16 units at 16 Iu.
The unit source is 12/4 (was 8/2: three times the area at the same W/L, gm/Id
10.4 /V against 11.6 at Iu, tt) and the unit sink 6/4 (was 3/2: four times the
area, gm/Id 12.0 against 12.2), so each unit's current spread is about half
what it was. XMP1, XMP1c, XMNr and XMNrc are m=16 mult=16: XMP1 is 16 unit
copies of the iu diode, so the NMOS reference runs at 16 Iu, at the legs'
density. The cascodes, switches and amplifier are unchanged, so nothing at pc,
nc or dum grows. XMP0's own spread moves up and down alike (the legs and XMP1
copy it), so it stays one unit; the bias copies XMP2, XMP3, XMNd and XMN2 take
the new units so that each still carries Iu or 4 Iu.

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

Further attempts, 2026-12-23, each in analog/zarin_cp.spice of the working tree
on b7d7c53 (the reference of attempt 3 in all of them), sizes W/L in um; cp_mm
is `signoff sim signoff/zarin.toml cp_mm --corner tt --samples 20 -j 2 --out
build/scratch/...` (3sigma; mean, sigma), currents are bench cp's up at VM, N =
31, `signoff sim signoff/zarin.toml cp --corner tt --samples 0` (which runs at
-40 and 85 C) against b7d7c53's 89.08 / 90.02 uA, and q_lock is
bench/blocks.py's pump_dc and qlock_deck called under each corner's signoff
header (tt at 27 C, ss at 85 C, ff at -40 C, and ss at 1.71 V, -40 C),
b7d7c53's being -0.992 / -0.955 fC at tt, -0.078 / +0.831 at ss, -2.121 / -3.103
at ff and +0.835 / +2.195 at ss, -40 C (N = 16 / 31). Attempt 3 itself, rerun
so: cp_mm 2.75 % (mean 1.25, sigma 0.50), q_lock -0.997 / -0.955 at tt and
-2.141 / -3.120 at ff: a change that leaves pc and nc alone moves this deck's
charge by up to 0.02 fC.

4. Source 16/4 and sink 6/4 (4 x area each, same W/L), the bias copies alike:
   cp_mm 1.65 % (mean 0.86, sigma 0.26; `--seed 2` 1.57 %). Up at VM 90.63 /
   91.21 uA, +1.7 / +1.3 %: at L = 4 the legs' copy, at Vsd 0.18-0.22 V against
   the diode's 1.15-1.25 V, loses less to channel-length modulation. q_lock
   -1.000 / -0.957 at tt, -0.077 / +0.835 at ss, -2.144 / -3.098 at ff, +0.835 /
   +2.184 at ss, -40 C. With the reference at m=8 (8 Iu): cp_mm 2.11 %, missed.
   Not adopted: the current moves by more than 1 %.
5. Source 8/4 (2 x area, W/L 2), sink 6/4: cp_mm 1.74 % (mean 0.86, sigma 0.29;
   `--seed 2` 1.40 %). Up at VM within 0.3 % of b7d7c53's at every corner and
   temperature end (cp at tt, ss and ff, `--at temp=-40,85`); mismatch at most
   0.76 %. But the source sits near triode (Vdsat 0.17 V against its Vsd of
   0.18 V at tt, -40 C), the current at pc leans on Vsd, and the charge at lock
   grows: -1.012 / -1.002 fC at tt, -0.102 / +0.790 at ss, -2.128 / -3.109 at ff
   (+0.744 / +2.000 at ss, -40 C); at reltol 1e-5 at tt, -1.136 / -1.140
   against b7d7c53's -1.116 / -1.091, so the 0.05 fC at N = 31 is the circuit's.
   Not adopted: the charge at lock gets worse at tt. The same with sink 3/4:
   cp_mm 2.12 %, missed.
6. **Adopted.** Source 12/4 (3 x area, W/L 3), sink 6/4, the bias copies alike:
   cp_mm 1.65 % (mean 0.87, sigma 0.26; signed at VM sigma 0.52 % at N = 31 and
   0.59 % at N = 16, was 0.91 / 1.04), and with `--seed 2` 1.56 % (mean 0.72,
   sigma 0.28). The source keeps 0.06 V over its Vdsat (Vsd 0.219 V, Vdsat
   0.158 V at tt, 27 C), the currents move by about 1 %, and the charge at lock
   stays within the deck's 0.02 fC at tt and ss and falls at ff (table below).
   The best balance of the three rows.

The adopted pump (working tree on b7d7c53, 2026-12-23; the same netlist as
committed). Bench cp, `signoff sim signoff/zarin.toml cp --corner C --at
temp=-40,85 --samples 0` for C = tt, ss, ff, and the crossings, `signoff sim
tests/cases/crossings/zarin_crossings.toml cp --corner
ss_cold,ff_hot_low,ss_rc_low,ff_rc_high`, each against b7d7c53 (same
commands):

| point | mismatch_max_pct | leak_na | cp_power_mw | up / down at VM, N = 31, uA | up / down at VM, N = 16, uA |
|---|---|---|---|---|---|
| tt, -40 C | 0.42 (0.46) | 0.042 (0.042) | 0.639 (0.558) | 90.16 / 90.11 (89.08 / 88.99) | 46.55 / 46.59 (45.99 / 46.01) |
| tt, 27 C | 0.49 (0.50) | 0.060 (0.060) | 0.644 (0.562) | 90.84 / 90.77 (89.84 / 89.75) | 46.89 / 46.94 (46.38 / 46.41) |
| tt, 85 C | 0.60 (0.58) | 0.435 (0.641) | 0.646 (0.564) | 90.94 / 90.86 (90.02 / 89.93) | 46.94 / 47.00 (46.47 / 46.52) |
| ss, -40 C (= ss_cold) | 0.46 (0.52) | 0.037 (0.037) | 0.608 (0.531) | 90.04 / 89.84 (89.00 / 88.75) | 46.49 / 46.46 (45.95 / 45.89) |
| ss, 85 C | 0.83 (0.80) | 0.326 (0.502) | 0.615 (0.537) | 91.08 / 90.77 (90.16 / 89.85) | 47.02 / 46.98 (46.54 / 46.49) |
| ff, -40 C (= ff_rc_high) | 0.49 (0.43) | 0.048 (0.048) | 0.670 (0.584) | 90.25 / 90.40 (89.15 / 89.25) | 46.59 / 46.74 (46.02 / 46.14) |
| ff, 85 C | 0.71 (0.65) | 0.597 (0.790) | 0.674 (0.590) | 90.07 / 90.26 (89.21 / 89.38) | 46.49 / 46.68 (46.05 / 46.22) |
| ff_hot_low (1.71 V, 85 C) | 0.70 (0.68) | 0.574 (0.737) | 0.605 (0.529) | 90.04 / 89.95 (89.18 / 89.08) | 46.48 / 46.54 (46.03 / 46.08) |
| ss_rc_low (85 C) | 0.83 (0.80) | 0.326 (0.502) | 0.615 (0.537) | 91.08 / 90.77 (90.16 / 89.85) | 47.02 / 46.98 (46.54 / 46.49) |

Row pump_mismatch (at most 2 %) is met at every point, leakage is at most
0.6 nA (5 nA), and power at most 0.674 mW (the pump's 1 mW): +0.08 mW, the
reference's 45 uA more. The currents at VM rise by 1.0 to 1.24 % (up, N =
31: +1.21 % at tt, -40 C, +1.02 % at 85 C, +1.17 / +1.02 % at ss, +1.24 /
+0.96 % at ff): the L = 4 legs lose less to channel-length modulation
against the diode, so the copy comes nearer N x Iu (93 uA).

The charge at lock (q_lock N = 16 / 31 in fC, and -q / i_up at VM in ps, as
above; tt also by `python3 bench/blocks.py --standalone --only measure`, which
gives the same charge to the digit: -1.0034 / -0.96961 against -0.992476 /
-0.955106):

| point | q before | q after | static phase before | after |
|---|---|---|---|---|
| tt | -0.992 / -0.955 | -1.003 / -0.970 | 21.2 / 10.5 | 21.3 / 10.6 |
| ss, 85 C | -0.078 / +0.831 | -0.099 / +0.820 | 2.1 / -11.3 | 2.6 / -11.0 |
| ff, -40 C | -2.121 / -3.103 | -2.124 / -3.062 | 36.2 / 27.3 | 35.9 / 26.7 |
| ss, 1.71 V, -40 C | +0.835 / +2.195 | +0.807 / +2.126 | -21.5 / -29.2 | -20.6 / -28.0 |

Each change is at most 0.021 fC (0.5 ps) in the wrong direction, at the
0.02 fC that attempt 3 moved this deck without touching pc or nc, and the
charge falls at ff, N = 31 and at ss, -40 C. The reset pulse, skew and
leakage of that deck do not move (602.7 ps, -5.28 ps, 0.07 pA at tt).

Cost of the larger units: the iu gate line carries three times the PMOS gate
area, and zarin_bias's 3 uA slews it from VDD after en. A design run (pump at
N = 31 with UP held on, zarin_bias's en rising at 0.37 us, `uic`, a deck
outside signoff under the tt and ss, 1.71 V, -40 C headers, 2026-12-23) reads
the up current within 1 % of its final value 3.84 us after the start at tt and
4.60 us at ss, -40 C, against 1.12 and 1.36 us before. The pump is used from
the closing on, after the park wait (1.6 us) and the band search (several
us); no row judges this, and the loop bench's settling run, which starts from
the supply, was not run.

cp_mm's CPU a sample (one sample's deck run again alone, `ngspice -b run.sp`,
three samples): 1.37-1.88 s against 1.18-1.50 s before; the whole 20-sample
run took 22.3 s of CPU with signoff (29.0 s with `--seed 2`) against 22.8 s.

The planted fault of the pump (tests/cases/faults/pump_leg_cut.patch) is
rebuilt against this netlist: the 16-unit leg's four devices cut. On a scratch
copy of the working tree with it applied, `signoff sim signoff/zarin.toml cp
--corner tt --samples 0` (2026-12-23): up at VM, N = 31, 43.64 / 44.01 uA at
-40 / 85 C (90.16 / 90.94 without it), at N = 16 -0.005 uA (46.55 / 46.94);
row pump_mismatch reads 752395 % there (the N = 16 currents are zero).
