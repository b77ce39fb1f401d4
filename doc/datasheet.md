# ZARIN datasheet

ZARIN is a 400 to 775 MHz integer-N charge-pump PLL on SKY130: 25 MHz
reference, N = 16..31, 1.8 V ±5 %, -40 to 85 °C. Every analog block is in
transistors, the logic is synthesisable SystemVerilog (rtl/), and the loop
model (model/) runs edge by edge with the RTL in it. The ring core is drawn
(`layout/zarin_ring.py`), and every bench simulates its extraction in place
of its schematic (section The ring core's layout).

Where each figure comes from:

- **extracted**: ngspice runs with the ring core as drawn (Magic's extraction
  of the GDS with parallel fingers folded into m, every wiring capacitor
  kept) and every other block as its transistor schematic. Every bench of
  CI runs so;
- **schematic**: ngspice runs of the transistor schematics alone, the ring's
  included; said so where it stands (design runs with `--schematic`, and
  figures from before the layout, whose ring carried 15 fF wire-load
  estimates on its nodes, a 9-finger LSB and a 23-finger floor);
- **settling run**: bench `loop`'s run with the pump, detector, filter,
  ladder, comparators and bias as schematics and the oscillator and divider
  behavioural, fitted to that run's direct oscillator runs (on the extracted
  ring) and divider figures (specification, Figures, loop); the loop's
  transistor runs and drift run are extracted;
- **model**: the loop model fed, at that corner, by the transistor figures
  that the same run measured (bench `model`, on the extracted ring), or the
  model beside the settling run in bench `loop`;
- **estimate**: a hand calculation, said so where it stands.

Runs: **release run** is `signoff run -j 24 signoff/zarin.toml --release` of
commit 8e2fee9 on 2026-12-22 (every row with the release bars, the circuit
benches' planted faults run too; its run folder build/signoff/zarin/spec),
each figure from the named bench's command.log at that corner (and
temperature, for osc); the CI run of 5a8e3ac (README, section CI) gave
every figure the same. The release run of 70b8246 (2026-12-23, SIGNOFF
PASS), after the model bench learnt to print its rows on a pump that never
locks, gave the same judged figure for each of the 28 rows at each corner
(compared with the table in README, section Results) and the goal's 13.65
mW, and caught both circuit faults (faults 8 of 8); the CI run of de13aeb
(README, section CI) gave every figure of it the same. **CI** alone, in sections that say so, is an earlier whole CI run,
named where it stands: 3e60d52 (2026-12-22, 2279 s) was the first on the
extracted ring, 8ce9e20 the last on the schematic ring with its wire loads.
`sim B --corner C` is a design run `signoff sim signoff/zarin.toml B
--corner C` on the netlists of the commit named with it.

## Every row of the specification at tt, ss and ff

Every row is judged on the extracted ring (CI run of 7d125a6, 2026-12-23:
zarin SIGNOFF PASS, 37 of 37 rows).

