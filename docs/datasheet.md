# ZARIN datasheet

ZARIN is a 400 to 775 MHz integer-N charge-pump PLL on SKY130: 25 MHz
reference, N = 16..31, 1.8 V ±5 %, -40 to 85 °C. Every analog block is in
transistors, the logic is synthesisable SystemVerilog (rtl/), and the loop
model (model/) runs edge by edge with the RTL in it. The ring core's layout is
not drawn yet.

Where each figure comes from:

- **schematic**: ngspice runs of the transistor schematics (no layout is
  extracted yet; the ring's nodes carry 15 fF wire-load estimates);
- **model**: the loop model fed, at that corner, by the transistor figures
  that the same run measured (bench `model`), or the model beside the
  transistor loop in bench `loop`;
- **estimate**: a hand calculation, said so where it stands.

Runs: **CI** is the whole run of commit f74d5ea on 2026-12-21 (`bash
.ci/run` on a clean clone in a new virtual environment with an empty HOME;
`signoff run signoff/zarin.toml` in it), each figure from the named bench's
command.log at that corner (and temperature, for osc); OSC_MODEL_REPEAT
(to be filled: whether the run of db9c862 repeats CI's osc, model and logic
figures figure for figure). `sim B --corner C` is a design run `signoff
sim signoff/zarin.toml B --corner C` on the same netlists.

## Every row of the specification at tt, ss and ff

| row | limit | tt | ss | ff | source | run |
|---|---|---|---|---|---|---|
| locked (LOCK from the logic, last 2 µs) | 1 | 1 | 1 | 1 | schematic | CI, loop |
| locked_typical | 1 | 1 | | | schematic | CI, loop |
| lock_flag | 1 | 1 | 1 | 1 | schematic with the RTL (d_cosim) | CI, loop |
| exact_frequency: count_errors | 0 | 0 (54 FB periods judged) | 0 (54) | 0 (54) | schematic with the RTL | CI, loop |
| reference_spur (stretch ≤ -40 dBc) | ≤ -35 dBc | -53.28 | -50.43 | -67.47 | schematic | CI, loop |
| static_phase_error | ≤ 150 ps | 72.43 | **195.05, missed** (the solver's error on the iDAC line likely dominates) | 16.71 | schematic | CI, loop |
| power (tt), every analog block and the output buffer into 100 fF | ≤ 30 mW | 7.259 | | | schematic; the logic's power is an estimate, 0.5 mW (architecture's budget), until its routed flow exists | CI, loop |
| model_peak_error | ≤ 20 % | 6.87 | 6.80 | 0.81 | model against schematic | CI, loop |
| model_overshoot | ≤ 20 % | 2.35 | 1.21 | 10.82 | model against schematic | CI, loop |
| model_settling | ≤ 20 % | 0.00 | 2.01 | 4.05 | model against schematic | CI, loop |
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

The static phase error at ss (195.05 ps) rides on Vctr falling 5.2 mV/µs
over the judged part (3.5 at tt, 0.3 at ff; line fits to lock.csv of the
same run), which a study of the VCO alone traces mostly to ngspice's error
on the filtered iDAC gate line at the default tolerance, in the band legs
that are off (docs/failures/ring-drift-after-close.md); it moves with the
solver's tolerances (457.97 ps with XSPICE's trtol of 1, 195.64 ps with
xtrtol 7, design runs of 2026-12-21), so it is not yet a figure of the
circuit. The osc rows at ss, 27 °C in the run of 170d39f came from its band
points after a stop on the supply-pushing point (docs/failures/
osc-push-settling.md); the run of 9f5cc95 ran the fixed bench whole at every
corner and temperature with the same figures. Figures in brackets are
printed at a corner the row does not judge. Bold: unmet, in signoff/pending.

## The transistor loop (bench loop, CI)

N = 31, output into 100 fF. The lock deck runs the logic (rtl/) in the deck
through d_cosim: the start band from the bench's direct oscillator runs is
written to register 3, EN rises, the sequencer parks Vctr and vc at VM,
closes on a REF edge, and the loop acquires from VM; the deck starts from the
supply (`uic`; its operating point with EN low does not converge at ff,
-40 °C), runs at ngspice's default truncation tolerance (xtrtol 7), stops
2.2 µs after LOCK rises, and the last 2 µs are judged. The step deck, beside
it, closes at the band's lock voltage and steps the reference 2 ns at
3.5 µs, once the closing transient is over, and runs 3.5 µs after it; the
model runs the same step, closed at its own lock voltage (where its table
puts the band at 775 MHz), with this run's block figures.

