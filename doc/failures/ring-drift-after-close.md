# ring: the free-running frequency drifts after the loop closes

**Seen.** The loop bench's step deck at ss (1.71 V, 85 C), band 22, N = 31,
closed at 45 ns: Vctr kept falling 4.7-4.9 mV/us from 1 to 6 us (the ring's
frequency rising about 0.06 %/us) and the static phase error sat at -167 ps
(limit 150 ps; the model: -12 ps). Scratch decks of the VCO alone
(zarin_bias + zarin_vco, Vctr held at 0.74 V, band 22, park falling at 50 ns,
20 ps steps, trap; frequency from the D2S output's rising edges in 0.25 us
windows, drift rate from a line fit over +-0.5 us; times below are after park
falls). Run folder build/drift (not committed): `python3 build/drift/mk.py
CORNER VARIANT [VCTR TSTOP]` runs a deck, `python3 build/drift/an.py RUN`
prints the table and the rates.

At ngspice's default reltol (1e-3, as the loop bench runs), ss:

| deck (`mk.py ss ...`) | 1 us | 3 us | 6 us | v(idac) at 1 / 3 / 6 us |
|---|---|---|---|---|
| `base`: line filtered | +0.390 %/us | +0.382 | +0.162 | -0.547 / -0.537 / -0.229 mV/us |
| `hold`: ring's line on a source at the park-low DC value 0.78163 V | -0.0001 | -0.0001 | -0.0001 | held |
| `nolegs`: line filtered, ring without band 22's off legs (bits 0, 3) | +0.040 | +0.037 | +0.032 | -0.057 / -0.052 / -0.045 mV/us |

- `base`: 777.71 MHz at 1 us, 788.55 at 6 us, still rising at 8 us
  (790.78 MHz); the line falls below its DC value (0.78163 V) by 1.2 us and
  keeps falling (0.77943 V at 7.9 us, 2 mV below dg), so something draws
  about 11-14 nA from it (Cf dV/dt plus the ring's gate capacitance).
  Sensitivity from the same run, f against v(idac) over 30 windows
  (`python3 build/drift/sens.py build/drift/an_ss_base.txt`): -0.709 %/mV.
- `hold`: 778.32 MHz in the first window, 778.558 MHz from 0.375 us on, flat
  to 8 us within 1 kHz. The off legs' floating sources (s1_0, s3_0, s1_3,
  s3_3) go from 1.309 V (first window) to 1.3201 V (1.320 by 0.4 us) and
  stay: suspect 2 settles within 0.5 us at ss, 85 C and moves nothing after.
  At tt (reltol 1e-4 run below) the same nodes go from 1.327 V to 1.386 V
  within about 1 us and f dips 952.29 to 952.05 MHz meanwhile; after that
  f follows the line.
- `nolegs` also runs at 818.3 MHz against 778.6 MHz with the off legs: the
  off legs' loading of the tails is about 5 % of f at ss (a side finding).
- Average current into the ring's gate line, line held at 0.7816275 V,
  0.3-1.05 us (build/drift/run/probe, `ngspice -b hold_20p.sp`,
  `hold_r1e-4.sp`, `hold_r1e-5.sp`): -9.28 nA at reltol 1e-3, -0.40 nA at
  1e-4, +0.55 nA at 1e-5. The ring draws no DC from the line (its operating
  point with park low, `ngspice -b op.sp` there, leaves v(idac) at
  0.781628 V, the no-ring value): the 9 nA is solver error.

The bias line alone (no ring; `ngspice -b op_CORNER_VARIANT.sp` in
build/drift/bias), line move from park high to park low at DC:

| corner | dg step (boost off) | leak across Rf (XMoi) | idac total |
|---|---|---|---|
| ss | +0.189 mV | +0.233 mV (0.29 nA) | +0.422 mV |
| tt | +0.182 mV | +0.035 mV | +0.217 mV |
| ff | +0.310 mV | +0.002 mV | +0.312 mV |

(without XMoi the leak across Rf is 0.002 mV at ss; without the bypass gate
it is unchanged, 0.232 mV).