| row | limit | tt | ss | ff | source | run |
|---|---|---|---|---|---|---|
| locked: the settling run's judged 2 µs (775 MHz within 0.1 %, \|θ\| ≤ 1 ns) and the transistor runs (31 output cycles a FB period, run B correcting the right way) | 1 | 1 | 1 | 1 | settling run (behavioural oscillator and divider fitted to the extracted ring) and transistor runs (extracted) | CI, loop |
| locked_typical | 1 | 1 | | | as locked | CI, loop |
| lock_flag: LOCK from the logic high over the settling run's judged 2 µs | 1 | 1 | 1 | 1 | settling run, the RTL through d_cosim | CI, loop |
| exact_frequency: count_errors (slips over the judged part; transistor runs' FB periods of other than 31 cycles) | 0 | 0 | 0 | 0 | settling run and transistor runs | CI, loop |
| reference_spur (stretch ≤ -40 dBc): transistor run A, last 8 cycles | ≤ -35 dBc | -85.16 | -67.26 | -59.15 | transistor run A (extracted) | CI, loop |
| static_phase_error: \|settling run's mean θ + the drift run's term\| | ≤ 150 ps | 13.52 (10.97 + 2.55) | 62.14 (-50.46 - 11.69) | 16.44 (7.73 + 8.72) | settling run and drift run (VCO alone, extracted) | CI, loop |
| power (tt): every analog block and the output buffer into 100 fF, transistor run A's last 8 cycles; the goal whole_power adds the routed logic's | ≤ 30 mW | 13.322 + 0.439 = 13.761 | (10.482) | (18.011) | transistor run A (extracted); flow | CI, loop and flow |
| model_peak_error, against the settling run from the same closing | ≤ 20 % | 0.33 | 2.31 | 0.47 | model against the settling run | CI, loop |
| model_overshoot | ≤ 20 % | 1.73 | 12.35 | 3.02 | model against the settling run | CI, loop |
| model_settling | ≤ 20 % | 0.00 | 15.00 | 7.69 | model against the settling run | CI, loop |
| range_low: f_0(VL) at -40 / 27 / 85 °C | ≤ 400 MHz | 174.7 / 196.4 / 215.4 | 122.4 / 143.7 / 160.7 | 263.2 / 282.8 / 300.0 | extracted | CI, osc |
| range_high: f_31(VH) at -40 / 27 / 85 °C | ≥ 775 MHz | 1173.1 / 1186.2 / 1199.0 | 872.9 / 911.6 / 934.0 | 1588.8 / 1600.7 / 1553.6 | extracted | CI, osc |
| band_overlap at -40 / 27 / 85 °C | ≥ 20 % | 50.08 / 50.82 / 51.20 | 50.33 / 51.16 / 51.76 | 49.58 / 50.18 / 49.93 | extracted | CI, osc |
| lock_time (worst over N = 16..31; the sequencer's wait W = 40 REF cycles) | ≤ 30 µs | 18.94 | 19.26 | 18.74 | model | CI, model |
| bandwidth_low | ≥ 0.4 MHz | 0.841 | 0.566 | 1.193 | model | CI, model |
| bandwidth_high | ≤ 2.0 MHz | 1.021 | 0.773 | 1.413 | model | CI, model |
| phase_margin | ≥ 50° | 61.8 | 61.7 | 61.7 | model | CI, model |
| ramp_phase_error (ss, ff) | ≤ 25 ns | | 12.086 | 0.021 | model, each hop's measured hit applied | CI, model |
| ramp_cycle_slips (ss, ff) | 0 | | 0 | 0 | model | CI, model |
| ramp_lock_drops (ss, ff) | 0 | | 0 | 0 | model | CI, model |
| jitter (ss); stretch ≤ 12 ps | ≤ 15 ps | (8.77) | 10.75 | (7.30) | model (ISF and .noise from extracted runs) | CI, model |
| logic_failures | 0 | 0 | | | RTL against the model (plan values and each corner's recorded figures), and the reset case on the gates | CI, logic |
| logic_setup_slack, logic_hold_slack, logic_drc | ≥ 0 ns, ≥ 0 ns, 0 | 7.069 ns, 0.112 ns, 0 (worst of the kit's slow and fast cells; section The logic's flow) | | | routed logic, sky130hd | CI, flow |
| the project's rows hop_phase, hop_settling: a band hop in lock at -40 and 85 °C (section Band hops in lock) | ≤ 1 ns, ≤ 1 % | 0.591 ns, 0.32 % | 0.865 ns, 0.19 % | 0.508 ns, 0.38 % | extracted, the model bench's hop runs | CI, model |
| the project's row logic_power (architecture, logic 0.5 mW) | ≤ 0.5 mW | 0.439 | | | routed logic in lock, a VCD of its netlist | CI, flow |
| the project's row pump_mismatch at -40 / 85 °C | ≤ 2 % | 0.42 / 0.60 | 0.46 / 0.83 | 0.48 / 0.71 | zarin_cp, bench cp | CI, cp |
| the project's rows with samples at tt (3sigma): pump_match (20), cmp_lo_offset, cmp_hi_offset (20), pfd_skew (20), carry_overlap 7/8, 15/16, 23/24 (12) | ≤ 2 %; ±10 mV; ±20 ps; ≥ 20 % | 1.65 %; -7.24 / +6.31, -5.52 / +7.26 mV; -16.13 / +9.46 ps; 32.98, 32.62, 31.64 % | | | cp_mm, cmp, pfd_mm, carries | CI |
| the project's row reader_failures | 0 | 0 of 54 cases | | | tests/bench/test_readers.py | CI, readers |

Every row is met at every corner it names on the extracted ring. Figures in
brackets at a corner are printed where the row does not judge them. Other
sections of this datasheet that name an earlier run hold that run's
figures, before the mends of the pump, zarin_cmp_lo, the ladder and the
detector (design review, Q1).

## The loop (bench loop, CI)

N = 31, output into 100 fF, in the specification's runs (section Figures,
loop), which stand in for one whole transistor deck (about an hour and a
quarter a corner; review M2):

- **band pick and fit**: the sequencer's search on direct oscillator decks
  of the VCO at VM picks the start band; the start band and its two
  neighbours are then run directly at seven Vctr points each (0.28 to 0.68
  VDD, park low as with the loop closed, 24 periods after 100 ns), and the
  divider's latency and delay, the pump, filter and comparators are measured
  in the same run (bench/blocks.py, bench/osc.py);
- **settling run**: pump, detector, filter, ladder, comparators and bias in
  transistors, REF through zarin_top's kit input buffer, the logic (rtl/)
  through d_cosim with its switching outputs through kit buf_2 cells (review
  M4); the V-to-I, ring and D2S as one XSPICE d_osc a fitted band (piecewise
  linear through the direct runs' points) and the divider as a counter in
  the d_cosim Verilog that restarts on mmd_rst with the measured latency and
  delay (review M8). The start band goes to register 3, EN rises, the
  sequencer parks Vctr and vc at VM and closes; LOCK rises by itself; the 2 µs
  before the 2 ns reference step are judged; the run holds 3 µs after the
  step, or twice the model's predicted settling where that is longer (4.08 µs
  at ss; doc/failures/loop-step-hold-short.md); the step's time is set
  before the run from the model's predicted LOCK time, 1.3 x, and a closing
  by 2.3 µs;
- **transistor runs A and B**: every block in transistors (zarin_top), ten
  reference cycles each, started in lock from the settling run's state (its
  band, Vctr, vc and iDAC gate line, the line held at that value for the
  ring's first 20 ns), the divider held until 40 ns and released with cp_en
  rising, REF's first edge placed so that at the detector it comes the
  settling run's own phase error (A) or that and 1 ns (B) before FB's first
  edge (a first run of the same deck to FB's first edge gives its time);
  run B's correction is judged against run A, cycle by cycle (review M6);
  since the CI run, the pump is enabled from the runs' start, Vctr and vc
  are moved onto the transistor ring's own curve first (ring runs), and a
  run C of twenty cycles hops one band at its second reference edge (see
  below);
- **drift run**: the VCO alone in transistors (V-to-I, ring, D2S, bias) at
  the start band and the lock voltage, park falling at 50 ns through a kit
  cell, 3 µs; r is the slope of its frequency over the last 2 µs, and the
  static phase error adds C_tot (r / Kvco) T_ref / Icp with its sign
  (review M7);
- **model**: the loop model fed by the same run's figures, closed at the
  settling run's Vctr and vc at its closing, its divider released with the
  closing REF edge, the same 2 ns step at the same reference edge.

| figure | tt | ss | ff |
|---|---|---|---|
| start band (band pick on direct oscillator decks at VM); its f at VM (MHz) | 16; 789.482 | 23; 780.839 | 9; 755.150 |
| lock voltage on the fitted curve (V); Kvco there (MHz/V) | 0.7385; 120.43 | 0.7318; 83.93 | 1.0336; 164.41 |
| settling run: closing, LOCK rise, step, end (µs from the start) | 2.1651, 5.5653, 9.1671, 12.1650 | 2.1652, 4.8053, 9.6472, 13.7650 | 2.1651, 5.3253, 8.1671, 11.1650 |
| LOCK after closing less the model's prediction (µs); the model's prediction | -0.3198; 3.7200 | -1.4398; 4.0800 | 0.2002; 2.9600 |
| settling run, judged 2 µs: output frequency (MHz), largest \|θ\| (ns), mean θ (ps) | 775.0000, 0.0080, -1.139 | 775.0041, 0.0538, -37.682 | 775.0040, 0.0385, 24.733 |
| settling run, judged 2 µs: mean Vctr (V), its slope (mV/µs), iDAC line (V) | 0.7385, 0.0155, 0.7769 | 0.7318, -0.1865, 0.7782 | 1.0336, -0.0074, 0.7639 |
| transistor run A: θ at the first and last of its ten cycles (ns); mean of the last five (ps) | -0.0051, 0.1427; 211.953 | 0.0794, 0.1698; 140.943 | 0.0215, -0.0794; -26.155 |
| transistor run B: θ off run A's at the first and last cycle (ns); Vctr above run A's (mV) | 1.0018, -0.1076; 13.124 | 1.0004, 0.0422; 17.415 | 0.9997, -0.1985; 9.842 |
| transistor runs: FB periods with other than 31 output cycles, A / B (periods) | 0 (10) / 0 (10) | 0 (11) / 0 (11) | 0 (10) / 0 (10) |
| locked, lock_flag, count_errors | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 |
| drift run: r over its last 2 µs (%/µs); f there (MHz) | -0.00256; 774.7857 | 0.00351; 773.5572 | -0.01277; 776.3482 |
| static phase error: settling run's mean θ + drift term (ps) = static_phase_ps | -1.139 + 3.527 → 2.388 | -37.682 + (-9.541) → 47.224 | 24.733 + 9.109 → 33.842 |
| spur, run A (dBc); the settling run's estimate from Vctr's ripple (dBc) | -42.81; -69.69 | -51.54; -73.96 | -46.67; -61.05 |
| power, run A (mW) | 12.883 | 10.113 | 17.429 |
| model's static phase error (ps) | 10.306 | -11.338 | 27.618 |
| step: peak, settling run / model (ns; error %) | 2.0031 / 1.9896 (0.67 %) | 2.0383 / 2.0113 (1.32 %) | 1.9808 / 1.9724 (0.42 %) |
| step: overshoot, settling run / model (ns; error %) | 0.4151 / 0.3563 (14.15 %) | 0.4273 / 0.3770 (11.77 %) | 0.3679 / 0.3520 (4.30 %) |
| step: settling within 100 ps, settling run / model (µs; error %); the model's own prediction | 1.6000 / 1.4000 (12.50 %); 1.4000 | 2.4000 / 2.0400 (15.00 %); 2.0400 | 1.0400 / 1.0000 (3.85 %); 1.0000 |
| cost (s of wall): band pick, fit, blocks ready, settling run, transistor runs, drift run, whole bench | 117.1, 146.8, 263.9, 245.2, 154.8, 198.1, 667.1 | 114.5, 122.4, 237.0, 260.4, 151.6, 185.5, 652.4 | 125.9, 121.0, 246.9, 399.2, 170.7, 194.0, 820.0 |
| settling run's cost (s of wall a simulated ns) | 0.0202 | 0.0189 | 0.0358 |

The settling run's mean theta over the judged part is its own numerical
spread as much as the circuit's: scratch copies of the tt deck to 4.5 us
gave -6, +22 and -22 ps at a largest time step of 0.2, 0.1 and 0.05 ns
(doc/failures/loop-settling-run.md). The drift term is small at every
corner: the VCO alone (extracted ring) at its lock voltage drifts -0.0026,
0.0035 and -0.0128 %/us at tt, ss and ff over its last 2 us after park
falls, against 0.148, 0.148 and 0.039 %/us with the first cut's band legs
(CI run of db9c862). In the CI run the transistor runs' theta moved over
their ten cycles (run A at tt -5 to 369 to 143 ps, mean of the last five
212 ps) because the runs enabled the pump with the divider's release and its
cascodes came back over the first two cycles (about 50 mV on Vctr), not in
lock; run A's spur at tt, -42.81 dBc, was that start's
(doc/failures/loop-tran-pump-enable.md, review N3).

**Since that run** the transistor runs start with the pump enabled and Vctr
and vc moved onto the transistor ring's own curve (two ring runs of the VCO
alone at the settling run's Vctr ±5 mV with the iDAC line at the settling
run's value), and a third run C hops the band across a carry in lock
(review N1). `sim loop --corner tt` on 7839966 (2026-12-22, the ring before
the N1 redesign; every settling-run, drift-run and model figure as in the
table above): ring 774.886 MHz at the settling run's Vctr, Kvco 118.59 MHz/V
there, Vctr moved +0.961 mV; run A θ -5.1 to 9.4 ps, 0.970 ps a cycle over
its spur window, mean 6.452 ps there and 8.416 ps over the last five
cycles, spur -80.55 dBc, power 12.844 mW; run B 0.997 to -0.086 ns,
correcting the right way; run C, band 16 to 15 on reference edge 1 (the
first is edge 0): θ 14.70 ns at edge 2, its peak 16.30 ns at edge 3,
1.20 ns at edge 20, no slip, 31 output cycles in each of its 20 FB periods;
the model from the same state, its table hopping at once, peaks at 6.02 ns
at edge 9. count_errors holds run C's FB periods; locked holds runs A and B
(specification, Figures, loop). Bench 1042 s of wall, 2111 s of CPU, beside
other work.

The lock transient at tt, from the closing at VM through LOCK, the judged part
and the step, with the transistor runs' ten cycles beside it, is
`doc/plots/lock_tt.png`; the step at tt, the model over the settling run, is
`doc/plots/step_tt.png`; both made from this run's loop bench at tt
(lock.csv, tran.csv, step.csv and command.log) by their generators.

**The whole transistor lock deck on the final ring** (review N3; `make
lock-deck CORNER=tt` and `CORNER=ss`, design runs of 2026-12-22 on commit
076b60d: the extracted ring of review N1, the logic of review N2; side by side
with other work): tt closed in band 16 at 2.1662 us, LOCK at 5.6061 us, 7.806
us simulated in 5538 s (0.709 s a ns); over its last 2 us output 775 MHz,
largest |theta| 0.015 ns, locked 1, lock_flag 1, count_errors 0, **static
phase error 10.01 ps**, Vctr's slope 0.103 mV/us, **spur -80.32 dBc**, power
13.204 mW. ss closed in band 23, LOCK at 4.8061 us, 7.006 us in 5058 s (0.722 s
a ns); output 774.98 MHz, largest |theta| 0.055 ns, locked 1, lock_flag 1,
count_errors 0, **static phase error -27.54 ps**, Vctr's slope 0.003 mV/us,
**spur -68.04 dBc**, power 10.389 mW. Beside them the loop bench's runs at tt
(CI run of 3a8051f): static phase error 1.17 ps (settling run -1.88 ps, drift
term 3.05 ps, run A's mean 4.76 ps), run A's spur -73.66 dBc with theta moving
1.80 ps a cycle over its spur window (-42.81 dBc and about 15 ps a cycle before
review N3's fix); at ss (CI run of b20732b) static phase error 52.99 ps
(-41.13 + -11.85), run A's spur -61.91 dBc, drift 0.86 ps a cycle.

**The whole transistor lock deck before** (`make lock-deck CORNER=ss`, bench
lockdeck: every block in transistors with the logic, from park to LOCK and
2 us judged), run once at ss on 2026-12-21 with the first cut's ring and
V-to-I, not rerun on this issue's (about 75 minutes a run), on the netlists of f74d5ea but
with every logic output through a kit buf_2 cell (the codes now come through
1 kohm) and d_cosim's default output delay: band 22, closed at 2.1662 us,
LOCK at 4.8061 us (2.64 us after closing), 7.006 us simulated in 4286 s of
wall (0.61 s a ns); over its last 2 us: output 774.9733 MHz, largest |theta|
0.3721 ns, locked 1, lock_flag 1, count_errors 0, **static phase error
-337.06 ps** (the mean theta; the row's limit is 150 ps), Vctr's slope
-9.53 mV/us, spur -45.15 dBc, power 7.132 mW. Its Vctr slope at ss, with
C_tot = 54.4 pF, T_ref = 40 ns and Icp = 73.7 uA, is worth about 281 ps of
static phase error by the drift term's arithmetic, of the same size as the
drift run's 322 ps at ss then; both said that the oscillator's drift after
closing, not the pump, set the static phase error (review M1, M7).

## The loop model (bench model, CI)

Each corner's model is fed by the transistor figures that the same run
measured: every band's frequency at seven Vctr points (0, VL − 0.2, VL, the
window's middle, VH, VH + 0.2 V, VDD) at the corner's temperature and at -40
and 85 °C, the pump's up and down currents against Vctr, the pump's charge a
cycle at lock, the detector's reset pulse, skew and samplers, the divider's
delay, the filter as simulated, the comparators' trip points and delay, the
park and bias start-up times. The cold starts, ramps and no-band cases run
the RTL (rtl/) against the model through cocotb with Icarus. The sequencer's
wait W, from EN to the band search, is 40 REF cycles (1.60 µs): the bias
starts and the park brings Vctr and vc to VM in it.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| lock from cold start, worst over N = 16..31 (µs) | 18.86 (N = 18) | 19.06 (N = 22) | 18.70 (N = 26) | ≤ 30 |
| open-loop unity-gain frequency, least / greatest over N and bands (MHz) | 0.836 / 1.013 | 0.565 / 0.768 | 1.183 / 1.402 | 0.4 to 2.0 |
| closed-loop -3 dB bandwidth beside it, least / greatest (MHz) | 1.275 / 1.577 | 0.854 / 1.194 | 1.814 / 2.188 | (printed beside) |
| least phase margin (°) | 61.8 | 61.7 | 61.7 | ≥ 50 |
| temperature ramp, 85 → -40 → 85 °C, 2 ms each way: peak phase error (ns) at N = 16, 24, 31 | 0.027, 7.930, 0.013 (0, 1, 0 hops) | 12.181, 7.782, 5.700 (2, 2, 4 hops) | 0.039, 0.031, 0.028 (no hop) | ≤ 25 at ss, ff |
| cycle slips, LOCK falls through the ramps | 0, 0 | 0, 0 | 0, 0 | 0 at ss, ff |
| model's static phase error at N = 31 (ps) | 10.31 | 11.62 | 27.59 | (beside the loop's) |
| table check against direct oscillator runs: largest error (LSB), gain error (%) | 0.007; 0.69 | 0.018; 0.93 | 0.007; 0.24 | ≤ 0.25 LSB, ≤ 5 % |
| V-to-I Gm spread over [VL − 0.1, VH + 0.1] at -40, corner, 85 °C (%) | 0.78, 0.64, 0.83 | 5.04, –, 0.97 | 0.88, –, 0.75 | ±15 % |

At ff the ring's frequency at a band moves little between -40 and 85 °C
(f_31(VH) 1588.8 and 1560.0 MHz, osc bench in CI), so Vctr stays inside the
window through the ramp and no band hops; at tt one hop at N = 24; at ss the
ring runs faster hot and the band hops up and down, one step at a time, with
LOCK held.
The model bench's own checks (filter state space against the closed form,
the ring's phase, the linear loop against the edge model's step, the static
phase error against charge balance, a plan loop acquiring) pass at each
corner (model_check_failures = 0).

No band (review M13, judged by the pins as review Q2 asks): a cold start at
N = 16 and 31 with every frequency of the corner's table halved and then
doubled, read 174 µs after the closing (the tracking's 5.12 µs blanking,
3 µs, 4096 REF cycles and 2 µs). Each case is judged by what the pins
promise: RANGE_ERR set exactly when, at band 0 or 31, lo or hi held for
8 cycles after the blanking; LOCK high only with no slip over the 4096
cycles before the read, and low where no Vctr in [0, VDD] brings the band
to 25N MHz by the table; LOL exactly when LOCK fell; no watchdog trip and
one start of the sequencer. The model bench prints each case's pins, its
slips and peak |θ| over those 4096 cycles and the reach decision, and
noband_fails; no row of the specification judges it. Design runs of
2026-12-23 (`signoff sim signoff/zarin.toml model --corner C` on b7d7c53
with the judgement of 88ce394; doc/failures/model-noband-ff-lock.md):

| case | tt | ss | ff |
|---|---|---|---|
| N = 16 (400 MHz), table halved | band 16; LOCK, RANGE_ERR 0 | band 24; LOCK, RANGE_ERR 0 | band 10; LOCK, RANGE_ERR 0 |
| N = 16, table doubled | band 0 at 0.637 V, lo held; LOCK and RANGE_ERR | band 0 at 0.862 V; LOCK, RANGE_ERR 0 | band 0 at 0.117 V, below VL; LOCK and RANGE_ERR |
| N = 31 (775 MHz), table halved | band 31, no Vctr reaches (606.6 MHz at VDD); RANGE_ERR, LOCK never rose | band 31, no Vctr reaches (477.1 MHz at VDD); RANGE_ERR, LOCK never rose | band 31; LOCK, RANGE_ERR 0 |
| N = 31, table doubled | band 4; LOCK | band 6; LOCK | band 1; LOCK |
| slips, peak abs(θ) over the last 4096 cycles with LOCK high | 0, at most 0.021 ns | 0, at most 0.011 ns | 0, at most 0.084 ns |
| noband_fails | 0 | 0 | 0 |

At ff, N = 16 doubled, the model's lock point 0.117 V is the table's straight
line between its 0 V and 0.448 V points; the transistor ring is flat to
about 0.3 V there (direct runs), so the transistor loop would hold 400 MHz
near 0.34 V, with the same pins. A band 31 reaching only 0.9995 × 775 MHz
at VDD never raises LOCK with the product's RTL, and a copy of the RTL whose
lock detector rises after 16 clean cycles reads wrong (scratch runs in the
failure note).

## Jitter by source at ss (bench model, release run)

At N = 31, 775 MHz, at the band that holds 775 MHz nearest VM, each source
through its own loop transfer (the model bench's loop figures at that corner),
integrated from 10 kHz to 100 MHz (bench/jitter.py, model/jitter.py). The
ring's impulse sensitivity function comes from 48 charge kicks in one
transient, its device noise from `.noise` at 24 phases of the cycle; pump,
filter resistor, V-to-I, bias and iDAC-line noise from `.noise`. The PFD and
divider are not modelled (their budget is 3 ps). The row judges ss; tt and ff
are printed too.

| source | tt (ps) | ss (ps) | ff (ps) | budget at ss (architecture) |
|---|---|---|---|---|
| ring (through \|1 − H\|²) | 5.33 | 6.34 | 5.13 | ≤ 11 |
| V-to-I | 2.51 | 2.65 | 2.49 | V-to-I + bias + iDAC line ≤ 4 |
| bias | 1.46 | 1.55 | 1.22 | (above) |
| iDAC gate line | 6.27 | 8.09 | 4.41 | (above) |
| pump | 2.64 | 3.04 | 2.18 | ≤ 4 |
| filter R | 0.53 | 0.54 | 0.49 | ≤ 2 |
| **total** | **9.14** | **11.16** | **7.65** | row: ≤ 15 at ss (stretch ≤ 12) |
| V-to-I + bias + iDAC line | 6.91 | 8.65 | 5.21 | ≤ 4 at ss (missed) |
| ring L(1 MHz); 1/f³ corner | -99.32 dBc/Hz; 1738 kHz | -100.4 dBc/Hz; 1148 kHz | -97.26 dBc/Hz; 4641 kHz | ≤ -95 dBc/Hz; ≤ 200 kHz |
| loop at that point: band, Vctr, Kvco, fc, phase margin | 16, 0.743 V, 117.8 MHz/V, 0.835 MHz, 62.0° | 23, 0.753 V, 82.45 MHz/V, 0.562 MHz, 61.7° | 9, 1.032 V, 162.2 MHz/V, 1.187 MHz, 62.0° | fc ≥ 0.6 MHz at ss (missed) |

On the extracted ring of review N1 (release run of 70b8246, model). On the first drawn ring (CI run of
3e60d52) the total at ss was 10.01 ps, the iDAC line's share 6.82 and the
ring's 5.90 ps, its 1/f³ corner 1070 kHz. Before the layout (CI run of
8ce9e20, the schematic ring) the total at ss was 9.28 ps, the iDAC line's
share 5.52 and the ring's 5.82 ps, with the loop at ss in band 21 at
fc = 0.638 MHz. The extracted ring's 10-finger LSB and 28-finger floor draw
more current from the same filtered iDAC line, and its loop at ss is slower,
so the line's share rose. With the first-cut V-to-I the V-to-I's share was
13.55, 14.59 and 14.27 ps and the total 15.10, 16.73 and 15.35 ps (CI run of
db9c862). On the first drawn ring 88 % of the line's noise was the filter
resistor Rf in zarin_bias. A larger Cf for the same pole cuts it (section
The V-to-I of review M3). That was not taken: the bias's start-up within
1 µs and its power within 0.3 mW at ff leave no room for the park boost that
a larger Cf needs. The ring's flicker is carried by its cells' NMOS latch,
84 % at ss (doc/failures/ring-flicker-corner.md).

## The V-to-I of review M3 (design runs)

These are the design runs that chose the V-to-I, on the schematic ring
before its new band legs and before the layout; the CI figures above are on
the extracted ring. zarin_v2i has
its output path degenerated (XN1/XN2 on 2.5 kohm, XM2/XM3 on 2.5 kohm and
833 ohm) and its output diode XPD plain and the size of one ring tail's V2I
device (24/0.3), each tail copying it 1:1 at three times the first cut's
output current (Iout = 3 (s/R - Ib), R = 15.6 kohm); the model bench's
oscillator table now reads its periods at the ring's differential output
(doc/failures/osc-table-ck-edge-scatter.md). Design runs of 2026-12-21 on
the schematic (the model bench at ff on 2026-12-22; commands and every
figure in doc/failures/jitter-tail-line-noise.md). Every model row was met
at tt, ss and ff in them:

| figure | tt | ss | ff | limit or budget | run |
|---|---|---|---|---|---|
| V-to-I Gm spread over [VL − 0.1, VH + 0.1] at -40, 27, 85 °C (%) | 1.42, 0.84, 0.76 | 3.04, 1.21, 1.24 | 1.01, 0.64, 0.73 | ±15 % | `sim tuning --at temp=` |
| V-to-I output current (one tail's V2I part) at VL, VH, corner temperature (µA) | 57.87, 141.48 | 51.13, 120.02 | 66.13, 169.20 | first cut: 58.81, 141.73; 52.43, 119.66; 67.08, 170.45 | `sim tuning` |
| V-to-I power at VM, corner temperature (mW) | 0.490 | 0.412 | 0.591 | 0.5 at tt (first cut 0.286) | `sim tuning` |
| V-to-I + ring + D2S power at 775 MHz (mW) | 5.94 | 6.10 | 5.61 | ring ≤ 12 | `sim tuning` |
| f_0(VL), f_31(VH) at the binding ends: ff 85 °C, ss -40 °C (MHz) | | 901.8 (f_31) | 346.5 (f_0) | ≤ 365, ≥ 850 | `sim tuning --at temp=` |
| jitter at N = 31, by source: ring, V-to-I, bias, iDAC line, pump, R (ps) | 4.69, 2.88, 1.56, 3.55, 2.77, 0.57 | 5.63, 3.21, 1.75, 4.70, 3.28, 0.60 | 4.39, 2.66, 1.31, 2.46, 2.28, 0.52 | V-to-I + bias + iDAC line ≤ 4 at ss | `sim model` |
| jitter total (ps) | 7.30 | 8.85 | 6.29 | row ≤ 15 at ss (stretch ≤ 12) | `sim model` |
| V-to-I + bias + iDAC line (ps) | 4.82 | 5.96 | 3.85 | ≤ 4 at ss (missed: the iDAC line alone 4.70) | `sim model` |

## The band legs of review M1 (design runs and CI)

Each band leg of the ring is its mirror (source on vdd, gate on the filtered
idac line, L = 0.3) with two cascode switches on its drain. One steers the
leg's current into the cell's tail, the other into vss; the on switch's
gate sits at vcas, the off switch's at vdd. No node of an off leg floats,
and a hop moves no mirror's state, so its gate charge on the filtered line
stays put. The floor mirror sits behind an always-on cascode. The iDAC
reference diode in zarin_bias sits behind the same cascode on its own copy
of the vcas diode. The cost is power: a leg that is off still draws its
current. Design runs and figures are in doc/failures/ring-drift-after-close.md
(section "Fixed: band legs steered by cascode switches").

| figure | value | budget or aim | run |
|---|---|---|---|
| drift of the VCO alone after park falls, ss, band 21, lock voltage (%/µs) | 0.00339 at reltol 1e-3; 0.0034 at 1e-4 | ≤ 0.02, the same at 1e-4 | `sim loop --corner ss` (its drift run) and its deck at reltol 1e-4, 2026-12-21 |
| the same in CI's drift runs at tt, ss, ff on the extracted ring (%/µs) | -0.00256, 0.00351, -0.01277 | first cut: 0.148, 0.148, 0.039 | CI, loop |
| what a hop leaves on the filtered line 1.2 µs later, tt, hops 15 → 16 and 0 → 1 | +24 µV each, about 0.019 % of f | ≤ 0.1 % of f | scratch hop deck (failure note) |
| f_0(VL) at ff, 85 °C; f_31(VH) at ss, -40 °C (MHz), schematic with wire loads before the layout | 336.0; 895.9 (7.9 % and 5.4 % of margin) | ≤ 365, ≥ 850 | `sim tuning --at temp=`, leaves of 8ce9e20 |
| the same on the extracted ring (10-finger LSB, 28-finger floor), osc bench (MHz) | 299.2; 867.9 (18 % and 2.1 %) | ≤ 365, ≥ 850 (rows ≤ 400, ≥ 775) | CI, osc |
| Kvco at band 31 region at ss, -40 °C (MHz/V), least over the bands | 59.07 on the extracted ring (68.1 on the schematic before the layout; first cut 80.7) | 80–250 (plan) | CI, osc |
| band 31 at Vctr = VDD at ff, schematic with wire loads before the layout (MHz) | 1696, 1705, 1655 at -40, 27, 85 °C | the divider's first cell at 1.1 × | scratch VCO deck, the tuning bench's circuit |
| V-to-I + ring + D2S at VM in the band nearest 775 MHz, tt (mW) | 11.55 on the extracted ring (10.52 on the schematic before the layout; first cut 5.74) | ring ≤ 12 | `sim tuning`, 2026-12-22 |
| power at 775 MHz, tt, every block (mW) | 12.883 (12.067 before the layout; first cut 7.328) | row ≤ 30 | CI, loop |

At ss Kvco falls below the plan's 80 MHz/V in the top bands (59.07, 63.85,
67.19 MHz/V at -40, 27, 85 °C on the first drawn ring; 60.50, 64.20, 66.43
on review N1's ring, release run of 70b8246). It is low across the whole
window: at band 31's current the ring gains less frequency per µA, and the
tail copies 83 % of the V-to-I's step; the steered legs hold their current
(doc/failures/kvco-plan-ss.md, which replaces the earlier reading of a tail
short of headroom at the window's top). At the lock point at ss (band 23, 85 °C) Kvco
is 83.93 MHz/V (CI, loop), and the loop's rows hold there (bandwidth
0.565 MHz at least, CI, model). Band 31 at Vctr = VDD at ff, and the D2S's duty
there, were not rerun on the extracted ring; its band 31 at VH at ff is
1588.8 MHz at -40 °C (CI, osc) against 1616.9 on the schematic before the
layout, and the divider's first cell divides right to 3.1-3.2 GHz at ff
(section The divider).

## Band hops in lock (review N1; model bench, loop bench)

A hop's switch gates that fall land on vcas, the steering cascodes' bias. The
first steered ring held vcas with 8 pF and a 20 µA sink, and its bit drivers
pulled down through 1 µm devices: vcas rose 180-250 mV, the switch turning
off beat the one turning on, and a carry hop lost 35-59 ns of output phase
(15 -> 16 at ss, -40 °C: 58.96 ns, osc bench's hop run on the ring of
9ee74dd). Now (zarin_ring, doc/failures/ring-hop-vcas-kick.md):
- bit drivers sized for their load, pull-downs 2-32 µm, eight times the
  pull-ups, so the switch that turns on leads;
- a vcas sink XMC (200 µm, 200 µA still) whose gate follows vcas through a
  1 pF MIM capacitor for about 15 ns and sits at its bias through XRG: a kick
  of 100 mV turns it on to milliamps, and vcas is back within about 10 ns.
The cost: 0.32 mW at tt (13.202 against 12.883 mW, transistor run A) and
273 µm² of drawing (20,519 µm²).

The hop run (bench/osc.py, `hop_run`), which the model bench makes at every
corner and at -40 and 85 °C, hops the carries 15 <-> 16, 7 <-> 8,
23 <-> 24 and 0 <-> 1 at VM with park low, the bits through the logic's
output cells. Phase lost in output time against an instant step to the
final frequency, ns, the slowest settling to 1 % of a step, the largest part
of a step left 100 ns after its hop and the largest kick left on the iDAC
line (release run of 8e2fee9, model):

| corner, °C | 15→16 | 16→15 | 7→8 | 8→7 | 23→24 | 24→23 | 0→1 | 1→0 | settled, ns | step left at 100 ns | iDAC line kick, µV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 | 0.591 | 0.226 | 0.404 | 0.189 | 0.152 | 0.076 | 0.183 | -0.144 | 48.7 | 0.32 % | 307 |
| tt, 85 | 0.581 | 0.176 | 0.328 | 0.088 | 0.128 | 0.038 | 0.181 | -0.151 | 28.9 | 0.25 % | 293 |
| ss, -40 | 0.792 | 0.293 | 0.492 | 0.230 | 0.179 | 0.095 | 0.248 | -0.203 | 13.2 | 0.15 % | 300 |
| ss, 85 | 0.865 | 0.308 | 0.412 | 0.121 | 0.127 | 0.021 | 0.248 | -0.203 | 11.4 | 0.19 % | 271 |
| ff, -40 | 0.508 | 0.228 | 0.373 | 0.182 | 0.169 | 0.093 | 0.137 | -0.101 | 61.3 | 0.38 % | 337 |
| ff, 85 | 0.496 | 0.170 | 0.310 | 0.095 | 0.142 | 0.056 | 0.135 | -0.107 | 41.5 | 0.27 % | 327 |

Every hop meets the ring's goal (architecture, zarin_ring: at most 1 ns lost
and 1 % of the step left after 100 ns; the project's rows hop_phase and
hop_settling). The iDAC line's kick misses its budget of 0.1 % of f: 130-350
µV is about 0.1-0.27 % of f (estimate at 6 MHz a mV), relaxing over the
line's 16 µs, through the leg rows' gate bars' coupling to the mirrors'
idac bars (signoff/pending, budget_hop_line_kick).

The model takes each hop's measured loss from those runs: the loop model
applies, at each band change with the loop closed, a frequency deficit that integrates to the measured loss
(interpolated in band and temperature; doc/failures/model-hop-deficit-shape.md).
The ramp row with it at ss: 12.184 ns (12.181 with the hops instant; CI run
of 3a8051f, model; the same 12.184 in the release run); the search's SETTLE
of 160 ns covers the slowest settling measured (61.3 ns at ff, -40 °C). The
loop bench's run C hops in lock on transistors (release run, loop): band
16 -> 15 at tt, θ peaks at 6.33 ns against the model's 6.01 ns (the model's
hop from the same state, with the measured hit), 23 -> 24 at ss, -6.80
against -5.85 ns, and 9 -> 10 at ff, -7.12 against -6.16 ns; no slip and 31
output cycles in every FB period. On the ring before N1 the
same run at tt peaked at 16.30 ns.

## The ring core's layout (signoff/zarin_ring.toml, CI and design runs)

The ring core (zarin_ring: the four cells with their tails, the floor units,
the band legs with their steering switches, the bit drivers and the vcas
generator) is drawn by `layout/zarin_ring.py`, a klayout.db script that
writes `build/layout/zarin_ring.gds` (never committed; `make layout`).
Plot: `doc/plots/layout_ring.png`.

- **Floorplan.** Four stage tiles in a 2 × 2 square in ring order round the
  centre (1 top left, 2 top right, 3 bottom right, 4 bottom left), each a
  mirror image of the first; each tile's core (input pair in its own n-well
  on the tail, diode loads, latch) sits at its corner next to the centre, so
  the four stage-to-stage wires are short and alike. Each tile's tail devices
  stack outwards in ten rows; a band-leg piece is its mirror (L = 0.3, 2 µm
  fingers) above one diffusion of both steering switches, whose middle strips
  are the leg's drain (t | gt | m | gd | vss | gd | m | gt | t). The 16- and
  8-LSB legs come in 40-finger pieces in interleaved rows (b4 b3 b4 b4 b3 b4).
  The lines shared by the tiles (gt0..4, gd0..4, vcas, idac, vdd, vss) run on
  metal 3 on each tile column's outer side, the tails and vbp_vi on the inner
  side; the bit drivers, the vcas generator and its 8 pF MOS capacitor sit in
  a strip below the square.
- **Checks** (`signoff run signoff/zarin_ring.toml`, CI): DRC clean
  in the kit's KLayout deck and in Magic's full rules (antennas and density
  not run, as signoff says); LVS by Magic and netgen matched (131 devices of
  4,244 fingers); pex: 4,557 fF of wiring capacitance. Area 20,665 µm²
  (105.8 × 195.4 µm). The planted slip (a via left out of the first tile's
  2-LSB leg, `tests/cases/faults/leg_via_left_out.patch`, rebuilt from the script)
  fails the LVS: its fault passed (caught).
- **Wiring on the ring's nodes** (the extracted netlist's capacitors, summed
  by node): 18.4 to 20.8 fF on each ring node (op, on, x2..y4), of it
  8.3-8.8 fF to vss, 3.8-4.2 fF to the tail of the cell that drives it and
  2.9-4.1 fF between the two nodes of a stage (op, x2, y2, x3); about
  131 fF on each tail t1..t4; 576 fF on idac, 202 fF on vcas. The
  schematic carried 15 fF wire-load estimates on the ring nodes and none on
  the tails until the layout; they are gone.
- **The extracted netlist the benches simulate** (review L8). Magic writes
  each finger as a device (4,244). `layout/fold.py` folds parallel fingers of
  equal model, W, L and nets into one instance with m, names it after its
  schematic device (XT1S4, XP2A, ...; the jitter bench's noise split reads
  those names) and keeps every capacitor; signoff matches it against the
  schematic and checks that it holds at least half of Magic's capacitance
  (it holds all of it). CPU a simulated ns of the loop bench's transistor run
  A at tt (every block in transistors, the first 100 ns; `ngspice -b` on the
  deck of the loop bench's design run at tt, 2026-12-22, with the ring's
  subcircuit swapped; CPU from `time`): 0.263 s with the schematic ring,
  0.256 s with the folded extraction, 2.94 s with Magic's netlist of
  4,244 fingers (11.2 times). Every bench simulates the folded netlist.
- **The band plan on the extracted ring.** The first drawing ran 14 % slower
  at the top (f_31(VH) 770.3 MHz at ss, -40 °C, tuning bench, against 895.9
  on the schematic with its wire loads) and 24 % at the bottom (f_0(VL)
  254.7 against 336.0 MHz at ff, 85 °C). Shorter metal
  1 over the devices and wider track spacing (ring nodes 31 → 19-21 fF) took
  the top to 815.8 MHz; a 10-finger LSB and a 28-finger floor (were 9 and 23)
  to 865.6 MHz at ss, -40 °C, with f_0(VL) 302.1 MHz at ff, 85 °C and 11.55 mW
  of V-to-I, ring and D2S at tt (tuning bench, design runs;
  doc/failures/ring-extracted-band-top.md). CI's osc bench: f_31(VH)
  867.9, 909.8, 936.1 MHz at ss at -40, 27, 85 °C and f_0(VL) 263.4, 282.4,
  299.2 MHz at ff at -40, 27, 85 °C, so the band plan holds at all nine
  points on the extracted ring, with 2.1 % over 850 at the binding point.
- **The ring's own row** (f_top: band 31 with the tail's V-to-I current at
  VH and the iDAC reference at their values at the corner, from ideal
  currents into replicas of the diodes that make them; bench/ring.sp; the
  band plan's 850 MHz): 1177.7 / 1200.1 / 1228.9 MHz at tt, 869.2 / 913.1 /
  947.1 at ss, 1602.6 / 1628.3 / 1601.6 at ff, at -40 / 27 / 85 °C (CI,
  signoff/zarin_ring.toml, extracted), met at every point; that
  configuration ended SIGNOFF PASS.

Every band at VL and VH on the extracted ring (CI, osc at 27 °C) and, in
brackets, its ratio to the schematic's (the same bench and commit on the
schematic, which carries no wire loads since the layout: `sim osc --corner C
--at temp=27 --schematic`, 2026-12-22); table generated by
`doc/band_table.py` from the six command.logs:

| band | tt VL | tt VH | ss VL | ss VH | ff VL | ff VH |
|---|---|---|---|---|---|---|
| 0 | 196.4 (0.782) | 281.5 (0.786) | 143.9 (0.773) | 213.0 (0.780) | 282.4 (0.784) | 391.2 (0.786) |
| 1 | 238.2 (0.786) | 320.9 (0.789) | 177.7 (0.777) | 244.9 (0.783) | 336.4 (0.788) | 441.6 (0.790) |
| 2 | 278.7 (0.788) | 359.1 (0.791) | 210.3 (0.779) | 275.8 (0.784) | 388.7 (0.792) | 490.9 (0.794) |
| 3 | 318.0 (0.790) | 396.4 (0.793) | 242.1 (0.781) | 305.9 (0.786) | 439.4 (0.795) | 539.0 (0.797) |
| 4 | 356.3 (0.793) | 432.9 (0.795) | 273.1 (0.783) | 335.4 (0.788) | 488.7 (0.798) | 586.0 (0.800) |
| 5 | 393.7 (0.795) | 468.7 (0.798) | 303.3 (0.785) | 364.3 (0.790) | 536.9 (0.801) | 632.1 (0.803) |
| 6 | 430.3 (0.797) | 503.7 (0.800) | 332.9 (0.788) | 392.6 (0.793) | 583.9 (0.804) | 677.2 (0.806) |
| 7 | 466.1 (0.799) | 538.0 (0.802) | 361.9 (0.790) | 420.2 (0.795) | 630.0 (0.807) | 721.5 (0.808) |
| 8 | 501.2 (0.801) | 571.8 (0.804) | 390.2 (0.792) | 447.4 (0.797) | 675.1 (0.809) | 765.0 (0.811) |
| 9 | 535.5 (0.803) | 604.9 (0.806) | 417.9 (0.795) | 473.9 (0.800) | 719.5 (0.812) | 807.8 (0.813) |
| 10 | 569.3 (0.805) | 637.4 (0.808) | 445.0 (0.798) | 499.9 (0.803) | 763.0 (0.814) | 850.0 (0.816) |
| 11 | 602.4 (0.807) | 669.4 (0.810) | 471.6 (0.800) | 525.3 (0.806) | 805.8 (0.816) | 891.5 (0.818) |
| 12 | 635.0 (0.809) | 700.8 (0.812) | 497.6 (0.803) | 550.0 (0.808) | 848.0 (0.819) | 932.4 (0.820) |
| 13 | 667.0 (0.812) | 731.7 (0.814) | 523.0 (0.806) | 574.3 (0.811) | 889.5 (0.821) | 972.7 (0.823) |
| 14 | 698.5 (0.814) | 762.0 (0.817) | 547.8 (0.809) | 597.9 (0.814) | 930.5 (0.823) | 1012.6 (0.825) |
| 15 | 729.4 (0.816) | 791.8 (0.819) | 572.0 (0.812) | 620.9 (0.816) | 970.9 (0.825) | 1051.7 (0.827) |
| 16 | 759.6 (0.818) | 821.0 (0.821) | 595.6 (0.814) | 643.2 (0.819) | 1010.6 (0.827) | 1090.5 (0.829) |
| 17 | 789.4 (0.821) | 849.7 (0.824) | 618.5 (0.817) | 665.0 (0.821) | 1049.9 (0.829) | 1128.5 (0.831) |
| 18 | 818.6 (0.823) | 877.8 (0.826) | 640.9 (0.819) | 686.2 (0.823) | 1088.7 (0.831) | 1166.4 (0.833) |
| 19 | 847.4 (0.826) | 905.4 (0.829) | 662.7 (0.822) | 706.7 (0.826) | 1126.8 (0.833) | 1203.4 (0.835) |
| 20 | 875.5 (0.828) | 932.3 (0.831) | 683.8 (0.824) | 726.7 (0.828) | 1164.6 (0.836) | 1240.1 (0.837) |
| 21 | 903.1 (0.830) | 958.6 (0.833) | 704.3 (0.826) | 746.0 (0.830) | 1201.8 (0.837) | 1276.3 (0.839) |
| 22 | 929.9 (0.833) | 984.3 (0.836) | 724.3 (0.828) | 764.7 (0.831) | 1238.4 (0.839) | 1311.8 (0.841) |
| 23 | 956.2 (0.835) | 1009.3 (0.838) | 743.5 (0.830) | 783.0 (0.833) | 1274.6 (0.841) | 1346.8 (0.843) |
| 24 | 982.2 (0.837) | 1034.0 (0.840) | 762.4 (0.832) | 800.8 (0.835) | 1310.5 (0.844) | 1381.4 (0.845) |
| 25 | 1007.1 (0.839) | 1057.8 (0.842) | 780.6 (0.834) | 817.8 (0.836) | 1345.5 (0.845) | 1415.4 (0.847) |
| 26 | 1031.6 (0.841) | 1080.9 (0.844) | 798.2 (0.835) | 834.4 (0.838) | 1379.8 (0.847) | 1448.5 (0.849) |
| 27 | 1055.3 (0.843) | 1103.5 (0.845) | 815.2 (0.837) | 850.5 (0.839) | 1413.7 (0.849) | 1481.1 (0.851) |
| 28 | 1078.4 (0.845) | 1125.3 (0.847) | 831.8 (0.838) | 866.0 (0.840) | 1446.9 (0.851) | 1512.8 (0.853) |
| 29 | 1101.0 (0.846) | 1146.7 (0.848) | 847.8 (0.840) | 881.1 (0.841) | 1479.5 (0.853) | 1544.1 (0.854) |
| 30 | 1122.8 (0.848) | 1167.5 (0.850) | 863.3 (0.841) | 895.7 (0.843) | 1511.2 (0.854) | 1574.6 (0.856) |
| 31 | 1144.0 (0.849) | 1187.5 (0.851) | 878.3 (0.842) | 909.8 (0.844) | 1542.5 (0.856) | 1604.5 (0.858) |