| figure | tt | ss | ff |
|---|---|---|---|
| start band (direct oscillator runs); its f at VL, VM, VH (MHz) | 15; 740.7, 772.4, 806.1 | 22; 762.2, 785.0, 809.1 | 9; 727.3, 773.2, 822.5 |
| lock deck: closing (logic), LOCK rise, end (µs from the deck's start) | 1.846, 4.606, 6.806 | 1.846, 4.606, 6.806 | 1.846, 4.806, 7.006 |
| LOCK after closing: transistor loop, the model's prediction (µs) | 2.76, 3.24 | 2.76, 4.12 | 2.96, 3.00 |
| output frequency (MHz), largest phase error over the judged 2 µs (ns) | 774.9950, 0.0802 | 774.9826, 0.2241 | 774.9950, 0.0265 |
| locked, lock_flag, count_errors (FB periods judged) | 1, 1, 0 (54) | 1, 1, 0 (54) | 1, 1, 0 (54) |
| static phase error (ps); spur (dBc); power (mW) | 72.433; -53.28; 7.259 | 195.050; -50.43; 7.140 | 16.710; -67.47; 7.099 |
| step deck: closed at (V); the model closed at (V) | 0.8834; 0.8638 | 0.7229; 0.6802 | 0.9166; 0.9143 |
| step deck: static phase error before the step, transistor / model (ps) | -115.742 / 2.610 | -166.240 / -41.371 | 12.541 / 25.764 |
| step: peak, transistor / model (ns; error %) | 2.1372 / 1.9904 (6.87 %) | 2.1658 / 2.0185 (6.80 %) | 1.9889 / 1.9728 (0.81 %) |
| step: overshoot, transistor / model (ns; error %) | 0.3557 / 0.3473 (2.35 %) | 0.3782 / 0.3736 (1.21 %) | 0.3789 / 0.3379 (10.82 %) |
| step: settling within 100 ps, transistor / model (µs; error %); the model's own prediction | 1.3470 / 1.3470 (0.00 %); 1.2820 | 1.9870 / 2.0270 (2.01 %); 1.8020 | 0.9870 / 0.9470 (4.05 %); 0.8820 |
| cost: lock deck, step deck (s of wall a simulated ns) | 0.5196, 0.5570 | 0.5027, 0.5175 | 0.5971, 0.5795 |
| cost: band pick, model's inputs, whole bench (s of wall) | 99.2, 2233.3, 3998.8 | 95.8, 2205.9, 3718.9 | 100.5, 2285.1, 4284.4 |

The lock transient at tt, from closing at VM through LOCK and the judged
part, is `docs/plots/lock_tt.png` (review L5); the step at tt, model over
transistor, is `docs/plots/step_tt.png`; both made from this run's loop
bench at tt (lock.csv, step.csv and command.log) by their generators. The
transistor loop's static phase errors (the lock deck's and the step deck's
before the step) differ from each other and from the model's by more than
the pump's charge explains (the model bench's charge-balance figures are
10.8, 11.4 and 27.4 ps at tt, ss and ff); both transistor figures are read
at ngspice's default reltol, which a study of the VCO alone shows too loose
for the filtered iDAC gate line (docs/failures/ring-drift-after-close.md),
and they move with the truncation tolerance too (the lock deck at ss read
457.97 ps with XSPICE's trtol of 1 and 195.64 with xtrtol 7, design runs of
2026-12-21); the loop decks were not rerun at a tighter reltol.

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

- **Jitter at ss** (row jitter): 16.73 ps against 15 (CI, model at ss). The
  V-to-I's output mirror gives 14.59 ps of it through |1 − H|², against the
  architecture's 4 ps for V-to-I, bias and iDAC line together
  (docs/failures/jitter-tail-line-noise.md). The ring's own noise meets its
  budget (5.63 ps, L(1 MHz) = -100.1 dBc/Hz), but its 1/f³ corner is 984 kHz
  against 200 kHz.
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
  in CI (the file is the same, byte for byte, as the one made from the run
  of 170d39f).
- `lock_tt.png` (`plot_lock.py`): θ and Vctr from the closing to LOCK and the
  judged part, the lock deck at tt in CI (lock.csv and command.log); `make
  loop` makes it anew from its own run.
- `step_tt.png` (`plot_step.py`): the model's step response over the
  transistor loop's at tt, the step deck in CI (step.csv, command.log).
- `phase_noise_ss.png` (`plot_phase_noise.py`): phase noise by source at
  ss, each source through its loop transfer and the free-running ring, with
  each source's jitter integrated from the file in the legend (total
  16.73 ps), from the model bench's jitter run at ss in CI
  (jitter_spectra.csv).
- `cold_start_tt.png` (`plot_cold_start.py`): a cold start of the model with
  the band search at N = 31 (search 16, 8, 12, 14, 15, 16, 15; closed at
  band 15, LOCK 17.94 µs after EN, as the model bench's own cold start at
  N = 31), the RTL against the model fed by the model bench's measured
  figures at tt in CI (its params.npz); run after that run from that file,
  with the RTL and model of f74d5ea.