The same VCO deck at tighter solver tolerance (`mk.py CORNER base_r1e-4
[0.74 TSTOP]`; reltol 1e-4, line filtered):

| corner | f at 1 us | drift 1 / 3 / 6 us | v(idac) 1 / 3 / 6 us | df/dv(idac) |
|---|---|---|---|---|
| ss | 776.37 MHz | +0.154 / +0.151 / +0.103 %/us | -0.214 / -0.213 / -0.145 mV/us | -0.712 %/mV |
| tt | 951.99 MHz | +0.063 / +0.076 / +0.070 %/us | -0.079 / -0.095 / -0.088 mV/us | -0.784 %/mV |

(ss to 8.05 us, tt to 6.55 us; df/dv from `sens.py` on each table.) The
drift falls 2.5x from reltol 1e-3 to 1e-4 at ss and the line is still
pulled down (about 5.5 nA at ss): it tracks the tolerance, not the
circuit. At reltol 1e-5 (`mk.py ss base_r1e-5 0.74 1.6e-6`, 1.6 us only:
about 8 minutes of CPU a simulated us) the drift at 1 us is +0.026 %/us
(775.92 MHz, v(idac) -0.036 mV/us), against +0.154 at 1e-4 and +0.390 at
1e-3 in the same deck; 3 and 6 us were not run at 1e-5, nor tt or ff.

The bias line alone after park (no ring, reltol 1e-5, `ngspice -b
tr_CORNER_VARIANT.sp` in build/drift/bias), v(idac) at 0.05 / 1 / 3 / 6 / 8
us: ss 781.241 / .257 / .289 / .331 / .357 mV, tt 780.774 / .785 / .804 /
.830 / .844, ff 768.437 / .458 / .498 / .547 / .574: the line rises about
+0.016 (ss), +0.010 (tt), +0.020 (ff) mV/us at 1 us, i.e. f falls about
0.011 %/us at ss and 0.008 %/us at tt at the sensitivities above.

**Cause.** Two, of different size and sign.
1. The drift the loop deck showed is solver error, not the circuit. At the
   default reltol the time-step and Newton control admit a systematic error
   in the line's current: the gate line carries mA of capacitive current
   each cycle (a hand estimate: the mirrors' gate-drain overlap to the
   swinging tails) and
   nets about zero, and 1e-3 of that is nA. About 90 % of it sits in band
   22's off legs (`nolegs` against `base` above), whose mirrors (floating source, drain on the tail) swap
   drain and source every cycle. With 800 kohm and 20 pF behind it, 9 nA
   moves the line 7 mV over 16 us: +0.39 %/us of f in this deck,
   +0.06 %/us in the loop deck (its own steps, its own error). The same
   trap as doc/failures/blocks-qlock-reltol.md. Suspect 2 (off legs'
   settling) is real but done within 0.5 us at ss.
2. A real but smaller drift, the other way (f falls): when park falls the
   line relaxes with tau about 16-20 us to a DC value 0.42 mV higher at ss
   (0.22 tt, 0.31 ff): the boost diode leaving shifts dg (+0.19 mV) and the
   en pull-up XMoi (off, w/l 0.84/0.15, 85 C) leaks 0.29 nA through Rf
   (+0.23 mV). At -0.709 %/mV that is -0.30 % of f at ss spread over the
   line's time constant: -0.011 %/us at 1 us, -0.009 at 6 us (ss, from
   the bias-alone slope), -0.008 %/us at tt. The ring's own drift at ss
   after 0.5 us thus lies between this -0.011 and the +0.026 %/us left at
   reltol 1e-5. This is the whole of
   suspect 1; the ring's off legs (suspect 2) explain nothing after 0.5 us.