tt: extracted / schematic 0.782 to 0.851
ss: extracted / schematic 0.773 to 0.844
ff: extracted / schematic 0.784 to 0.858

## Block ports

Each block's ports in the order of its subcircuit. Logic inputs are 1.8 V
CMOS, high = on. A current "sunk" is drawn by zarin_bias out of a
diode-connected PMOS (source at vdd) in the block that uses it.

| block | ports | what they carry |
|---|---|---|
| zarin_top | vdd vss bias_en ref clk_out fb up_late dn_late lo hi b0..b4 p0..p3 n0..n4 mmd_rst cp_en park parkb vctr vc | bias_en: bias, V-to-I and ladder on. ref: the 25 MHz pin as the crystal oscillator's squarer drives it, reaching the detector through a kit clkbuf_2 (review M4). clk_out: the output clock. fb: the divider's output. up_late, dn_late: the detector's lock-window samplers. lo, hi: the window comparators. From the logic: band b4..b0, divider p3..p0 (N = 16 + p), pump n4..n0 (= N), mmd_rst, cp_en, park and parkb. vctr, vc: the filter's nodes, out for probing |
| zarin_bias | vdd vss en park ib_v2i ib_amp ib_cmp ib_d2s iu idac | en low: every branch off, every output sinks nothing, supply under 1 µA. park high (start-up and park): the gate line's filter bypassed and its boost on (review L7); low with the loop closed. ib_v2i 20 µA, ib_amp 10 µA, ib_cmp 20 µA (10 µA to each comparator), ib_d2s 40 µA, sunk, from a beta multiplier (they follow 1/R²). iu: 3 µA sunk, a VDD/R current (review R7). idac: a voltage, the band iDAC's filtered gate line (pole about 10 kHz at tt), at vdd with en low |
| zarin_pfd | vdd vss ref fb up upb dn dnb up_late dn_late | ref, fb: rising edges compared. up (upb low) from a REF edge until reset, high while REF leads; dn (dnb low) the same from FB. up_late: UP sampled τ after REF, held to the next REF edge; dn_late: DN sampled τ after FB (review R2) |
| zarin_cp | vdd vss en up upb dn dnb n0..n4 iu ib_amp vctr | en low: no current into vctr whatever the switches, the mirrors still biased. up (upb low) steers the source current into vctr, else into the dummy branch; dn (dnb low) the sink current likewise. n4..n0: Icp = N × Iu. iu 3 µA and ib_amp 10 µA sunk. vctr: to the filter |
| zarin_lpf | vctr vc vss | vctr: the pump's output and the V-to-I's input. vc: the R–C node, parked by the ladder |
| zarin_vco | vdd vss en vctr ib_v2i idac ib_d2s b0..b4 ck | en: the V-to-I's. ck: the D2S's output |
| zarin_v2i | vdd vss en vctr ib_v2i vbp_vi | en low: the resistor's foot open, vbp_vi at vdd, no output current. ib_v2i: 20 µA sunk. vbp_vi: a voltage, the gate of the ring tails' V2I devices |
| zarin_ring | vdd vss vbp_vi idac b0..b4 op on | b_k high = band bit on. op, on: the ring's outputs, each swinging about 0..0.85 V |
| zarin_d2s | vdd vss inp inn ib_d2s out | out high when inp > inn; ib_d2s: 40 µA sunk |
| zarin_mmd | vdd vss fin p0..p3 rst fo | fin: rail-to-rail, from the D2S. N = 16 + p0 + 2 p1 + 4 p2 + 8 p3. rst high holds every cell (a = 0, e = 0); the chain restarts after it falls. fo: the feedback clock, one rising edge every N fin cycles, a fin rising edge and four cells' ripple late; high for 8 + 4 p2 + 2 p1 + p0 fin cycles (duty 50 % at N = 16, 48 % at 31, 33 % at 24, the least) |
| zarin_div23 | vdd vss fin modin p rst fo modout | every state change on fin's rising edge. modin: the next (slower) cell's modout; the last cell ties it high. p high: one more fin cycle once a division cycle. rst high: held in a static state. fo: fin / 2 (or / 3 once a cycle), high for one fin cycle, the next cell's clock. modout: high for one fin cycle, to the previous cell's modin |
| zarin_obuf | vdd vss in out | in: from the D2S, about 8 fF. out: the same clock, not inverted, into 100 fF |
| zarin_ladder | vdd vss en park parkb vctr vc vl vm vh | en low: no current, the taps at vss. park high (parkb low): vm to vctr and to vc (review R4). vl, vm, vh: 0.35, 0.48 and 0.62 vdd |
| zarin_cmp_lo | vdd vss inp inn ib_cmp out | in the loop inp = vl, inn = vctr: out high when Vctr is below VL beyond the hysteresis. ib_cmp: shared with zarin_cmp_hi, 10 µA into each one's diode |
| zarin_cmp_hi | vdd vss inp inn ib_cmp out | in the loop inp = vctr, inn = vh: out high when Vctr is above VH beyond the hysteresis |

