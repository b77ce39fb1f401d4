# zarin_cp: replica amplifier lost dum at the top of the window at ss, -40 C

**Seen.** Review P2's crossing. `signoff sim signoff/zarin.toml cp --corner ss
--at temp=-40` on d04ea3d (2026-12-23): mismatch_n31_max_pct 8.27
(mismatch_n16_max_pct 0.69) inside [VL - 0.1, VH + 0.1] = [0.499, 1.160] V,
dum_err_idle / up / dn_mv 52.9 / 125.8 / 437.8. With res and cap low at -40 C
(corner ss_rclo of a scratch configuration that adds the two passives
crossings, same command): 8.39 %, 52.8 / 125.8 / 439.8 mV. At the sign-off
corners, and at ff, 1.71 V, 85 C, the dummy was off by 13-15 mV idle and
65-121 mV with a switch held on (tt 14.2 / 73.9 / 100.3, ss 15.1 / 79.5 /
89.6, ff 13.0 / 64.9 / 96.1, ff at 1.71 V, 85 C 12.8 / 79.1 / 120.6), the open
item of doc/failures/cp-replica-amp-headroom.md.

The error was not near VL, as the review supposed, but at the window's top.
Bench cp's ramp read back (a copy of the deck writing its vectors, outside
signoff, the same header; ss, -40 C): idle, dum within 5 mV of Vctr from 0.30
to 1.05 V, then -18 mV at 1.10 and -46 at 1.15; with DN held on (the dummy
takes UP's current) +106 mV at 1.10 V and +436 at 1.15 V. The 8.27 % is not a
DC error: while dum ran off, the down current dipped to 81.9 uA for about 0.8
us of the ramp. A step of Vctr from 0.8 to 1.16 V with DN held on (N = 31,
ideal bias sinks) took it from 88.75 to 81.78 uA 0.3 us later, back after 1
us, with dum 431 mV off; at tt a step from 1.0 to 1.3 V gave 83.82 uA at 0.3
us (dum 383 mV off). That is the dip that doc/failures/blocks-cp-ramp-lag.md
found (80.2 uA at 300 ns) and left untraced.

**Cause.** Node voltages of the idle pump at ss, -40 C, 1.71 V (the same ramp
read back):

- NMOS pair: its drains sat one Vsg of the standard PMOS load below VDD. That
  is 1.28 V for a 4/1 diode at 5 uA at ss, -40 C (1.17 V at tt), so o1d and o1
  were at 0.44 V. Its tail sat one Vgs (0.65 V for 20/0.5 at 5 uA) below Vctr.
  At Vctr 1.10 V the tail was at 0.41 V against o1 at 0.43 V, so the input pair
  was in triode and its gain gone.
- PMOS pair: its tail had already gone at the other end. With Vsg 1.11 V at
  5 uA (standard 20/0.5), ptail was 1.59 V at Vctr 0.5 V and 1.70 V at 0.7 V,
  leaving its tail device 0.12 and 0.01 V. Below about 0.75 V the NMOS tail
  was itself under 0.1 V (0.001 V at 0.5 V). Both pairs ran there on what was
  left, enough for 1-5 mV.
- Above about 1.05 V neither pair was saturated, and nothing held dum.

At tt the same happens above about 1.2 V, at the window's top. That is where
the old figures (14.2 mV idle, 74 / 100 mV held) stood, at 1.216 V.

**Fix.** A replica amplifier that keeps a saturated pair over the whole window:

- The NMOS pair's load (XMAl1, XMAl2) and the output device (XMAo) are
  pfet_01v8_lvt. The 4/1 diode reads 0.84 V at 5 uA at ss, -40 C, so o1d sits
  at about 0.86 V and the tail is 0.31 V below the drains at 1.15 V.
- The PMOS pair is pfet_01v8_lvt (Vsg 0.63 V at 5 uA at ss, -40 C). Each input
  drains into its own NMOS diode (XMAm1, XMAm3), at one Vgs, and the copies
  (XMAm2, XMAm4) sink from o1 and o1d. So the PMOS pair no longer has a drain
  on o1, which now sits high for the NMOS pair.
- At ss, -40 C the NMOS tail passes 0.1 V at Vctr 0.75 V and the PMOS tail
  keeps 0.19 V at 0.9 V.
- A standard PMOS at L = 0.5 (XMAe, 40/0.5) in the output's source, off when
  en is low.
- The kit's lvt devices are already used in zarin_v2i.

Attempts (design runs of 2026-12-23: bench cp's deck on a copy of zarin_cp,
outside signoff, with signoff's header for each point):

1. The lvt load and output alone, with the standard PMOS pair still on o1. ss,
   -40 C: 0.52 %, 0.74 / 1.54 / 1.60 mV. But at ff, 1.71 V, 85 C it gave
   dum_err_dn 37.0 mV at VL - 0.1 and an off leakage of 35.2 nA:
   - o1 now sat at 1.23 V idle, 0.12 V under the PMOS pair's tail (1.35 V at
     Vctr 0.5 V), and higher still with DN on, where the output sources less.
     That pair's drain on o1 left saturation while the NMOS pair was off (its
     tail at 0.035 V).
   - With en low the lvt output leaked dum up to 1.69 V, and the off dummy
     switches passed it into Vctr.
2. The same with the PMOS pair lvt as well, still on o1: tt idle 163.8 mV.
3. The PMOS pair into its own diodes, and an enable device at L = 0.15 in the
   output's source:
   - Errors at most 6.8 mV at ss, -40 C, tt, ss and ff, 1.71 V, 85 C.
   - Leakage 11.5 nA at ff, 1.71 V, 85 C (dum at 1.63 V with en low).
   - An en-low pull-down on dum in its place gave 15.4 nA at Vctr 1.6 V.
   The enable device at L = 0.5 leaks as the standard output did; that is
   the fix.

Bench cp after the fix (`signoff sim signoff/zarin.toml cp`, the worktree's
zarin_cp on d04ea3d, 2026-12-23). The res/cap rows are the same command on a
scratch configuration with corners ss_rclo (ss, res and cap low) and ff_rchi
(ff, res and cap high):

| point | mismatch N = 31 / 16, % | dum_err idle / up / dn, mV | cp_power_mw | leak_na |
|---|---|---|---|---|
| ss, 1.71 V, -40 C | 0.52 / 0.37 (was 8.27 / 0.69) | 1.3 / 2.6 / 1.3 | 0.531 (0.499) | 0.037 |
| tt | 0.50 / 0.34 | 0.6 / 2.0 / 2.2 | 0.562 (0.532) | 0.060 |
| ss, 85 C | 0.80 / 0.47 | 0.9 / 2.5 / 2.4 | 0.537 (0.511) | 0.502 |
| ff, -40 C | 0.40 / 0.43 | 0.4 / 1.5 / 1.9 | 0.584 (0.548) | 0.048 |
| ff, 1.71 V, 85 C | 0.68 / 0.45 | 0.9 / 2.8 / 6.1 | 0.529 (0.503) | 0.737 |
| ss, res/cap low, 85 C | 0.80 / 0.47 | 0.7 / 2.3 / 2.5 | 0.537 | 0.502 |
| ss, res/cap low, -40 C | 0.52 / 0.37 (was 8.39 / 1.06) | 1.1 / 2.5 / 1.4 | 0.531 | 0.037 |
| ff, res/cap high, -40 C | 0.40 / 0.43 | 0.6 / 1.7 / 1.9 | 0.584 | 0.048 |
| ff, res/cap high, 1.71 V, 85 C | 0.68 / 0.45 | 0.8 / 3.0 / 5.9 | 0.529 | 0.737 |

- **Mismatch and leakage.** At every point they are d04ea3d's within 0.001 %
  and 0.001 nA, or lower (ff N = 16: 0.45 to 0.43 %).
- **Power.** It rose by 0.03 mW (1 mW budget): the PMOS pair's 10 uA tail now
  conducts, where its standard pair had starved it.
- **Currents in the window.** The printed up and down currents inside
  [VL - 0.1, VH + 0.1] are d04ea3d's within 0.2 uA, except where the old
  dummy's dip had lowered them. For example, idn_n31_vhp_ua at ss, -40 C is
  now 88.79 uA against 86.96. At 1.3 V the old dip is gone too (ff
  idn_n31_v13_ua 89.34 against 81.67).
- **Currents above the window.** At 1.5 V and VDD - 0.1 the ramp reads DN up
  to 1.1 uA lower than before (for example, ss idn_n31_v15_ua 88.81 against
  89.95). Operating points at those voltages give the same down current for
  both designs to the digit: at ss, 1.5 V both give 89.9564 uA; at ff, 1.79 V
  both give 89.4158 uA. The difference is the ramp's: dum now follows Vctr
  there, and takes pc with it.
- **The Vctr step.** The step runs above now hold the down current within
  0.05 uA, with dum within 2.5 mV (design runs, same deck).
- **Detector-driven.** Bench pfd (HEAD's deck, on a scratch configuration
  naming the old or new zarin_cp, 2026-12-23) reads the same detector figures
  with either pump. Its transient dum_err_mv is 13.6 against 11.7 at tt and
  19.8 against 19.6 at ss; q_net_fc is -2.35 against -2.38 at tt and 3.98
  against 3.92 at ss.

The charge a cycle at lock is bench/blocks.py's qlock_deck, called from a
scratch script with its pump_dc (design runs, 2026-12-23). Static phase is
-q / i_up at VM, with i_up from pump_dc at the same N. Cells are d04ea3d's,
with zarin_cp before and after the fix (after: the fixed netlist, its comments
aside):

| point | q N = 16 / 31, fC, before | after | static phase N = 16 / 31, ps, after |
|---|---|---|---|
| tt | -1.024 / -0.985 | -0.992 / -0.955 | 21.2 / 10.5 |
| ss, 85 C | -0.114 / +0.798 | -0.078 / +0.831 | 2.1 / -11.3 |
| ff, -40 C | -2.139 / -3.101 | -2.121 / -3.103 | 36.2 / 27.3 |
| ss, 1.71 V, -40 C | +0.825 / +2.184 | +0.835 / +2.195 | -21.5 / -29.2 |
| ff, 1.71 V, 85 C | -1.773 / -2.314 | -1.686 / -2.235 | 33.5 / 22.9 |
| ss, res/cap low, 85 C | +0.304 / +1.577 | +0.341 / +1.612 | -6.7 / -16.3 |
| ss, res/cap low, -40 C | +1.232 / +2.739 | +1.239 / +2.747 | -23.8 / -27.2 |
| ff, res/cap high, -40 C | -1.685 / -2.574 | -1.667 / -2.561 | 38.0 / 30.2 |
| ff, res/cap high, 1.71 V, 85 C | -1.474 / -2.029 | -1.386 / -1.952 | 36.8 / 26.7 |

The same deck at ss, -40 C with Vctr held at the window's ends (blocks.VM set
in the scratch script):

- Before: +0.966 / +2.449 fC (N = 16 / 31) at VL - 0.1 and -1.485 / -0.244 fC
  at VH + 0.1.
- After: +1.239 / +2.695 fC and +0.603 / +1.720 fC.

At VH + 0.1 the old dummy was 38.5 mV below Vctr between edges (0.4 mV after).
Its error had cancelled part of the charge there, by chance.

**Not met.** The charge at lock stays over the static phase budget's pump
share of 20 ps (architecture, Budgets, Static phase error) at the same points
as before. At ss, -40 C it is 21.5 ps at N = 16 and 29.2 ps at N = 31. The
replica moved q at VM by at most 0.09 fC at any point. The cause is the one in
doc/failures/pump-charge-at-lock.md, the lag of zarin_pfd's complement
outputs. The pfd bench at ss, -40 C reads up_upb_ps 66.8 and dn_dnb_ps 65.0,
against 22 and 24.4 at ss, 85 C (same note). That run was a copy of bench pfd
outside signoff on d04ea3d's zarin_pfd, with either zarin_cp (2026-12-23); it
gave the same figures with both: q_net_fc 3.10, dum_err_mv 11.0 / 11.1. The
same run reads window_up_ns 3.07 and window_dn_ns 3.13 at ss, -40 C, over the
detector's 1.5-3 ns. Neither is zarin_cp's to mend.

Three attempts on the charge in zarin_cp, each on the fixed pump. These were
q_lock design runs of 2026-12-23, as above, at ss, -40 C / tt / ff, -40 C. For
N = 16, i_up is taken as 16/31 of N = 31's. None holds all three corners: the
charge spans +2.2 fC at ss, -40 C to -3.1 fC at ff at N = 31, and any change
to the switches moves all corners one way.

1. DN's switches at W = 2: -10.2 / -19.4 ps (N = 16 / 31) at ss, -40 C, but
   25.8 / 16.4 at tt and 37.8 / 31.4 at ff.
2. DN's Vctr switch driven by an inverter of dnb in the pump, so that it lags
   its dummy switch as UP's does: 19.6 / 8.3 ps at ss, -40 C, but 53.2 / 39.9
   at tt and 49.9 / 39.5 at ff.
3. UP's switches at W = 8: -23.5 / -32.5 ps at ss, -40 C, 19.6 / 9.8 at tt and
   32.8 / 24.9 at ff.

None is adopted: each one that meets the share at ss, -40 C misses it by
more at tt and ff. The pump as fixed reads 21.5 / 29.2 ps at ss, -40 C.

Later: the pump's larger unit devices (failure note "zarin_cp: up-down match under mismatch far over 2 %",
attempt 6) moved this note's bench cp figures (mismatch at ss, -40 C 0.46 %, currents
about 1 % higher) and the charge at ss, -40 C to +0.807 / +2.126 fC (-20.6 / -28.0 ps).