**Fix.**
1. Benches that run the loop or the VCO for microseconds with the filtered
   line (bench/loop.py's decks, any hop or jitter deck with park low) need
   a tighter tolerance: 1e-4 still leaves 40 % of the error here, 1e-5
   leaves 7 % (+0.026 %/us, about a tenth of what the loop deck showed), so
   1e-5, at about 5x the CPU of the default in this deck; the step deck's
   -167 ps must be measured again so. Whether 1e-6 removes the rest was
   not run.
2. At the cause of the real part, keeping review L7's filter (800 kohm,
   20 pF to vdd, pole 10 kHz, bypassed during start-up and park) and the
   bias start: XMoi long and narrow (w/l 0.42/2), tried in a copy
   (build/drift/fix/fixmoi/zarin_bias.spice): leak across Rf 0.0028 mV at
   ss (0.233 before), 0.0011 tt, 0.0011 ff (`ngspice -b op_*_fixmoi.sp`);
   bias alone, ss, v(idac) 781.239 / .245 / .258 / .276 / .286 mV at 0.05 /
   1 / 3 / 6 / 8 us (+0.006 mV/us, f -0.004 %/us; `tr_ss_fixmoi.sp`); tt
   about +0.008 mV/us (0.010 before); ff unchanged (its leak was already 0.002 mV). In the VCO
   deck at reltol 1e-4 (`mk.py ss fixmoi_r1e-4 0.74 4.05e-6`, 4 us) the
   drift reads +0.156 / +0.158 %/us at 1 / 3 us against +0.154 / +0.151
   unfixed: the change is the expected +0.005 %/us, under the solver's
   error. XMoi still pulls idac to vdd when en falls (with park high the
   bypass and XMod help), only slower; its en-low role needs a check by
   the bias bench. The remaining step, dg +0.19 mV when the boost diode
   leaves, goes if the boost is released some 0.2-0.5 us before the bypass
   (the line then settles through the bypass, tau about 0.1 us); that needs a
   second signal from the logic or a delay in the bias: not tried.

**Tried: the band switch on the drain side (a copy of the ring, 2026-12-21).**
The off leg's floating node, which both the solver's error and the slow
creep after a start or hop come from (doc/failures/osc-ring-off-legs.md),
goes if each leg is its mirror with the source at vdd and the switch between
the mirror's drain and the tail: an off leg's drain then rests at vdd, held
by its own mirror, and nothing floats. Copy: build/drift/fix/fixleg/
zarin_ring.spice (the same devices and sizes, reconnected); the VCO deck at
ngspice's default reltol (`mk.py CORNER fixleg 0.74 3.05e-6`, band 22, Vctr
0.74 V; about 4.5 minutes of CPU each):

| deck | f at 1 us | drift at 1 us | off legs' internal nodes |
|---|---|---|---|
| ss, source-side switch (`mk.py ss base 0.74 3.05e-6`) | 777.71 MHz | +0.390 %/us | 1.309 -> 1.320 V over 0.4 us |
| ss, drain-side switch (`mk.py ss fixleg ...`) | 640.27 MHz | -0.0083 %/us | 1.71000 V from the first window |
| tt, drain-side switch (`mk.py tt fixleg ...`) | 766.53 MHz | -0.0089 %/us | 1.8 V |
| tt, source-side switch (`mk.py tt base 0.74 1.05e-6`, first 0.25 us window) | 951.38 MHz | (too short) | |
| tt, drain-side switch of half the width (`mk.py tt fixleghalf 0.74 1.05e-6`) | 842.83 MHz | (too short) | |