## Blocks at the corners (schematic, the ring extracted)

From the model bench's own measurement in CI (its params.npz at each corner,
decks of bench/blocks.py and bench/osc.py) unless a design run is named.

| block | figure | tt | ss | ff | budget (architecture) | run |
|---|---|---|---|---|---|---|
| zarin_bias | start-up from en | 0.54 µs | 0.75 µs (85 °C), 0.73 µs (-40 °C) | 0.38 µs (85 °C) | ≤ 1 µs | `sim bias --at temp=` on the final bias, 2026-12-21 |
| | ring tail current within 2 % after en | 0.594 µs | 0.794 µs | 0.448 µs | within the sequencer's wait, W = 40 REF cycles, 1.60 µs | CI, model bench |
| | own power, park high | 0.216 mW | 0.175 mW (85 °C) | 0.271 mW at -40 °C, 0.281 mW at 85 °C (first cut 0.309, 0.318) | ≤ 0.3 mW | `sim bias --at temp=` on the final bias |
| | iDAC gate-line filter pole; settling while bypassed | 9.1 kHz; 0.56 µs | 7.2 kHz; 0.79 µs | 11.3 kHz (85 °C); 0.41 µs | ≤ 50 kHz | `sim bias` on the final bias |
| zarin_pfd | reset pulse | 627.2 ps | 847.8 ps | 467.7 ps | 0.4–1.0 ns | CI of 7d125a6, model bench |
| | lock window τ − t_rst | 1.876 ns | 2.311 ns (2.227 at -40 °C) | 1.493 ns (missed; 1.572 at 85 °C; bench pfd reads 3.31, the samplers' race) | 1.5–3 ns | CI of 7d125a6, model bench; `sim pfd` at ff on 8abbc2e |
| | skew (DN less UP) | -4.85 ps | -6.27 ps | -4.26 ps | ≤ 20 ps | CI of 7d125a6, model bench |
| zarin_cp | up / down current at VM, N = 31 | 91.40 / 91.31 µA | 74.38 / 74.19 µA | 114.53 / 114.58 µA | N × Iu | CI of 7d125a6, model bench |
| | charge a cycle at lock, N = 16 / 31 | -0.452 / -0.218 fC | +0.252 / +1.184 fC | -1.107 / -1.459 fC | ≤ 20 ps of static phase | CI of 7d125a6, model bench |
| | idle leakage | 0.071 pA | -0.302 pA | 0.076 pA | ≤ 5 nA | CI of 7d125a6, model bench |
| zarin_lpf | R, C, Cx as simulated | 15.94 kΩ, 45.46 pF, 3.008 pF | 18.60 kΩ, 51.00 pF, 3.371 pF | 13.31 kΩ, 40.20 pF, 2.664 pF | 15–20 kΩ, 40–50 pF, 3 pF | CI, model bench |
| zarin_mmd | delay, VCO edge to FB edge | 480.5 ps | 606.1 ps | 386.2 ps | | CI, model bench |
| zarin_ladder | park: vc and Vctr within ±10 mV of the vm tap from a rail (XMn1 in lvt) | 0.561, 0.447 µs | 0.736, 0.596 µs (1.061, 1.183 at 1.71 V, -40 °C) | 0.423, 0.397 µs | within ±10 mV in ≤ 2 µs; W = 1.60 µs is 35 % over the slowest | `sim park` on cc9479c, 2026-12-23 |
| zarin_cmp_lo, _hi | trip points VL, VH at the corner's temperature | 0.6149, 1.1318 V | 0.5827, 1.0757 V | 0.6481, 1.1883 V | 0.35, 0.62 VDD | CI of 7d125a6, osc bench |
| | hysteresis lo, hi | 30.7, 32.8 mV | 32.8, 33.0 mV | 26.5, 33.5 mV | 20–40 mV | CI of 7d125a6, osc bench |
| | zarin_cmp_lo delay, step 50 mV past the tap, rise / fall | 16.97 / 19.05 ns | 19.16 / 21.35 ns (18.22 / 26.87 at 1.71 V, -40 °C) | 13.97 / 15.88 ns | within a REF period; deaf to 25 MHz ripple (no toggles) | `sim cmp` on dcaef31, 2026-12-23 |
| zarin_v2i | Gm spread over [VL − 0.1, VH + 0.1], -40 / corner / 85 °C | 0.78 / 0.64 / 0.83 % | 5.04 / 0.97 (85 °C) % | 0.88 (-40 °C) / 0.75 % | ±15 % | CI, model bench (v2i_gm) |
| zarin_ring (extracted) | f_0(VL), f_31(VH) at the corner's temperature | 196.4, 1187.5 MHz | 160.6, 936.1 MHz | 263.4, 1588.8 MHz | ≤ 365, ≥ 850 MHz at both temperature ends | CI, osc bench |
| | least overlap of adjacent bands | 50.84 % | 51.86 % | 49.52 % | ≥ 20 % | CI, osc bench |
| | Kvco over the bands | 84.1–164.7 MHz/V | 67.2–138.8 MHz/V | 112.5–206.7 MHz/V | 80–250 MHz/V | CI, osc bench |
| | largest band step (band 0) | 21.3 % | 20.5 % | 21.4 % | ≤ 5 % of f (missed) | CI, osc bench |
| | band 0 at Vctr = 0 (floor unit) | 140.8 MHz | 116.1 MHz | 192.9 MHz | runs | CI, osc bench |
| | supply pushing at the band holding 775 MHz | 497.3 MHz/V (band 16) | 679.6 MHz/V (band 23) | 414.7 MHz/V (band 9) | (printed, review L7) | CI, osc bench |
| | V-to-I + ring + D2S power at 775 MHz | 11.55 mW | | | ring ≤ 12 mW | `sim tuning`, 2026-12-22 |
| zarin_d2s | duty | 47.5–50 % at tt, ss, ff | | | 45–55 % | `sim d2s` at each corner |

The osc bench's figures at both temperature ends are in the rows' table
above. The output buffer was not re-run at the corners in this issue: its
first-cut figures at tt stand (edges 91 and 73 ps into 100 fF). The divider
has its own section below.

## The corners' crossings (make crossings)

Each block's shortest bench once at ss, 1.71 V, -40 °C; at ff, 1.71 V, 85 °C;
at ss with res and cap low; and at ff with res and cap high (configuration
tests/cases/crossings/zarin_crossings.toml). The table, block by crossing with
each block's budget figure, is doc/crossings.md, written by
doc/crossings_table.py from the run it names (`make crossings CROSS_JOBS=5`
of 2b82b72, 2026-12-23, with zarin_pfd rerun at the four crossings on
8abbc2e). Every block works at every crossing. One budget is missed there:
the ring's Kvco at ss, -40 °C and at ss with res and cap low (kvco_plan in
signoff/pending). The pump's charge at lock at the crossings is in
doc/failures/pump-charge-at-lock.md (budget_pump_charge).

