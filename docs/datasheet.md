# ZARIN datasheet

ZARIN is a 400 to 775 MHz integer-N charge-pump PLL on SKY130: 25 MHz
reference, N = 16..31, 1.8 V ±5 %, -40 to 85 °C. Every analog block is in
transistors, the logic is synthesisable SystemVerilog (rtl/), and the loop
model (model/) runs edge by edge with the RTL in it. The ring core's layout is
not drawn yet.

Where each figure comes from:

- **schematic**: ngspice runs of the transistor schematics (no layout is
  extracted yet; the ring's nodes carry 15 fF wire-load estimates);
- **settling run**: bench `loop`'s run with the pump, detector, filter,
  ladder, comparators and bias as schematics and the oscillator and divider
  behavioural, fitted to that run's direct oscillator runs and divider
  figures (specification, Figures, loop); the loop's transistor runs and
  drift run are schematic;
- **model**: the loop model fed, at that corner, by the transistor figures
  that the same run measured (bench `model`), or the model beside the
  settling run in bench `loop`;
- **estimate**: a hand calculation, said so where it stands.

Runs: **CI** is the whole run of commit db9c862 on 2026-12-21 (`bash
.ci/run` on a clean clone in a new virtual environment with an empty HOME;
`signoff run signoff/zarin.toml` in it; 2094 s, SIGNOFF OPEN), each figure
from the named bench's command.log at that corner (and temperature, for osc).
Its osc, model and logic figures are those of the whole run of f74d5ea
before it, figure for figure (every `name = number` line of their
command.logs but the times compared); its loop figures are its own.
`sim B --corner C` is a design run `signoff sim signoff/zarin.toml B
--corner C` on the same netlists.

## Every row of the specification at tt, ss and ff

| row | limit | tt | ss | ff | source | run |
|---|---|---|---|---|---|---|
| locked: the settling run's judged 2 µs (775 MHz within 0.1 %, \|θ\| ≤ 1 ns) and both transistor runs (31 output cycles a FB period, run B correcting the right way) | 1 | 1 | 1 | 1 | settling run (behavioural oscillator and divider) and transistor runs | CI, loop |
| locked_typical | 1 | 1 | | | as locked | CI, loop |
| lock_flag: LOCK from the logic high over the settling run's judged 2 µs | 1 | 1 | 1 | 1 | settling run, the RTL through d_cosim | CI, loop |
| exact_frequency: count_errors (slips over the judged part; transistor runs' FB periods of other than 31 cycles) | 0 | 0 (10 + 10 periods) | 0 (11 + 11) | 0 (10 + 10) | settling run and transistor runs | CI, loop |
| reference_spur (stretch ≤ -40 dBc): transistor run A, last 8 cycles | ≤ -35 dBc | -44.25 | -42.75 | -46.62 | transistor run A (schematic) | CI, loop |
| static_phase_error: \|settling run's mean θ + the drift run's term\| | ≤ 150 ps | **180.78, missed** (1.11 + (-181.89)) | **362.82, missed** (-40.73 + (-322.09)) | 2.42 (26.35 + (-23.93)) | settling run and drift run (VCO alone, schematic) | CI, loop |
| power (tt), every analog block and the output buffer into 100 fF, transistor run A's last 8 cycles | ≤ 30 mW | 7.328 | (7.139) | (7.166) | transistor run A (schematic); the logic's power is an estimate, 0.5 mW (architecture's budget), until its routed flow exists | CI, loop |
| model_peak_error, against the settling run from the same closing | ≤ 20 % | 0.76 | 1.95 | 0.05 | model against the settling run | CI, loop |
| model_overshoot | ≤ 20 % | 5.23 | 15.74 | 4.25 | model against the settling run | CI, loop |
| model_settling | ≤ 20 % | 11.11 | 10.00 | 4.35 | model against the settling run | CI, loop |
| range_low: f_0(VL) at -40 / 27 / 85 °C | ≤ 400 MHz | 192.6 / 222.0 / 247.2 | 134.2 / 161.5 / 184.4 | 294.1 / 324.2 / 350.6 | schematic | CI, osc |
| range_high: f_31(VH) at -40 / 27 / 85 °C | ≥ 775 MHz | 1202.3 / 1239.5 / 1251.9 | 909.1 / 975.1 / 1004.1 | 1612.7 / 1630.7 / 1586.6 | schematic | CI, osc |
| band_overlap at -40 / 27 / 85 °C | ≥ 20 % | 54.46 / 55.17 / 55.50 | 52.51 / 53.71 / 54.23 | 56.31 / 56.79 / 55.80 | schematic | CI, osc |
| lock_time (worst over N = 16..31; the sequencer's wait W = 40 REF cycles) | ≤ 30 µs | 18.78 | 18.26 | 18.50 | model | CI, model |
| bandwidth_low | ≥ 0.4 MHz | 0.924 | 0.667 | 1.311 | model | CI, model |
| bandwidth_high | ≤ 2.0 MHz | 1.125 | 0.838 | 1.606 | model | CI, model |
| phase_margin | ≥ 50° | 61.3 | 61.5 | 61.0 | model | CI, model |
| ramp_phase_error (ss, ff) | ≤ 25 ns | (11.35) | 11.21 | 0.040 | model | CI, model |
| ramp_cycle_slips (ss, ff) | 0 | (0) | 0 | 0 | model | CI, model |
| ramp_lock_drops (ss, ff) | 0 | (0) | 0 | 0 | model | CI, model |
| jitter (ss); stretch ≤ 12 ps | ≤ 15 ps | (15.10) | **16.73, missed** | (15.35) | model (ISF and .noise from schematic runs) | CI, model |
| logic_failures | 0 | 0 of 16 cases; six planted faults caught (faults group, 6 of 6) | | | RTL against the model (plan values) | CI, logic |
| logic_setup_slack, logic_hold_slack, logic_drc | | not built yet (the logic's OpenROAD flow, a later issue) | | | | |

The static phase error at tt and ss is nearly all the drift run's term
(section The loop): the VCO alone at its lock voltage runs faster by
0.148 %/µs after park falls, which a study of the VCO alone traces mostly to
ngspice's error on the filtered iDAC gate line at the default tolerance, in
the band legs that are off (docs/failures/ring-drift-after-close.md); it
moves with the solver's tolerances (the whole lock deck at ss read 457.97 ps
with XSPICE's trtol of 1 and 195.64 ps with xtrtol 7 in design runs of
2026-12-21, before this issue's changes), so it is not yet a figure of the
circuit alone. Figures in brackets are printed at a corner the row does not
judge. Bold: unmet, in signoff/pending.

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
  step (the step's time is set before the run from the model's predicted
  LOCK time, 1.3 x, and a closing by 2.3 µs);
- **transistor runs A and B**: every block in transistors (zarin_top), ten
  reference cycles each, started in lock from the settling run's state (its
  band, Vctr, vc and iDAC gate line, the line held at that value for the
  ring's first 20 ns), the divider held until 40 ns and released with cp_en
  rising, REF's first edge placed so that at the detector it comes the
  settling run's own phase error (A) or that and 1 ns (B) before FB's first
  edge (a first run of the same deck to FB's first edge gives its time);
  run B's correction is judged against run A, cycle by cycle (review M6);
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
| start band (band pick on direct oscillator decks at VM); its f at VM (MHz) | 15; 772.378 | 22; 784.978 | 9; 773.220 |
| lock voltage on the fitted curve (V); Kvco there (MHz/V) | 0.8827; 135.61 | 0.7228; 105.44 | 0.9261; 190.93 |
| settling run: closing, LOCK rise, step, end (µs from the start) | 2.1651, 4.8053, 8.4871, 11.4850 | 2.1652, 5.3653, 9.4072, 12.4050 | 2.1651, 4.9253, 8.2071, 11.2050 |
| LOCK after closing less the model's prediction (µs); the model's prediction | -0.5598; 3.2000 | -0.7198; 3.9200 | -0.2398; 3.0000 |
| settling run, judged 2 µs: output frequency (MHz), largest \|θ\| (ns), mean θ (ps) | 775.0036, 0.0098, 1.106 | 775.0032, 0.0523, -40.733 | 775.0001, 0.0376, 26.352 |
| settling run, judged 2 µs: mean Vctr (V), its slope (mV/µs), iDAC line (V) | 0.8827, 0.0124, 0.7808 | 0.7228, 0.0675, 0.7813 | 0.9261, -0.0177, 0.7685 |
| transistor run A: θ at the first and last of its ten cycles (ns); mean of the last five (ps) | -0.0024, 0.0741; 132.626 | -0.0215, -0.4353; -462.602 | 0.0231, -0.0212; 18.730 |
| transistor run B: θ off run A's at the first and last cycle (ns); Vctr above run A's (mV) | 1.0018, -0.1386; 11.078 | 1.0002, -0.0205; 15.042 | 0.9998, -0.1516; 6.390 |
| transistor runs: FB periods with other than 31 output cycles, A / B (periods) | 0 (10) / 0 (10) | 0 (11) / 0 (11) | 0 (10) / 0 (10) |
| locked, lock_flag, count_errors | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 |
| drift run: r over its last 2 µs (%/µs); f there (MHz) | 0.14842; 776.6906 | 0.14774; 778.8652 | 0.03892; 777.2663 |
| static phase error: settling run's mean θ + drift term (ps) = static_phase_ps | 1.106 + (-181.887) → 180.780 | -40.733 + (-322.091) → 362.823 | 26.352 + (-23.930) → 2.421 |
| spur, run A (dBc); the settling run's estimate from Vctr's ripple (dBc) | -44.25; -66.79 | -42.75; -72.65 | -46.62; -65.56 |
| power, run A (mW) | 7.328 | 7.139 | 7.166 |
| model's static phase error (ps) | 10.954 | -12.128 | 27.395 |
| step: peak, settling run / model (ns; error %) | 2.0043 / 1.9891 (0.76 %) | 2.0514 / 2.0115 (1.95 %) | 1.9716 / 1.9726 (0.05 %) |
| step: overshoot, settling run / model (ns; error %) | 0.3554 / 0.3369 (5.23 %) | 0.4138 / 0.3486 (15.74 %) | 0.3532 / 0.3381 (4.25 %) |
| step: settling within 100 ps, settling run / model (µs; error %); the model's own prediction | 1.4400 / 1.2800 (11.11 %); 1.2800 | 2.0000 / 1.8000 (10.00 %); 1.8000 | 0.9200 / 0.8800 (4.35 %); 0.8800 |
| cost (s of wall): band pick, fit, blocks ready, settling run, transistor runs, drift run, whole bench | 131.5, 151.3, 282.8, 428.4, 304.4, 201.8, 1020.2 | 122.9, 148.0, 270.9, 482.7, 308.7, 193.6, 1067.8 | 138.7, 145.2, 283.9, 741.7, 275.0, 203.2, 1306.0 |
| settling run's cost (s of wall a simulated ns) | 0.0373 | 0.0389 | 0.0662 |

The settling run's mean theta over the judged part is its own numerical
spread as much as the circuit's: scratch copies of the tt deck to 4.5 us
gave -6, +22 and -22 ps at a largest time step of 0.2, 0.1 and 0.05 ns
(docs/failures/loop-settling-run.md). The drift term sets the static phase
error at tt and ss: the VCO alone, held at its lock voltage, runs faster by
0.148 %/us at tt and ss (0.039 at ff) over its last 2 us after park falls,
while its iDAC gate line moves by only about 0.2 mV (the drift run's rawfile
in a design run at tt on the same deck, 2026-12-21), the drift that the off band legs' floating nodes and the
solver's error make (review M1, docs/failures/ring-drift-after-close.md;
the next issue). The
transistor runs' theta moves over their ten cycles where the transistor
ring's frequency, started afresh, differs from the fitted curve's.

The lock transient at tt, from the closing at VM through LOCK, the judged part
and the step, with the transistor runs' ten cycles beside it, is
`docs/plots/lock_tt.png`; the step at tt, the model over the settling run, is
`docs/plots/step_tt.png`; both made from this run's loop bench at tt
(lock.csv, tran.csv, step.csv and command.log) by their generators.

**The whole transistor lock deck** (`make lock-deck CORNER=ss`, bench
lockdeck: every block in transistors with the logic, from park to LOCK and
2 us judged), run once at ss on 2026-12-21 on the netlists of f74d5ea but
with every logic output through a kit buf_2 cell (the codes now come through
1 kohm) and d_cosim's default output delay: band 22, closed at 2.1662 us,
LOCK at 4.8061 us (2.64 us after closing), 7.006 us simulated in 4286 s of
wall (0.61 s a ns); over its last 2 us: output 774.9733 MHz, largest |theta|
0.3721 ns, locked 1, lock_flag 1, count_errors 0, **static phase error
-337.06 ps** (the mean theta; the row's limit is 150 ps), Vctr's slope
-9.53 mV/us, spur -45.15 dBc, power 7.132 mW. Its Vctr slope at ss, with
C_tot = 54.4 pF, T_ref = 40 ns and Icp = 73.7 uA, is worth about 281 ps of
static phase error by the drift term's arithmetic, of the same size as the
drift run's 322 ps at ss; both say that the oscillator's drift after closing,
not the pump, sets the static phase error (review M1, M7).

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
| lock from cold start, worst over N = 16..31 (µs) | 18.78 (N = 16) | 18.26 (N = 31) | 18.50 (N = 19, 25) | ≤ 30 |
| open-loop unity-gain frequency, least / greatest over N and bands (MHz) | 0.924 / 1.125 | 0.667 / 0.838 | 1.311 / 1.606 | 0.4 to 2.0 |
| closed-loop -3 dB bandwidth beside it, least / greatest (MHz) | 1.424 / 1.772 | 1.023 / 1.317 | 2.031 / 2.546 | (printed beside) |
| least phase margin (°) | 61.3 | 61.5 | 61.0 | ≥ 50 |
| temperature ramp, 85 → -40 → 85 °C, 2 ms each way: peak phase error (ns) at N = 16, 24, 31 | 11.35, 7.32, 5.38 (2, 3, 3 hops) | 11.21, 7.33, 5.59 (3, 4, 5 hops) | 0.040, 0.033, 0.029 (no hop) | ≤ 25 at ss, ff |
| cycle slips, LOCK falls through the ramps | 0, 0 | 0, 0 | 0, 0 | 0 at ss, ff |
| model's static phase error at N = 31 (ps) | 10.79 | 11.39 | 27.35 | (beside the loop's) |
| table check against direct oscillator runs: largest error (LSB), gain error (%) | 0.044; 0.63 | 0.098; 1.50 | 0.005; 0.71 | ≤ 0.25 LSB, ≤ 5 % |
| V-to-I Gm spread over [VL − 0.1, VH + 0.1] at -40, corner, 85 °C (%) | 1.7, 1.5, 3.2 | 0.8, –, 3.2 | 2.6, –, 3.6 | ±15 % |

At ff the ring's frequency at a band moves little between -40 and 85 °C
(f_31(VH) 1612.7 and 1586.6 MHz, osc bench in CI), so Vctr stays inside the
window through the ramp and no band hops; at tt and ss the ring runs faster
hot and the band hops up and down, one step at a time, with LOCK held.
The model bench's own checks (filter state space against the closed form,
the ring's phase, the linear loop against the edge model's step, the static
phase error against charge balance, a plan loop acquiring) pass at each
corner (model_check_failures = 0).

No band (review M13): a cold start at N = 16 and 31 with every frequency of
the corner's table halved and then doubled, run to the closing and 8.1 µs
after it (the tracking's 5.12 µs blanking and 3 µs). Where no band's window
[VL, VH] holds 25N MHz at the corner's temperature, RANGE_ERR must be set and
LOCK low at the end (LOL set exactly when LOCK rose outside the window before
RANGE_ERR dropped it); where one does, LOCK must be high, RANGE_ERR and LOL
clear; in every case no watchdog trip and one start of the sequencer. CI,
model bench:

| case | tt | ss | ff |
|---|---|---|---|
| N = 16 (400 MHz), table halved | bands 15–17 hold it; closed at 16, LOCK | bands 22, 23; closed at 22, LOCK | bands 9, 10; closed at 10, LOCK |
| N = 16, table doubled | none; closed at 0, RANGE_ERR, LOCK low (it rose, LOL set) | band 0; closed at 0, LOCK | none; closed at 0, RANGE_ERR, LOCK low |
| N = 31 (775 MHz), table halved | none; closed at 31, RANGE_ERR, LOCK low | none; closed at 31, RANGE_ERR, LOCK low | bands 30, 31; closed at 30, LOCK |
| N = 31, table doubled | bands 2–4; closed at 3, LOCK | bands 5, 6; closed at 6, LOCK | bands 0, 1; closed at 1, LOCK |
| watchdog trips; sequencer starts | 0; 1 in each case | 0; 1 in each case | 0; 1 in each case |
| noband_fails (cases not as the table wants) | 0 | 0 | 0 |

## Jitter by source at ss (bench model, CI)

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
| ring (through \|1 − H\|²) | 4.70 | 5.63 | 4.40 | ≤ 11 |
| V-to-I | 13.55 | 14.59 | 14.27 | V-to-I + bias + iDAC line ≤ 4 |
| bias | 1.27 | 1.39 | 1.04 | (above) |
| iDAC gate line | 3.57 | 4.74 | 2.46 | (above) |
| pump | 2.77 | 3.27 | 2.28 | ≤ 4 |
| filter R | 0.56 | 0.59 | 0.52 | ≤ 2 |
| **total** | **15.10** | **16.73** | **15.35** | row: ≤ 15 at ss (stretch ≤ 12) |
| ring L(1 MHz); 1/f³ corner | -99.7 dBc/Hz; 1472 kHz | -100.1 dBc/Hz; 984 kHz | -97.9 dBc/Hz; 3571 kHz | ≤ -95 dBc/Hz; ≤ 200 kHz |
| loop at that point: fc, phase margin | 0.937 MHz, 62.0° | 0.677 MHz, 62.0° | 1.346 MHz, 61.8° | fc ≥ 0.6 MHz at ss |

## The V-to-I of review M3 (design runs, not yet CI)

The CI figures above are the first-cut V-to-I's. Since then zarin_v2i has
its output path degenerated (XN1/XN2 on 2.5 kohm, XM2/XM3 on 2.5 kohm and
833 ohm) and its output diode XPD plain and the size of one ring tail's V2I
device (24/0.3), each tail copying it 1:1 at three times the first cut's
output current (Iout = 3 (s/R - Ib), R = 15.6 kohm); the model bench's
oscillator table now reads its periods at the ring's differential output
(docs/failures/osc-table-ck-edge-scatter.md). Design runs of 2026-12-21 on
the schematic (the model bench at ff on 2026-12-22; commands and every
figure in docs/failures/jitter-tail-line-noise.md). Every model row was met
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

## Blocks at the corners (schematic)

From the model bench's own measurement in CI (its params.npz at each corner,
decks of bench/blocks.py and bench/osc.py) unless a design run is named.

| block | figure | tt | ss | ff | budget (architecture) | run |
|---|---|---|---|---|---|---|
| zarin_bias | start-up from en | 0.59 µs | 0.94 µs | 0.38 µs | ≤ 1 µs | `sim bias` at each corner |
| | ring tail current within 2 % after en | 0.657 µs | 1.020 µs | 0.427 µs | within the sequencer's wait, W = 40 REF cycles, 1.60 µs | CI, model bench |
| | own power, park high | 0.246 mW | | 0.309 mW at -40 °C, 0.318 mW at 85 °C | ≤ 0.3 mW | `sim bias` (`--at temp=`) |
| | iDAC gate-line filter pole; settling while bypassed | 9.1 kHz; 0.62 µs | 7.2 kHz; 1.01 µs | 12.1 kHz; 0.40 µs | ≤ 50 kHz | `sim bias` at each corner |
| zarin_pfd | reset pulse | 602.7 ps | 812.1 ps | 451.5 ps | 0.4–1.0 ns | CI, model bench |
| | lock window τ − t_rst | 2.069 ns | 2.543 ns | 1.603 ns | 1.5–3 ns | CI, model bench |
| | skew (DN less UP) | -5.3 ps | -6.9 ps | -4.5 ps | ≤ 20 ps | CI, model bench |
| zarin_cp | up / down current at VM, N = 31 | 90.65 / 90.54 µA | 73.82 / 73.62 µA | 113.52 / 113.51 µA | N × Iu | CI, model bench |
| | charge a cycle at lock, N = 16 / 31 | -1.024 / -0.985 fC | -0.114 / +0.798 fC | -2.139 / -3.101 fC | ≤ 20 ps of static phase | CI, model bench |
| | idle leakage | 0.07 pA | -0.30 pA | 0.08 pA | ≤ 5 nA | CI, model bench |
| zarin_lpf | R, C, Cx as simulated | 15.94 kΩ, 45.46 pF, 3.008 pF | 18.60 kΩ, 51.00 pF, 3.371 pF | 13.31 kΩ, 40.20 pF, 2.664 pF | 15–20 kΩ, 40–50 pF, 3 pF | CI, model bench |
| zarin_mmd | delay, VCO edge to FB edge | 480.5 ps | 606.1 ps | 386.2 ps | | CI, model bench |
| zarin_ladder | VM; park time constant; Vctr and vc within ±10 mV of VM from a rail | 0.8638 V; 0.170 µs; 0.768 µs | 0.8204 V; 0.244 µs; 1.077 µs | 0.9070 V; 0.116 µs; 0.534 µs | within ±10 mV in ≤ 2 µs; W = 1.60 µs is 48 % over the park at ss | CI, model bench |
| zarin_cmp_lo, _hi | trip points VL, VH at the corner's temperature | 0.6148, 1.1318 V | 0.5819, 1.0757 V | 0.6483, 1.1883 V | 0.35, 0.62 VDD | CI, osc bench |
| | hysteresis lo, hi | 30.8, 32.8 mV | 34.2, 33.0 mV | 26.1, 33.5 mV | 20–40 mV | CI, osc bench |
| | delay | 21.8 ns | 23.7 ns | 20.3 ns | deaf to 25 MHz ripple | CI, model bench |
| zarin_v2i | Gm spread over [VL − 0.1, VH + 0.1], -40 / corner / 85 °C | 1.7 / 1.5 / 3.2 % | 0.8 / 3.2 (85 °C) % | 2.6 (-40 °C) / 3.6 % | ±15 % | CI, model bench (v2i_gm) |
| zarin_ring | f_0(VL), f_31(VH) at the corner's temperature | 222.0, 1239.5 MHz | 184.4, 1004.1 MHz | 294.1, 1612.7 MHz | ≤ 365, ≥ 850 MHz at both temperature ends | CI, osc bench |
| | least overlap of adjacent bands | 55.2 % | 54.2 % | 56.3 % | ≥ 20 % | CI, osc bench |
| | Kvco over the bands | 112.5–181.8 MHz/V | 92.5–150.6 MHz/V | 141.1–232.0 MHz/V | 80–250 MHz/V | CI, osc bench |
| | largest band step (band 0) | 18.2 % | 17.6 % | 18.1 % | ≤ 5 % of f (missed) | CI, osc bench |
| | band 0 at Vctr = 0 (floor unit) | 160.1 MHz | 137.1 MHz | 215.6 MHz | runs | CI, osc bench |
| | supply pushing at the band holding 775 MHz | 553.9 MHz/V (band 15) | 543.7 MHz/V (band 21) | 538.6 MHz/V (band 9) | (printed, review L7) | CI, osc bench |
| | V-to-I + ring + D2S power at 775 MHz | 5.73 mW | 5.91 mW (85 °C) | 5.36 mW (-40 °C) | ring ≤ 12 mW | `sim tuning` at each corner |
| zarin_d2s | duty | 47.5–50 % at tt, ss, ff | | | 45–55 % | `sim d2s` at each corner |

The osc bench's figures at both temperature ends are in the rows' table
above. The divider (zarin_div23) and the output buffer were not re-run at the
corners in this issue: their first-cut figures at tt stand (divide ratio 31
and 16 at 775 and 1500 MHz; buffer edges 91 and 73 ps into 100 fF), and the
divider's budget at ff, 1.1 × band 31 at Vctr = VDD (about 1.86 GHz with the
widened band plan), is not checked yet (signoff/pending, budget_div_ff).

## Known misses and open points

Each stands in `signoff/pending` with its figure, and has its note in
`docs/failures/`.

- **Static phase error at tt and ss** (row static_phase_error): 180.78 and
  362.82 ps against 150 (CI, loop), nearly all the drift run's term: the VCO
  alone drifts 0.148 %/us after park falls (review M1, M7; the next issue
  redraws the band legs). The whole transistor lock deck at ss reads
  -337.06 ps with Vctr falling 9.53 mV/us (section The loop).
- **The benches' time** (project row budget_bench_time): in CI the loop
  bench took 1306 s of wall at ff against 20 minutes a corner (tt 1020 s, ss
  1068 s; its settling run costs 0.066 s a simulated ns at ff against
  0.037-0.039 at tt and ss), and the model bench 1239 s at tt against 15
  minutes; the run of 688fcbb on the same benches met both (693 and 828 s),
  the machine's speed varying 1.5 times between the two runs.
- **Jitter at ss** (row jitter): 16.73 ps against 15 (CI, model at ss). The
  V-to-I's output mirror gives 14.59 ps of it through |1 − H|², against the
  architecture's 4 ps for V-to-I, bias and iDAC line together
  (docs/failures/jitter-tail-line-noise.md). The ring's own noise meets its
  budget (5.63 ps, L(1 MHz) = -100.1 dBc/Hz), but its 1/f³ corner is 984 kHz
  against 200 kHz. With the V-to-I of review M3 the model bench at ss reads
  8.85 ps (design run, section The V-to-I of review M3); V-to-I, bias and
  iDAC line together stay over their 4 ps (5.96 ps), the iDAC line's filter
  resistor in zarin_bias the largest part.
- **Band step** (project row budget_band_step): 14 to 23 % of f at band 0 at
  every corner (CI, osc), against 5 %: with the band plan held at both
  temperature ends one corner spans about 4×, and a binary iDAC steps
  linearly in current (docs/failures/ring-band-step.md). The hop error stays
  within its row (ramp_err_ns 11.2 ns at ss against 25).
- **Pump charge at lock at ff** (budget_pump_charge): -3.10 fC a cycle at
  N = 31, 27 ps of static phase error against the 20 ps share (CI, model at
  ff; the model's static phase error 27.35 ps agrees).
- **Bias power at ff with park high** (budget_bias_power_ff): 0.309 and
  0.318 mW at -40 and 85 °C against 0.3 mW (`sim bias --corner ff`).
- **Band hops and the off legs** (ring_hop_settling): the nodes between an off
  leg's switch and its mirror float, and settle over 0.4–1.5 µs after a
  start or a hop, moving f by up to 0.9 % (docs/failures/osc-ring-off-legs.md,
  ring-hop-line-kick.md); the model does not hold this creep.
- **The pump's current lags Vctr** (pump_current_lag): after a Vctr step the
  down current dips by 11 % and recovers in about 1 µs
  (docs/failures/blocks-cp-ramp-lag.md); the model takes DC currents.
- **The divider at ff** (budget_div_ff): not re-run against the widened band
  plan (1.1 × band 31 at Vctr = VDD is about 1.86 GHz at ff).

## Plots

Each made by its generator beside it, from the run named:

- `bands_corners.png` (`plot_bands.py`): every band from f(VL) to f(VH) at
  tt 27 °C, ss 85 °C and ff -40 °C, from the osc bench's command.log of each
  in the whole run of f74d5ea (CI's band figures are the same; the file is
  the same, byte for byte, as the one made from the run of 170d39f).
- `lock_tt.png` (`plot_lock.py`): θ and Vctr of the settling run from the
  closing at VM through LOCK, the judged part and the 2 ns step, with θ over
  the two transistor runs' ten cycles beside it, the loop bench at tt in CI
  (lock.csv, tran.csv and command.log); `make loop` makes it anew from its
  own run.
- `step_tt.png` (`plot_step.py`): the model's step response over the
  settling run's at tt, from the same closing, the loop bench in CI
  (step.csv, command.log).
- `phase_noise_ss.png` (`plot_phase_noise.py`): phase noise by source at
  ss, each source through its loop transfer and the free-running ring, with
  each source's jitter integrated from the file in the legend (total
  16.73 ps), from the model bench's jitter run at ss in the whole run of
  f74d5ea (jitter_spectra.csv, the same file, byte for byte, as CI's).
- `cold_start_tt.png` (`plot_cold_start.py`): a cold start of the model with
  the band search at N = 31 (search 16, 8, 12, 14, 15, 16, 15; closed at
  band 15, LOCK 17.94 µs after EN, as the model bench's own cold start at
  N = 31), the RTL against the model fed by the model bench's measured
  figures at tt in the whole run of f74d5ea (its params.npz, whose figures
  CI's repeat); run after that run from that file, with the RTL and model of
  f74d5ea (unchanged in db9c862).