The drift at the default tolerance falls to the circuit's own (the -0.011
%/us of cause 2 above, within the fit), and the off legs no longer creep:
the topology removes both the solver's error and the hop settling
(ring_hop_settling in the pending list). But the ring runs 18-19 % slower at
the same band and Vctr: with the switch in series on the tail side, each
on leg adds its switch's drain and, through the on switch, the mirror's drain
to the tail node (about 2.4x the leg diffusion the tail carried, counted by
device widths at band 22), and the
tail's capacitance slows the ring (half-width switches: 11 % slower). The
band plan (f_0(VL) <= 365 MHz at ff, 85 C; f_31(VH) >= 850 MHz at ss, -40 C,
both with a few % of margin) does not hold that without more tail current or
a cascode-biased switch (its gate on a bias instead of 0 V, isolating the
mirror's drain from the tail). Not taken into the ring: it needs
the band plan redone at the seven corner-temperatures and the loop rerun; it
belongs with the ring core's layout (the layout issue), where the leg's
diffusion is drawn anyway.

## Fixed: band legs steered by cascode switches (review M1)

**What changed** (analog/zarin_ring.spice, analog/zarin_bias.spice). Each band
leg is its mirror (source on vdd, gate on idac, L = 0.3) with two PMOS
cascode switches on its drain: one into the tail (gate gt_k), one into vss
(gate gd_k). The on switch's gate sits at vcas, the off one's at vdd. An off
leg's current goes to vss, so no node floats and every mirror stays in the
same state whichever way its current goes. The floor mirror sits behind an
always-on cascode. vcas = vdd - Vsg of a PMOS diode at 4 uA a 4 um finger of
L = 1, made in the ring from a 20 uA copy of idac, with about 8 pF to vdd.
The iDAC reference diode in zarin_bias sits behind the same cascode (a 1.5 um
finger at L = 0.15 for each 2 um mirror finger) on its own copy of the vcas
diode, so the legs copy it whatever their Vsd.

**Design runs** (scratch decks in build/r14, not committed: `op.py` runs the
tuning bench's VCO with variant ring and bias netlists for 30 ns, `hop2.py`
the same with park falling at 300 ns and the band hopping at 400 ns; the
headers are those `signoff sim signoff/zarin.toml tuning` wrote; 2026-12-21):

| ring (switches 0.5 of the mirror's width unless named) | ss, -40 C, band 31, 0.62 VDD | ff, 85 C, band 0, 0.35 VDD |
|---|---|---|
| first cut (source-side switch) | 900.9 MHz | 352.4 MHz |
| drain-side switch in triode (the copy above) | 18-19 % slower at tt and ss | |
| cascode switches, vcas diode 1/1 um (mirror Vsd about 0.25 V) | 873.8 | 390.5 |
| the same, vcas diode 4/1 um (Vsd about 0.15 V) | 914.9 | 390.5 |
| switches 0.25 of the mirror | 882.2 | 396.7 |
| switches 0.75 of the mirror (taken) | 895.9 | 336.1 |
| switches 1.0 of the mirror | 876.8 | slower still |

The cascode keeps the mirrors' drains off the tail, so the tail carries only
the switches' drains. Band 0 is then faster than in the first cut, where
every mirror's drain sat on the tail. Band 31 at ss, -40 C is held by
headroom: the tail rises to about 1.55 V of 1.71, so narrow switches (higher
Vdsat) slow it, and wide ones load the tail. 0.75 gives the widest ratio of
the two ends. Then the floor was set from 26 to 23 fingers.

**A hop's kick on the filtered line.** `hop2.py` at tt, Vctr 0.48 VDD. v(idac)
is read 1.2 us after the hop, less a run without a hop:

| legs | hop | v(idac) | about (at -0.78 %/mV) |
|---|---|---|---|
| cascode switch only (an off leg's mirror at Vsd = 0) | 0 -> 1 | -0.33 mV | 0.26 % of f |
| cascode switch only | 15 -> 16 | -0.32 mV, vcas +3.8 mV | 0.25 % |
| steered, vcas from 4 uA with 1.6 pF | 15 -> 16 | +0.50 mV 200 ns after, vcas +75 mV | vcas not back |
| steered, vcas from 20 uA with 8 pF (taken) | 15 -> 16 | +24 uV, vcas back within 40 uV | 0.019 % |
| steered, taken | 0 -> 1 | +24 uV | 0.019 % |

A mirror that goes from saturation to Vsd = 0 takes about a third more
channel charge from its gate. With one LSB's worth of net change at every hop
of a binary code, that is 15-20 fC for four cells on 20 pF, over the 0.1 % of
the architecture (Budgets, Band hop). Steering keeps every mirror in one
state. The switch gates that fall from vdd to vcas dump their charge into
vcas: 31 LSB of gates at every hop. The first vcas (4 uA, 1.6 pF) rose 75 mV
and was still high 200 ns later. At 20 uA with 8 pF it is back within
1.2 us. What a hop leaves to relax with the line is 0.019 % of f, against the
0.1 % budget.

**The drift after park falls** (review M1). The loop bench's drift run at ss
is this failure's deck: the VCO alone at the start band and lock voltage, park
falling at 50 ns. Its rate is read by a line fit over the last 2 us.
- `signoff sim signoff/zarin.toml loop --corner ss --out build/r14/loop_ss1`
  (2026-12-21; ring as above, bias before its boost and XMoi changes):
  drift_r_pct_per_us = 0.00339, band 21, 773.73 MHz. The same run read
  0.148 %/us with the first cut's legs (CI run of db9c862). v(idac) moves
  -0.013 mV from 0.1 to 3 us.
- The same deck (its drift.sp) at reltol 1e-4: +0.0034 %/us over 1-3 us
  (+0.0040 at 0.55-1.05 us, +0.0024 at 2-3 us); v(idac) -0.021 mV.
- Both are within 0.02 %/us and agree to 0.0001 %/us: the solver's error no
  longer sets the drift. The same loop run reads static_phase_ps = 48.84
  (settling run -40.59, drift run -8.25; limit 150), spur -52.36 dBc, power
  9.431 mW, locked 1.

**Band plan** (`signoff sim signoff/zarin.toml tuning --corner C --at temp=T`
at the nine points, 2026-12-21):

| corner, temp | f_0(VL) MHz | f_31(VH) MHz | overlap min % | step max % | kvco min / max MHz/V | power mW |
|---|---|---|---|---|---|---|
| tt, -40 | 189.3 | 1189.7 | 51.5 | 24.4 | 89.1 / | 10.13 |
| tt, 27 | 216.2 | 1213.5 | 52.8 | 20.9 | 91.6 / | 10.32 |
| tt, 85 | 238.4 | 1227.3 | 53.1 | 18.3 | 93.8 / | 10.35 |
| ss, -40 | 133.1 | 894.2 | 50.1 | 27.4 | 65.8 / | 7.84 |
| ss, 27 | 158.1 | 939.3 | 51.6 | 23.2 | 70.6 / | 8.05 |
| ss, 85 | 178.3 | 964.1 | 52.2 | 20.1 | 71.4 / | 8.11 |
| ff, -40 | 288.8 | 1611.1 | 52.8 | 21.1 | 121.3 / 252.7 | 13.36 |
| ff, 27 | 317.5 | 1620.4 | 53.7 | 18.3 | 125.2 / 245.4 | 13.53 |
| ff, 85 | 342.0 | 1572.3 | 53.9 | 15.9 | 118.7 / 230.9 | 13.54 |

f_0(VL) <= 365 MHz holds with 6.3 % to spare (ff, 85 C) and f_31(VH) >= 850 MHz
with 5.2 % (ss, -40 C). That is the margin left for the extracted ring, on
top of the architecture's 10 % over the range rows. The osc bench at ss, -40 C
(`signoff sim signoff/zarin.toml osc --corner ss --at temp=-40`) reads f_max
896.8 MHz, overlap 52.9 %, in 371 s of wall.
- Costs:
  - kvco at band 31, ss, -40 C is 65.8 MHz/V, against 80.7 with the first
    cut. This note read it as the tail running out of headroom at the top
    of the window; later runs found Kvco low across the whole window, the
    steered legs holding their current (doc/failures/kvco-plan-ss.md).
  - Band 31 at Vctr = VDD at ff reaches 1705 MHz (27 C; 1696 at -40 C, 1655
    at 85 C), so the divider's first cell must reach 1.88 GHz.
  - The power of V2I, ring and D2S at VM in the band nearest 775 MHz rises
    from 5.74 to 10.32 mW at tt. The off legs still draw their current: 31 LSB
    a cell at every band.

With the degenerated V-to-I merged as well (the final leaves of this issue),
the tuning bench at the binding points on 2026-12-21 read:
- ff, 85 C: f_0(VL) 336.0 MHz, 7.9 % under 365.
- ss, -40 C: f_31(VH) 895.9 MHz, 5.4 % over 850; kvco min 68.5 MHz/V.
- tt: power 10.52 mW.