## The divider (zarin_div23, zarin_mmd)

Budget (architecture): the first cell divides right at 1.1 × band 31 at
Vctr = VDD at that corner. With this issue's ring (steered band legs,
section The band legs of review M1), band 31 at Vctr = VDD at ff reaches
1696, 1705 and 1655 MHz at -40, 27 and 85 °C (scratch VCO deck, final
leaves), so 1.1 × is 1.88 GHz at most. `bench/div.sp` now checks 2.2 GHz
(1.1 × 2.0 GHz) beside 775 MHz and 1.5 GHz, N = 31 and 16 each, with the
restart. The cell is unchanged: it passes at 2.2 GHz at ff at both
temperature ends, and its N = 31 limit there is 3.1-3.2 GHz.

**Bench div** (`signoff sim signoff/zarin.toml div --corner tt,ss,ff` and
`... div --corner ff --at temp=85`, design runs of 2026-12-21 and
2026-12-22 on the netlists of 45a52aa; 3.5 minutes a corner before the
change, 7 after). The figures the bench had before are beside, from the same
commands on the four-divider bench; they move by the shared time steps only
(at most 0.4 ps, 0.03 fF and 0.0001 mW):

| figure | tt 27 °C | ss 85 °C | ff -40 °C | ff 85 °C |
|---|---|---|---|---|
| div_n31 / div_n16 ratio at 775 MHz, 1.5 GHz | 31 / 16, 31 / 16 | 31 / 16, 31 / 16 | 31 / 16, 31 / 16 | 31 / 16, 31 / 16 |
| **div_n31_at2200_ratio / div_n16_at2200_ratio** | 31 / 16 | 32 / 16 (the ring does not reach it at ss) | **31 / 16** | **31 / 16** |
| power_mw (775 MHz, N = 31), before → after | 0.15071 → 0.15069 | 0.13977 → 0.13976 | 0.15973 → 0.15982 | 0.17738 → 0.17736 |
| **power_at2200_mw** (N = 31) | 0.4226 | 0.3839 | **0.4503** | **0.4957** |
| fo_rise_ps, before → after | 94.48 → 94.31 | 115.87 → 115.60 | 77.95 → 77.60 | 84.47 → 84.44 |
| fin_cin_ff, before → after | 12.813 → 12.787 | 12.632 → 12.613 | 12.971 → 12.945 | 13.469 → 13.445 |
| restart_cycles; div_delay_ps (775 MHz), before → after | 1; 495.4 → 495.5 | 1; 629.4 → 629.5 | 1; 403.5 → 403.9 | 1; 417.0 → 417.2 |
| restart_cycles_at1500; div_delay_at1500_ps, before → after | 1; 495.3 → 495.2 | 1; 629.1 → 629.1 | 1; 403.5 → 403.5 | 1; 417.1 → 417.1 |
| **restart_cycles_at2200; div_delay_at2200_ps** | 1; 494.8 | 1; 635.8 | **1; 403.6** | **1; 416.9** |
| div_n31_at775_restart_ratio, _at1500_ (unchanged) | 30.998, 30.997 | 30.997, 30.996 | 30.999, 30.997 | 30.998, 30.995 |
| **div_n31_at2200_restart_ratio, div_n16_at2200_restart_ratio** | 30.997, 15.996 | 31.979, 15.980 | **30.996, 15.997** | **30.994, 15.995** |

At 1.5 and 2.2 GHz the restart's edge count is now taken against the
775 MHz delay (the count that leaves a delay nearest it), since the delay
(about 630 ps at ss) can exceed a fin period; the 1.5 GHz figures are the
same as before. Bold: the figures that stand for the budget at ff.

**Highest input frequency** (a scratch sweep in `build/`, not committed,
design runs of 2026-12-21 and 2026-12-22): each deck the header of
`signoff sim signoff/zarin.toml div --corner C`'s run.sp with `.temp` set,
two zarin_mmd (N = 31 and 16, 20 fF on fo, own supply ammeters) on one
rail-to-rail fin with 50 ps edges as bench div drives it, one ngspice run a
frequency, time step T/60 (T/120 at 3.1 and 3.2 GHz, ff, -40 °C gave the same
counts). rst falls at 2 ns, then the chain is reset in mid-count three times
for 10.3 ns and released 0.5, 0.25 and 0.75 fin periods before a fin rising
edge. A frequency passes when, after the start and each release, every fo
period but the first is exactly N fin periods, the second fo edge falls on
fin edge k + N with k = 1 or 2 (the restart takes the first or second fin
edge after the release, fin edges counted against the steady delay at
1 GHz) and no fo edge comes in reset. N = 31 was run at every 100 MHz from
1.5 GHz to 100 MHz above its limit (and at 1.0 GHz); N = 16 at the same
points and at 3.0-5.0 GHz where N = 31 fails. Power: the divider's supply
over two fo periods at that frequency (the fin source's charging of the first
cell's clock gates is the D2S's: about 13 fF × VDD² × f, 0.10 mW at 2.2 GHz
and 1.89 V, estimate). Every run had signoff's ngspice start-up settings
(HSPICE-compatible parsing, no model check; bench/deck.py writes the same
.spiceinit): a first pass without them gave the same figures to 0.1 ps away
from the limits but moved two limits by 100 MHz (ff, 27 °C: 3.1 GHz; ss,
85 °C: 2.1 GHz), so all 164 runs were made again with them.

| corner | temp (°C) | N = 31: highest passing (first failing), GHz; power there | N = 16: highest passing (first failing), GHz; power there | band 31 at Vctr = VDD (MHz); 1.1 × it | N = 31 limit over 1.1 × band 31 |
|---|---|---|---|---|---|
| tt | -40 | 2.5 (2.6); 0.460 mW | ≥ 5.0 (the sweep's top); 0.882 mW | 1263.6; 1390 | 1.80 × |
| tt | 27 | 2.6 (2.7); 0.498 mW | ≥ 5.0; 0.912 mW | 1302.3; 1433 | 1.81 × |
| tt | 85 | 2.6 (2.7); 0.516 mW | ≥ 5.0; 0.942 mW | 1315.9; 1447 | 1.80 × |
| ss | -40 | 1.9 (2.0); 0.314 mW | 4.7 (4.8); 0.689 mW | 946.6; 1041 | 1.82 × |
| ss | 27 | 2.0 (2.1); 0.343 mW | ≥ 5.0; 0.721 mW | 1020.9; 1123 | 1.78 × |
| ss | 85 | 2.0 (2.1); 0.355 mW | 4.9 (5.0); 0.740 mW | 1054.2; 1160 | 1.72 × |
| ff | -40 | **3.1 (3.2)**; 0.631 mW | ≥ 5.0; 1.027 mW | 1695.7; 1865 | 1.66 × |
| ff | 27 | **3.2 (3.3)**; 0.683 mW | ≥ 5.0; 1.073 mW | 1710.4; 1881 | 1.70 × |
| ff | 85 | **3.2 (3.3)**; 0.716 mW | ≥ 5.0; 1.120 mW | 1663.2; 1830 | 1.75 × |

At ff the N = 31 limit is 0.9-1.0 GHz (41-45 %) above the bench's 2.2 GHz
and 1.66-1.75 × today's 1.1 × band 31 at Vctr = VDD; a redone plan that
keeps band 31 at VDD at ff under about 2.8 GHz (3.1 GHz / 1.1) keeps the
budget, and the bench's frequency stands for it up to 2.0 GHz. The limit is
N = 31's: past it the first cell divides by 3 twice a period (the count is
N + 1; seen on the first cell's output at 3.2 GHz at ff, -40 °C, 2.7 GHz at
tt, 27 °C and 2.2 GHz at ss, 85 °C), the modulus loop through cell 1's
modout that the cell names its critical path; at N = 16 (every p low) no
cell swallows a cycle, and it divides right far above it. Band 31 at Vctr = VDD comes from a scratch
oscillator deck of the VCO (V-to-I, ring, D2S, fed by zarin_bias as
bench/tuning.sp feeds it; band 31, 10 periods after 6 ns from `.ic`; design
runs of 2026-12-22 on the same netlists): the same deck at VH reads 0.5-0.9 %
below the osc bench's f_31(VH) in CI, so it is good to about 1 %. That
column is the first cut's ring (the divider's runs were made on the
netlists of 45a52aa); with the steered band legs band 31 at Vctr = VDD at ff
reads 1696, 1705 and 1655 MHz (above), within 1 % of it, and the budget
holds the same way.

**Restart**: at every passing point the restart took fin edge 1 or 2 after
the release. A release inside the first cell's setup window (about 0.15 ns
before a fin rising edge, where the outcome turns from edge 1 to edge 2)
makes the first fo edge late with the count right: up to 0.43 ns at tt,
-40 °C (1.7 GHz, release 0.147 ns before the edge), 0.11 ns at ff and
0.15 ns at ss among the passing points run
(doc/failures/div23-restart-first-edge-late.md). The loop releases mmd_rst
on a REF edge with the ring not yet locked to it, so
some closings land in that window; the late edge is a start phase error of
under half a nanosecond against the 1.5-3 ns lock window (zarin_pfd above).

Not run: the D2S's own output as fin (the bench's ideal 50 ps edges stand in),
N other than 16 and 31, and the divider's layout (not drawn).

## The logic's flow (bench flow)

The stock OpenROAD flow scripts on flow/config.mk (sky130hd, repair at the
kit's ss 100 °C 1.60 V and ff -40 °C 1.95 V cells, hold margin 0.1 ns), then
the routed design timed one corner at a time with the SDC's 5 % derates and
propagated clocks (REF and FB at 40 ns, asynchronous to each other). Release
run of 8e2fee9 (flow), the RTL with review M9's LOL arming flop; the first
run, `signoff sim` of flow at 7c13473 before that flop, gave 1,068 cells,
7.045 / 0.113 ns and 0.441 mW.

| figure | value |
|---|---|
| die | 142.36 × 142.36 µm (20,266 µm²), core utilisation 55 % |
| cells (no fill, tap or decap) | 1,044, 11,698 µm² |
| setup slack, slow / fast | 6.777 / 8.781 ns (slow: the bus's combinational read, addr to rdata, against the 5 ns output delay) |
| hold slack, slow / fast | 0.408 / 0.140 ns |
| route DRC, antenna nets | 0, 0 (the router's and the antenna check's reports) |
| power at tt, 25 MHz, locked | 0.447 mW (architecture's budget 0.5 mW, the project's row logic_power) |
| bench wall time | 776 s beside the other sixteen runs (about 230 s alone, at 7c13473) |

The power is OpenSTA's on the tt Liberty, with the extraction's parasitics,
and every cell pin's activity (3,755 pins) from a VCD of the routed netlist
in Icarus with the kit's functional cell models over 500 locked REF cycles:
FB is REF delayed 0.3 ns, the comparators and the detector's late flags low,
N = 31, the search skipped by the start band register. That run's outputs
equal the RTL's at every REF cycle from reset. The models have no gate
delays, so glitch power is not counted.

## Known misses and open points

Each stands in `signoff/pending` with its figure, and has its note in
`doc/failures/` where it is a design failure. Every row of the
specification is met on the extracted ring (section Every row); these are
the architecture's block budgets and the benches' time.

- **The benches' time** (project row budget_bench_time): the runs of
  signoff/zarin.toml cost about 300 core-minutes (the model bench 42-50 a
  corner, the loop about 30, an osc run about 6), so CI takes about 38
  minutes at best on 8 cores, over the architecture's aim of 30. With every
  run started at once and the osc's at nice 10, the release run of 70b8246
  took 1979 s for its spec group (2541 s in that of 8e2fee9); the final CI
  run: README, section CI. The loop bench shares the cores with the model
  (1630-1792 s a corner in the release run of 70b8246, budget 20 minutes)
  and the osc runs fill idle cores (1908-1975 s, budget 10 minutes a point):
  both missed as budgets, by the schedule
  (doc/failures/ci-over-45-minutes.md).
- **V-to-I, bias and iDAC line together at ss** (budget_v2i_noise): 8.65 ps
  against 4 (release run of 70b8246, model at ss). The V-to-I's own share is
  2.65 ps (14.59 with the first cut). The iDAC line gives 8.09 ps (6.82 on
  the first drawn ring, 5.52 before the layout), most of it from the filter
  resistor Rf; a larger Cf for the same pole needs more
  park boost than the bias's start and power budgets leave (section Jitter by
  source).
- **Ring 1/f³ corner** (budget_ring_flicker): 1148 kHz at ss against 200 kHz
  (release run of 70b8246, model); the ring's L(1 MHz) meets its budget
  (-100.4 dBc/Hz). The cells' NMOS latch carries 84 % of the ring's flicker
  at ss; a latch of twice W and L gave 268 kHz at ss but lost the band
  plan's top (735 MHz at ss, -40 °C), three attempts on copies
  (doc/failures/ring-flicker-corner.md).
- **Band step** (budget_band_step): 17.2 to 27.7 % of f at band 0 across the
  nine points (release run of 8e2fee9, osc), against 5 %: with the band plan held at both
  temperature ends one corner spans about 4×, and a binary iDAC steps
  linearly in current (doc/failures/ring-band-step.md). The hop error stays
  within its row (ramp_err_ns 12.18 ns at ss against 25).
- **Pump charge at lock at ff and in the cold** (budget_pump_charge): 27.59
  ps of static phase at ff, N = 31 (release run of 70b8246, model at ff) and
  21.5 / 29.2 ps at N = 16 / 31 at ss, 1.71 V, -40 °C (q_lock deck), against
  the 20 ps share; the loop's static phase error is met at every corner
  (section Every row). The charge follows the lag of zarin_pfd's complement
  outputs behind up and dn. Complements through stages alike the true
  path's with a 2 kΩ lag met the share at every corner and crossing in the
  q_lock deck but gave the loop a low-gain stretch near +80 ps at ss, and
  were withdrawn (doc/failures/pump-charge-at-lock.md).
- **The detector's lock-window samplers** (pfd_sampler_race): their 7474-form
  flip-flops can change their output at their own clock's falling edge at
  some leads (seen at ff, 1.71 V, 85 °C on the earlier detector and on
  intermediate versions of the mend); bench pfd reads one clean rise at
  every corner and crossing on 8abbc2e (doc/failures/crossing-pfd.md).
- **The pump's start** (no budget): with the pump's larger unit devices its
  current is within 1 % of its final value 3.84 µs after the bias starts
  at tt and 4.60 µs at ss, -40 °C (1.12 and 1.36 µs before; a design run of
  the pump with zarin_bias). That is later than the park wait (1.60 µs), so
  with a start band in register 3 the loop closes on a pump still rising; a
  cold start's band search ends after it (doc/failures/mismatch-pump-reference.md).
- **The model's table below VL − 0.2 V**: the oscillator table has no point
  between 0 V and VL − 0.2 V, where the ring is flat to about 0.3 V; a model
  lock point there (ff, N = 16 with the table doubled: 0.117 V) sits at the
  wrong Vctr and Kvco (doc/failures/model-noband-ff-lock.md).
- **Kvco and crossover under the loop plan at ss** (kvco_plan): Kvco down to
  60.50, 64.20 and 66.43 MHz/V at ss at -40, 27 and 85 °C (plan 80-250),
  band 31 each and low across the whole window, and the crossover at ss
  0.562 MHz (plan at least 0.6; release run of 70b8246, osc and model). At
  band 31's 1.1 mA a tail the ring gains 0.47 of band 0's MHz per µA, and
  Kvco spans 3.42× over bands, corners and temperatures against the plan's
  3.125×, so no common gain fits; the V-to-I's gain × 1.2 gave 71.49 MHz/V
  at ss, -40 °C and about 0.66 MHz of crossover (estimate), not taken until
  the model bench judges it (doc/failures/kvco-plan-ss.md). The loop's rows
  that Kvco feeds are met at every corner (section Every row).
- **Supply pushing** (printed, no budget): 679.6 MHz/V at ss, 85 °C at
  band 23 on the extracted ring (719.6 at band 21 before the layout, 543.7
  with the first cut's legs; CI, osc); why it rose with the steered legs was
  not traced.
- **Not run on the extracted ring**: band 31 at Vctr = VDD at ff and
  the D2S's duty there, and the block benches of the D2S and divider
  (section The divider), which were run on the schematic before the layout.

## Plots

Each made by its generator beside it from the release run of 8e2fee9 (its
run folder build/signoff/zarin/spec, the extracted ring) unless said:

- `layout_ring.png` (`plot_layout.py`, KLayout through `$PYTHON_EXE`): the
  ring core's GDS as `layout/zarin_ring.py` writes it, in the kit's layer
  colours.
- `tuning_tt.png` (`plot_tuning.py`, `make tuning`): every band at VL, VM
  and VH and band 0 at Vctr = 0 at tt, the tuning bench on the extracted
  ring (`signoff sim` of tuning at 8e2fee9).
- `bands_corners.png` (`plot_bands.py`): every band from f(VL) to f(VH) at
  tt 27 °C, ss 85 °C and ff -40 °C, from the osc bench's command.log of each.
- `lock_tt.png` (`plot_lock.py`): θ and Vctr of the settling run from the
  closing at VM through LOCK, the judged part and the 2 ns step, with θ over
  transistor runs A and B beside it, the loop bench at tt (lock.csv,
  tran.csv and command.log); `make loop` makes it anew from its own run.
- `step_tt.png` (`plot_step.py`): the model's step response over the
  settling run's at tt, from the same closing, the loop bench (step.csv,
  command.log).
- `phase_noise_ss.png` (`plot_phase_noise.py`): phase noise by source at
  ss, each source through its loop transfer and the free-running ring, with
  each source's jitter integrated from the file in the legend (total
  11.16 ps), from the model bench's jitter run at ss (jitter_spectra.csv).
- `cold_start_tt.png` (`plot_cold_start.py`): a cold start of the model with
  the band search at N = 31 (search 16, 8, 12, 14, 15, 16, 15; closed at
  band 15, LOCK 18.62 µs after EN), the RTL against the model fed by the
  model bench's measured figures at tt (its params.npz).

## Design review: tests and results

Every finding of the design review, grouped by what it touches, with the
test or run that covers it, its result and the run that made it; the short
form, one row a finding with its severity, is the review table. Runs are
named as at the top of this datasheet; *(0fdc18a)* after a logic case is
`signoff sim signoff/zarin.toml logic` at 0fdc18a (cases 23, failures 0,
2026-12-22). An unmet result stands in the pending list under its key.

**The logic** (the logic's description has each rule and its cases):

- **R1** (FB aliased through a REF synchroniser): cases search_fb_24_25_26
  (FB held at 24, 25, 26 MHz counts 30-31, 32, 33-34 over 32 cycles and 61,
  64, 67 over 64; the search ends at 31, 31, 0: the logic's description,
  section FB counter), cold_start_every_n and drift_hops_up/down, no false
  slip in lock or at a hop: passed (0fdc18a).
- **R2** (the lock detector's inputs): the lock window τ − t_rst 2.20,
  2.92, 1.57 ns at tt, ss, ff (`sim pfd`, the ff miss of the first cut
  repaired: failure note "zarin_pfd: lock window 1.48 ns at ff, and an
  inverter chain cannot centre it") and 2.069, 2.543, 1.603 ns as the model
  bench measures it (CI); standing_error_5ns keeps LOCK low (0fdc18a); the
  planted fault lock_count_16 (LOCK after 16 cycles) fails 5 cases on a copy
  of 0fdc18a and was caught in CI's faults group (6 of 6).
- **R3** (tracking live at closure): closure_no_hop and cold_start_every_n
  passed (0fdc18a); in the model with the RTL every N = 16..31 at tt, ss and
  ff locked with no band move between closing and LOCK, 48 cold starts
  (CI run of c1c2483, model bench).
- **R8** (the end bands): no_band_reaches passed (0fdc18a); the model's
  cold starts lock at every N and corner (row lock_time, section Every row).
- **R9** (REF lost in lock): band 0 runs at Vctr = 0 at 140.8, 116.1 and
  192.9 MHz at tt, ss, ff (CI, osc; 160.1, 137.1, 215.6 MHz on the first-cut
  schematic, CI run of c1c2483); ref_loss_in_lock passed (0fdc18a).
- **Second review, case 1** (EN with REF stopped): en_without_ref (REF
  stops, then EN falls; EN falls, then REF stops two edges later) and
  en_rst_every_state passed (0fdc18a): bias_en, cp_en and LOCK fall with no
  REF edge. The planted fault en_without_ref (EN through a REF flop) fails 4
  cases on a copy of 0fdc18a; caught in CI's faults group.
- **Second review, case 2** (a short loss in band 0): ref_loss_in_band0
  passed (0fdc18a): LOCK returns, RANGE_ERR stays clear. The planted fault
  range_err_after_ref_loss no longer fails that case (the missing-edge
  check's release restarts the blanking, review N2) but fails
  ref_loss_in_lock and the four ref_gap cases on a copy of 0fdc18a; caught
  in CI's faults group.
- **M5** (the sequencer's wait): W = 40 REF cycles (1.60 µs), 48 % over the
  park at ss (1.077 µs to ±10 mV, CI, model bench); with review N1's vcas
  sink the ring's current settles 1.12 µs after en at ss, 85 °C, 43 % to
  spare (bias deck, a design run; pending found_architecture_wait notes the
  architecture's older figure).
- **M10** (LOCK one cycle late after a write of N): lock_falls_with_the_loop
  (port and status bit 0, 1 ns after the edge, writes of 16 and 31, refused
  writes of 40 and 15, EN low) passed (0fdc18a); it fails on the RTL before
  (a design run on a copy).
- **M11** (the watchdog's latency): ref_loss_in_lock, plan values: the trip
  940 ns at N = 16 and 828 ns at N = 31 (`python3 bench/logic.py` by hand,
  2026-12-22), within the case's bound of 1.18 µs (1.25 × the first
  measurement, 941 ns); 967 and 794 ns in the model with the RTL on tt's
  figures (a design run). With LOCK high, LOCK and LOL now fall with the
  missing-edge check (N2); the trip is the restart.
- **M13** (a fast FB taken for a lost reference): the limit of 16 FB edges
  (the fastest FB, 233 MHz, puts 9.3 FB edges in a REF period);
  fast_fb_no_trip and no_band_reaches passed (0fdc18a); fast_fb_no_trip
  fails with the limit of 4 (a design run on a copy). The model bench's
  no-band cases on each corner's table halved and doubled, judged by the
  pins (review Q2): no watchdog trip and one start in every case,
  noband_fails 0 at tt, ss and ff (design runs of 2026-12-23; section The
  loop model).
- **N2** (a short loss in lock): cases ref_gap_plan, _tt, _ss and _ff (REF
  lost 0.2, 1 and 10 µs at N = 16 and 31, plan values and each corner's
  figures), ref_loss_in_lock and ref_step_25ns: passed (`python3
  bench/logic.py` by hand on 2026-12-23, cases 23, failures 0, with the
  corner figures of the release run of 70b8246, the redrawn ring's).
  LOCK low and LOL high on the second FB edge after REF's last edge, 61.3
  to 66.7 ns after it; never high on a REF edge from the loss until 64
  clean cycles after the return; a 0.2 µs loss trips no watchdog and LOCK
  is back 3.64-4.84 µs after REF returns, at the same band; 1 and 10 µs
  trip it (797-995 ns) and restart, LOCK back 18.04-18.84 µs after the
  return. The RTL before fails ref_loss_in_lock and the ref_gap cases (a
  copy). The corner figures are written by
  tests/logic/make_corner_figures.py from the model bench's measured
  figures at each corner's own temperature.

**The band plan and the ring:**

- **R6, L6** (the band plan against the extracted ring and the temperature
  ends): on the extracted ring f_31(VH) at least 867.9 MHz (ss, -40 °C) and
  f_0(VL) at most 299.2 MHz (ff, 85 °C) at all nine points (CI, osc); the
  ring's own row f_top 875.0 MHz at ss, -40 °C after review N1's redesign
  (CI run of b20732b). The first drawing missed 850 MHz at ss, -40 °C
  (770.3 MHz, tuning bench), fixed by shorter metal 1 and a 10-finger LSB
  with a 28-finger floor (section The ring core's layout, where every band
  stands against the schematic). On the schematic with its wire loads:
  909.1 and 350.6 MHz with the first cut's legs (CI run of c1c2483), 897.8
  and 332.3 MHz with the steered legs (CI before the layout).
- **R7** (band step and span apart with temperature): row band_overlap at
  least 49.52 % at every corner and temperature (CI, osc; 52.5 % or more on
  the first-cut schematic, CI run of c1c2483).
- **L3** (the V-to-I without gain at the window's bottom in the cold): a
  low-Vt follower with a level-shift follower driving the output device and
  self-biased cascodes (failure note "v2i: low-Vt follower fixed the bottom,
  then the cascode starved XM2 at ss, -40 C"); Gm spread 0.64 to 5.04 % at
  every corner and temperature end (CI, model bench), within ±15 %.
- **M1** (floating nodes in the off band legs): the steered legs (section The
  band legs of review M1). The VCO alone at ss drifts 0.00339 %/µs at reltol
  1e-3 and 0.0034 at 1e-4 (`sim loop --corner ss`, 2026-12-21), -0.00256,
  0.00351, -0.01277 %/µs at tt, ss, ff in CI against 0.148, 0.148, 0.039
  with the first cut's legs (CI run of db9c862); static phase error at ss
  52.99 ps (CI run of b20732b) where the first cut read 195 ps. A hop's kick
  on the filtered line was 24 µV on the schematic (a scratch hop deck);
  on the extracted ring it is 269-347 µV, over 0.1 % of f (pending
  budget_hop_line_kick).
- **N1** (a band hop starving the ring): the vcas sink and sized bit
  drivers (section Band hops in lock). Rows hop_phase and hop_settling
  (model bench, CI): the largest loss 0.591, 0.865 and 0.508 ns at tt, ss,
  ff, every hop left under 1 % of its step 100 ns on (CI run of 7e30cf6,
  the osc bench's hop runs then, the same decks), where the first steered
  ring lost 58.96 ns (15 → 16 at ss, -40 °C). Run C hops one band in lock
  with no slip, 31 output cycles in every FB period: θ peaks 6.33, -6.83,
  -7.11 ns at tt, ss, ff against the model's 6.01, -5.84, -6.16 (CI runs of
  3a8051f and b20732b); ramp at ss 12.184 ns with the measured hits (12.181
  instant). The iDAC line's kick stays pending (budget_hop_line_kick).

**Noise:**

- **R5, M3** (the jitter budget at the nominal bandwidth; the V-to-I's output
  mirror): row jitter at ss 11.16 ps (CI run of b20732b), 10.01 ps before
  review N1 with the ring 5.90 and the V-to-I 2.65 ps (CI; section Jitter by
  source), against 16.73 ps with the first-cut V-to-I, its share 14.59 ps
  (CI run of db9c862). The table's reading at -40 °C that took the
  degenerated mirror out was the bench reading periods at ck's scattered
  edges (failure note "osc: the model bench's table read a settled ring as
  drifting"). The ring's L(1 MHz) -100.4 dBc/Hz meets its budget; its 1/f³
  corner, 1148 kHz at ss, does not (release run of 70b8246; pending
  budget_ring_flicker).
- **L7** (the iDAC reference line): the filter's pole 9.1, 7.2, 11.3 kHz at
  tt, ss, ff (`sim bias` on the final bias); the jitter names the line as
  its own source, 6.27, 8.09, 4.41 ps (release run of 70b8246); V-to-I,
  bias and line 8.65 ps at ss against 4 (pending budget_v2i_noise); supply pushing printed, 497.3,
  679.6, 414.7 MHz/V at the band holding 775 MHz (CI, osc).

**The loop bench and the model against it:**

- **R4** (lock time and park): lock_time 18.86, 19.06, 18.70 µs at tt, ss,
  ff, worst over N (CI, model; 18.42, 17.98, 18.18 µs with W = 32, CI run of
  c1c2483); park time constant 0.170, 0.244, 0.116 µs (CI, model bench).
- **L1** (a step comparison that could not fail): row model_overshoot 19.03,
  14.43, 5.29 % (CI run of b20732b; 14.15, 11.77, 4.30 % in CI). Stepping at
  2.5 µs, before the closing's transient was over, it read 79.14 % (CI run of
  170d39f; failure note "Loop bench: the step comparison at tt misses on
  overshoot and settling").
- **L2** (settling read at the end of the run): row model_settling 10.26,
  12.07, 3.85 % (CI run of b20732b); the settling run holds 3 µs after the
  step, or twice the model's predicted settling where longer. check-main's
  short run ends before the loop has settled (0.6 µs after the step); its
  log in the CI run of 170d39f showed step_settled = 0, no settling time and
  the row not measured.
- **L5** (acquisition never shown): the settling run parks at VM through the
  logic, closes at 2.165 µs and LOCK rises at 5.565, 4.805, 5.325 µs at tt,
  ss, ff (CI; plot lock_tt.png, section Plots); the whole transistor lock
  deck acquired likewise at tt and ss (section The loop).
- **L9** (the model's static offset): the model takes the measured charge a
  cycle and the skew; its static phase error 10.31, -11.34, 27.62 ps beside
  the loop's 2.39, -47.22, 33.84 ps (CI, loop bench). In the CI run of
  c1c2483 the transistor figures (-115.7 to 195.05 ps) moved with the
  solver's tolerances; review M1 traced that to the off legs' floating
  nodes and the filtered line's solver error. Pump
  charge at lock at ff 27.6 ps against its 20 ps share (pending
  budget_pump_charge).
- **L10** (closing from the model's table): the table against direct runs
  0.007, 0.018, 0.007 LSB and 0.69, 0.93, 0.24 % in gain (CI, model bench,
  table_ok); the start band from direct oscillator runs (bands 16, 23, 9);
  LOCK after closing -0.32, -1.44 and +0.20 µs off the model's prediction
  (CI, loop).
- **M4** (ideal sources): REF through zarin_top's kit clkbuf_2, the logic's
  switching outputs through kit buf_2 cells and its codes through 1 kΩ, in
  every deck the loop and lock-deck benches write; REF's path from the pin to
  the detector 142 ps at tt (settling run, a design run of 2026-12-21).
- **M6, N3** (transistor runs that measured a correction, then a start):
  runs A and B start on the transistor ring's own curve with the pump on and
  the gate line held; row locked 1 at every corner (31 cycles a FB period,
  run B correcting the right way); run A's θ drifts 1.80, 0.86, 0.77 ps a
  cycle over its spur window (under 5) and its spur is -73.66, -61.91,
  -56.92 dBc (CI runs of 3a8051f and b20732b), where it was -42.81 dBc at tt
  before (CI). The whole transistor lock deck on the final ring: static phase
  error 10.01 and -27.54 ps, spur -80.32 and -68.04 dBc at tt and ss (design
  runs on 076b60d; section The loop). Judging run B by its net Vctr move read
  the wrong sign at ff in the run of f74d5ea (failure note "Loop bench: the
  settling run's first design runs").
- **M7** (the static phase row blind to the oscillator): row
  static_phase_error as the settling run's mean θ plus the drift run's term:
  1.17 (-1.88 + 3.05), 52.99 (-41.13 - 11.85), 30.13 (21.33 + 8.80) ps (CI
  run of b20732b). With the first cut's legs the drift term was -181.89,
  -322.09, -23.93 ps (CI run of db9c862).
- **M8** (a divider deaf to mmd_rst): θ at the first FB edge after the
  closing 1.118, 1.483, 1.185 ns at tt, ss, ff (CI run of db9c862, lock.csv),
  where a divider that ignored mmd_rst would close about 27 ns off at ss.

**Cost, CI and the main command:**

- **R10, L4, M2** (the benches' cost): CI on 8 cores 38.0 minutes (CI run of
  3e60d52): the loop bench 667, 652, 820 s a corner (budget 20 minutes,
  met), the osc bench 564-731 s a point (10 minutes, missed at six), the
  model bench 1417, 1297, 1446 s (15 minutes, missed). The CI run of
  b20732b, with the hop runs, was still running at 44 minutes (pending
  budget_bench_time). Before the specification's runs the whole deck cost
  0.50-0.60 s of wall a simulated ns and CI 78 minutes (CI run of c1c2483);
  the whole deck now runs by `make lock-deck` (5538 and 5058 s at tt and
  ss, design runs on 076b60d).
- **L8** (Magic's extraction): the benches simulate the folded extraction;
  run A at tt costs 0.263 s a ns with the schematic ring, 0.256 s folded and
  2.94 s with Magic's 4,244 fingers (section The ring core's layout).
- **L12** (the README's main command): `make check-main` in CI, `make loop`
  exiting 0 with rows unmet and drawing its plot, non-zero on a broken deck:
  passed in the CI runs of 170d39f and 3e60d52.
- **M12** (CI on a fresh machine): `.ci/run` installs matplotlib with the
  rest and check-main writes its status; on a clean clone in a new virtual
  environment with an empty HOME it installed every package and check-main
  passed (CI runs of db9c862, 688fcbb and 3e60d52).

**Faults, checks and documents:**

- **L11** (a fault that reaches no bench): the band-bit swap is planted on
  zarin_vco's ring instance, which is not drawn (fault band_bits_swapped,
  against band_overlap); the pump's 16-unit leg cut (pump_leg_cut, against
  bandwidth_low) beside it. Both are registered, run with `signoff run
  --release` only, and both were caught in the release run of 70b8246
  (faults 8 of 8): band_overlap -318.26 to -299.71 % over the nine points,
  bandwidth_low 0.0004 to 0.0006 MHz over the three corners; CI does not run
  them (pending faults; doc/failures/fault-runs-stop-benches.md).
- **M9** (two checks with no part to build them): the layout's planted slip
  (a via left out of the first tile's 2-LSB leg, rebuilt from the script)
  fails the ring's LVS and is caught (faults 1 of 1, CI); reset_no_unknown
  and reset_no_unknown_gates passed (0fdc18a), no output bit x or z in
  160,944 reads of the 11 outputs on the RTL and as many on the gates; on
  the RTL before they fail in 120 and 319 of the 360 combinations (LOL at x;
  a copy). The logic's flow (section The logic's flow): setup slack 7.045 ns,
  hold 0.113 ns, DRC 0, 0.441 mW (signoff sim of flow at 7c13473).
- **N4** (the review table's place): the documents' folder is doc/, the
  review table has the four columns and a row for every finding (41),
  checked with docutils 0.19, which reports no warning, in a design check of
  its commit; the test inputs are in tests/cases/ (the nine fault patches,
  check-main's two configurations).
