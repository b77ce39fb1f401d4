# ZARIN review table

Each finding of the design review of the plan (R1–R10), each case of the
second review of the plan, and each finding of the review of the first
landing (L1–L12), with the test or run that covers it and its result. Every
figure names the run that made it. Short names of runs:

- **CI** is the whole CI run of commit c1c2483 on 2026-12-21, whose osc, model and logic figures are those of the runs of 170d39f and 9f5cc95 figure for figure (`bash .ci/run` on a clean clone
  with an empty HOME, which runs `signoff run signoff/zarin.toml`), in the
  tables before the review of the logic, model and corners; a figure
  from it is written *bench.figure* at a corner, from that bench's
  command.log. The findings M1-M13 name their runs, mostly the CI run of
  db9c862 (`bash .ci/run` on a clean clone in a new virtual environment with
  an empty HOME), whose loop bench is the specification's runs and whose
  osc, model and logic figures repeat those of f74d5ea;
- `sim B --corner C` is `signoff sim signoff/zarin.toml B --corner C`, a
  design run of one bench on the commit that holds this page's figures'
  netlists (named in the datasheet);
- **logic bench** is bench `logic` (14 cocotb cases, RTL against the model
  with the architecture's plan values), in CI and by `python3 bench/logic.py`.

A result that is not met, or a test that is not built yet, says so plainly;
each such item stands in `signoff/pending`.

## Design review of the plan

| finding | what it changed | test or run | result |
|---|---|---|---|
| R1 FB counted through a REF synchroniser aliases | the logic counts FB with an FB-clocked counter in a REF-timed gate, read once frozen (`zarin_fbcount`); slips by a Gray-coded FB edge count against REF's (`zarin_slip`) | logic bench: search_fb_24_25_26 (FB forced to 24, 25, 26 MHz through the search), cold_start_every_n, drift_hops_up/down (slips in lock) | passed: counts 30–31, 32, 33–34 of 32 and 61, 64, 67 of 64; the search ends at bands 31, 31, 0; no false slip in lock or at a hop |
| R2 the lock detector's inputs were made by no block | the PFD holds the samplers up_late, dn_late; window τ − t_rst = 1.5–3 ns | `sim pfd` at each corner: window; logic bench standing_error_5ns; logic bench cold_start_every_n counts the clean cycles before LOCK rises (64 at every N); planted fault lock_count_16 (`tests/cases/faults/lock_count_16.patch`, LOCK after 16) | window 2.20, 2.92, 1.57 ns at tt, ss, ff (`sim pfd --corner tt/ss/ff`; the ff miss of the first cut repaired, doc/failures/pfd-window-ff.md); the model bench's measured tau_late − t_rst 2.069, 2.543, 1.603 ns at tt, ss, ff (CI, model bench); standing_error_5ns passed (LOCK stays low); cold_start_every_n passed with 64 clean cycles at every N and failed with the planted lock_count_16 applied to a copy (`python3 bench/logic.py`: failures 0 and 1, 2026-12-21); in CI the fault runs under signoff's faults group |
| R3 tracking live at closure, random divider phase | the sequencer closes on the REF edge that releases mmd_rst, clears the tracking counters and starts the blanking | logic bench closure_no_hop and cold_start_every_n; the model bench's cold starts at every N (bands while closed) | passed in the logic bench; model cold starts at every N with the RTL: at tt, ss and ff every N = 16..31 locked with no band move between closing and LOCK (CI, model bench: "bands while closed" holds one band in each of the 48 cold starts) |
| R4 lock-time budget and park | second park switch; W = 32 REF cycles | model.lock_us at every corner; `sim park` | model.lock_us 18.42, 17.98, 18.18 µs at tt, ss, ff, worst over N = 16..31 (CI), within 30; park time constant 0.170, 0.244, 0.116 µs (CI, model bench); W = 32 cycles leaves 18 % of margin at ss where 30 % is planned (signoff/pending: budget_park_wait_ss) |
| R5 jitter budget at the nominal bandwidth | ring budget through \|1 − H\|² at ss | model.jitter_ps and its shares by source at ss (CI) | 16.73 ps at ss, over the 15 ps row: the V-to-I gives 14.59 ps, the ring 5.63 (within its 11), iDAC line 4.74, pump 3.27, bias 1.39, R 0.59 (CI, model at ss; datasheet, Jitter by source); row jitter and budget_v2i_noise in signoff/pending |
| R6 band plan margin against the extracted ring | devices carry ad/as/pd/ps; 15 fF on each ring node; f_31(VH) ≥ 850 MHz, f_0(VL) ≤ 365 MHz; once drawn, the ring loses its wire loads and every bench simulates its extraction | the osc rows at every corner and both temperature ends (CI); after layout, extracted against schematic per band | on the schematic with its wire loads: f_31(VH) ≥ 909.1 MHz (ss, -40 °C) and f_0(VL) ≤ 350.6 MHz (ff, 85 °C) at every corner and both temperature ends (CI, osc; ss at 27 °C from its rerun after the pushing fix); on the extracted ring (CI run of 3e60d52, every bench simulating the layout's extraction): f_31(VH) at least 867.9 MHz (ss, -40 °C) and f_0(VL) at most 299.2 MHz (ff, 85 °C) at every corner and both temperature ends; the first drawing missed 850 at ss, -40 °C (770.3 MHz, tuning bench), fixed by shorter metal 1 and a 10-finger LSB with a 28-finger floor (doc/failures/ring-extracted-band-top.md); the ring alone (signoff/zarin_ring.toml, row f_top) at least 869.2 MHz, ss, -40 °C; every band at VL and VH against the schematic's, at tt, ss, ff at 27 °C, in the datasheet (section The ring core's layout), extracted / schematic 0.782-0.851, 0.773-0.844 and 0.784-0.858 at tt, ss, ff |
| R7 band step and span drifted apart with temperature | iu and idac from VDD/R references | osc.overlap_min_pct at -40, 27 and 85 °C at every corner (CI) | overlap 52.5 % or more at every corner and temperature (CI, osc) |
| R8 end bands judged at VM | the loop closes anyway at band 0 or 31; RANGE_ERR only after the blanking | logic bench no_band_reaches, ref_loss_in_band0; model cold starts at N = 16 and 31 at every corner (CI) | no_band_reaches passed (RANGE_ERR set, LOCK low); model cold starts at N = 16 and 31 lock at every corner (CI, model bench: lock_fails = 0 at tt, ss, ff) |
| R9 loss of reference left LOCK high | floor unit keeps band 0 running at Vctr = 0; FB-clocked watchdog | osc.f_b0_v0_mhz (CI); logic bench ref_loss_in_lock | band 0 runs at Vctr = 0: 160.1, 137.1, 215.6 MHz at tt 27 °C, ss 85 °C, ff -40 °C (CI, osc.f_b0_v0_mhz); ref_loss_in_lock passed: LOCK cleared and LOL set 270 ns after REF's last edge, with no REF edge |
| R10 the loop bench and CI did not fit | the loop deck starts closed at a band from direct oscillator runs; no fault aims at a loop row; cold start outside CI | CI's wall time and each loop corner's time, in README.md | the CI run of c1c2483 took 78 minutes on 8 cores (test command 4681 s) with the loop bench at every corner (3999, 3719, 4284 s at tt, ss, ff), over the 75-minute target and inside CI's 120; about 4.7 hours on 2 cores (estimate from its 558 minutes of CPU); the lock deck costs 0.50-0.60 s of wall a simulated ns at xtrtol 7, against 0.79 with XSPICE's trtol of 1 in the run of 9f5cc95 (README.md; doc/failures/loop-bench-over-budget.md) |

## Second review of the plan

| case | what holds for the plan | test | result |
|---|---|---|---|
| 1 EN cannot switch the PLL off once the reference has stopped | EN reached the sequencer only through REF flops | logic bench en_without_ref (REF stops, then EN falls; and EN falls, then REF stops two edges later), en_rst_every_state; planted fault en_without_ref (`tests/cases/faults/en_without_ref.patch`, EN taken through a REF flop) | passed: bias_en, cp_en and LOCK fall with no REF edge; the planted fault turns the row logic_failures failing (CI, group faults: faults group passed, 2 of 2 items, 28 s, CI run of 170d39f) |
| 2 a brief reference loss in band 0 sets RANGE_ERR and keeps LOCK low | nothing restarted the sequencer or the blanking after a watchdog trip | logic bench ref_loss_in_band0 (N = 16 locked in band 0 after the blanking, REF stops 10 µs and returns); planted fault range_err_after_ref_loss | passed: LOCK returns, RANGE_ERR stays clear, no new EN or write; the planted fault turns logic_failures failing (CI: same run, passed) |

## Review of the first landing

| finding | what it changed | test or run | result |
|---|---|---|---|
| L1 the step comparison could not fail | locked row model_overshoot: the largest excursion of θ of the opposite sign after the step, from the static phase error | loop.model_overshoot_err_pct at each corner (CI) | model_overshoot_err_pct 2.35, 1.21, 10.82 at tt, ss, ff, met (CI run of c1c2483; transistor overshoot 0.3557, 0.3782, 0.3789 ns, model 0.3473, 0.3736, 0.3379 ns; the step at 3.5 µs once the closing transient is over, the model closed at its own lock voltage; the run of 170d39f, stepping at 2.5 µs, gave 79.14: doc/failures/loop-step-before-settled.md) |
| L2 the settling time read the end of the run | settling judged within 100 ps of the loop's own static phase error; a run that ends unsettled prints no settling time, so the row fails as not measured; the step deck runs a fixed 3.5 µs after the step, checked against 1.5 × the model's predicted settling after the run (a shorter deck gives no settling comparison) | loop.step_settle_us at each corner (CI); the unsettled case on a shortened deck: `make check-main` (a design run on the behavioural stand-ins with the step deck cut at 3.2 µs) | the transistor loop settled 1.347, 1.987 and 0.987 µs after the step at tt, ss, ff (step_settled = 1 each, with 2.153, 1.513 and 2.513 µs of the deck left), the model 1.347, 2.027 and 0.947 µs, model_settle_err_pct 0.00, 2.01, 4.05 (CI run of c1c2483; the deck held 3.5 µs after the step against 1.5 × the model's predicted 1.282, 1.802, 0.882 µs); the run of 170d39f had ended unsettled; check-main: step_settled = 0, no step_settle_us, row model_settling not measured (the same run's check-main log) |
| L3 the V-to-I has no gain at the window's bottom in the cold | low-Vt follower with a level-shift follower driving the output device, self-biased cascodes (doc/failures/v2i-cascode-cold.md) | the V-to-I's Gm over [VL − 0.1, VH + 0.1] at each corner and both temperature ends, printed by the model bench (CI: model.v2i_gm_*) and the tuning bench | Gm spread 0.8 % to 3.6 % at every corner and both temperature ends (CI, model bench v2i_gm_dev_pct; `sim tuning` at each corner and temperature gives 1.6 % to 3.6 %); budget ±15 % met |
| L4 the benches cost too much | two loop decks side by side; the lock deck starts right after the band pick and stops itself 2.2 µs after LOCK rises; osc points share one ngspice run a corner and temperature; W = 32 | each bench's time from the CI run (README.md) | CI run of c1c2483 (78 minutes, nothing else heavy on the machine): loop 62-71 minutes a corner with three side by side (lock deck 0.50-0.60 s of wall a simulated ns at xtrtol 7; ngspice had lowered trtol to 1 for the XSPICE models, 0.79 s a ns in the run of 9f5cc95), over its 45-minute budget; model 35-56 minutes a corner, over its 15; osc 15-28 minutes a corner and temperature at nice 5 beside the loop, over its 10 (README.md; doc/failures/loop-bench-over-budget.md; budget_bench_time in signoff/pending) |
| L5 the loop was never shown to acquire | the lock deck parks Vctr and vc at VM through the logic and closes; the loop acquires from there | lock deck at each corner (CI): θ and Vctr from closing to LOCK, plotted in doc/plots/lock_tt.png | at tt the loop closed from VM at 1.846 µs and LOCK rose at 4.606 µs, 2.76 µs later (the model predicted 3.16); locked = 1, lock_flag = 1 over the judged 2 µs (CI; doc/plots/lock_tt.png) |
| L6 the band plan binds at the other temperature ends | floor 26 fingers, LSB 9 fingers, V-to-I tails 3× (doc/failures/ring-band-step.md) | osc.f_max_mhz, osc.f_min_mhz at -40 and 85 °C at every corner (CI) | f_31(VH) at ss, -40 °C 909.1 MHz (≥ 850); f_0(VL) at ff, 85 °C 350.6 MHz (≤ 365); every corner and temperature within both (CI, osc) |
| L7 the band iDAC's reference line sets the ring's noise | the iDAC reference diode moved into zarin_bias with an RC filter (800 kΩ res_high_po, 20 pF MIM to VDD) on the mirror-gate line, bypassed while park is high | `sim bias` at each corner: idac_pole_khz; model.jitter_idac_line_ps (CI, ss); osc.push_mhz_per_v (CI) | pole 9.1, 7.2, 12.1 kHz at tt, ss, ff (≤ 50 kHz); the jitter names the iDAC line as its own source: 3.57, 4.74, 2.46 ps at tt, ss, ff (CI, model); supply pushing at the band holding 775 MHz 559.2, 553.8, 537.5 MHz/V (CI, osc at the corners' own temperatures) |
| L8 Magic's extraction multiplies the deck's cost | the benches simulate the project's own extracted netlist: Magic's with parallel fingers of equal model, W, L and nets folded into m (`layout/fold.py`, signoff's `extracted` key, matched against the schematic with all of Magic's capacitance) | the extracted deck's CPU a simulated ns: the loop bench's transistor run A at tt, first 100 ns, with the ring's subcircuit swapped (`ngspice -b` on the deck of `sim loop --corner tt`, 2026-12-22) | 0.263 s a ns with the schematic ring, 0.256 s with the folded extraction, 2.94 s with Magic's 4,244 fingers (11.2 times); every bench simulates the folded netlist (CI run of 3e60d52) |
| L9 the model could not reproduce the static offset | the model takes the measured pump charge a cycle at lock (q_lock) and the detector's skew; settling judged from the loop's own static phase error | loop.model_static_phase_ps beside loop.step_static_phase_ps at each corner (CI) | model bench: the model's static phase error from the measured charge 10.79, 11.39, 27.35 ps at tt, ss, ff (CI); loop bench, step deck before the step: transistor -115.7, -166.2, 12.5 ps against the model's 2.6, -41.4, 25.8 ps at tt, ss, ff; lock deck 72.43, 195.05, 16.71 ps (CI run of c1c2483): the transistor figures differ from each other and from the model by more than the pump's charge explains, and move with the solver's tolerances; a study of the VCO alone shows the default reltol too loose for the filtered iDAC gate line, the likely cause (doc/failures/ring-drift-after-close.md; the loop decks not rerun at a tighter one); row static_phase_error unmet at ss, in signoff/pending |
| L10 the loop bench would close from the model's table | the start band and the step deck's lock voltage from direct oscillator runs at the corner; the model bench checks its table against direct runs (a quarter LSB, 5 % in gain) | model.table_err_lsb, table_gain_err_pct, table_ok (CI); loop.lock_vs_model_us | table check passed at every corner: 0.044, 0.098, 0.005 LSB and 0.63, 1.50, 0.71 % in gain (CI, table_ok = 1); the loop bench's start band and lock voltage come from its direct runs (bands 15, 22, 9 at tt, ss, ff); LOCK came 2.76, 2.76 and 2.96 µs after closing against the model's 3.24, 4.12 and 3.00 µs (CI run of c1c2483) |
| L11 a fault planted in the drawn ring's schematic reaches no bench | — | the band-bit swap planted on `zarin_vco`'s ring instance | comes with the faults (a later issue); not built yet |
| L12 the README's main command fails on a fresh machine | `make loop` fails only when the bench's simulation fails (its command exits non-zero or no lock.csv comes out) and draws its plot when rows are unmet | `make check-main`, run by `make test` in CI beside signoff: `make loop` on a short design run with rows unmet must exit 0, and on a bench whose lock deck cannot be built must exit non-zero | passed in the CI run of 170d39f (check_main.log: the short run exited 0 with rows unmet and drew its plot; the broken one exited non-zero) |

## Review of the logic, model and corners

| finding | what it changed | test or run | result |
|---|---|---|---|
| M1 the ring's off band legs float a node | each band leg is its mirror on vdd with two cascode switches on its drain that steer its current into the tail or into vss (gates at vcas or vdd), so no node floats and a hop moves no mirror's state; the floor behind a cascode; the iDAC reference diode in zarin_bias behind the same cascode on its own vcas copy; floor 23 fingers for the band plan (zarin_ring, zarin_bias; doc/failures/ring-drift-after-close.md) | the osc rows at the nine points; the VCO alone at ss drifting at most 0.02 %/µs at reltol 1e-3 and 1e-4; a hop's kick on the filtered line at most 0.1 % of f; the static phase error at every corner | the osc rows met at the nine points: f_0(VL) at most 332.3 MHz, f_31(VH) at least 897.8 MHz, overlap at least 54.62 % (CI run of 0a109e7); the tuning bench's binding points 336.0 MHz at ff, 85 °C and 895.9 MHz at ss, -40 °C, 7.9 % and 5.4 % inside the plan's 365 and 850 (`sim tuning --at temp=`); drift 0.00339 %/µs at ss at reltol 1e-3 and 0.0034 at 1e-4 (`sim loop --corner ss`, its drift deck), -0.0020, 0.0043, -0.0136 %/µs at tt, ss, ff in CI (0.148, 0.148, 0.039 with the first cut's legs, CI run of db9c862); a hop leaves 24 µV on the line, 0.019 % of f (scratch hop deck, failure note); static_phase_ps 8.93, 75.97, 32.95 ps (CI run of 0a109e7) |
| M2 the whole transistor loop costs an hour a corner | the loop bench in the specification's runs: the settling run (behavioural oscillator and divider, the logic through d_cosim), two transistor runs of ten reference cycles started in lock, the drift run; the whole deck is `make lock-deck` (bench lockdeck) | each bench's time from the CI run (README.md); the whole deck once at ss | CI run of db9c862: 2094 s, 35 minutes on 8 cores (within 45; the aim of 30 missed); the loop bench 1021, 1069 and 1307 s at tt, ss, ff side by side, over its 20 minutes at ff; the run of 688fcbb on the same benches: 1367 s, the loop bench 536, 543, 693 s, every budget met (the machine's speed varied 1.5 times; budget_bench_time in signoff/pending); the whole deck at ss: 7.006 µs in 4286 s of wall, 0.61 s a simulated ns (`make lock-deck CORNER=ss`, design run of 2026-12-21) |
| M3 the V-to-I's output mirror sets the jitter | zarin_v2i's output mirror and copies degenerated again, the output diode XPD plain and the size of a ring tail's V2I device (24/0.3), copied 1:1 at three times the current; the model bench's table traced: bench/osc.py read its periods at ck's edges, which its time step scatters by up to ±0.5 % a period, and now reads them at the ring's differential output (doc/failures/osc-table-ck-edge-scatter.md) | the jitter row at ss, each source named | jitter 9.28 ps at ss (ring 5.82, V-to-I 2.91, bias 1.66, iDAC line 5.52, pump 3.19, R 0.58), 7.58 at tt, 6.06 at ff, within the row and its 12 ps stretch (CI run of 0a109e7; 16.73 ps with the first cut, CI run of db9c862); the tables at -40 °C settle in every model bench of that run; V-to-I + bias + iDAC line 6.46 ps at ss, over its 4 ps budget, the iDAC line's filter resistor the largest part (signoff/pending, budget_v2i_noise; doc/failures/jitter-tail-line-noise.md) |
| M4 REF and the logic's outputs reach the blocks from ideal sources | REF through a kit clock buffer (sky130_fd_sc_hd__clkbuf_2) in zarin_top; the logic's switching outputs (mmd_rst, cp_en, park, parkb, bias_en) through kit buf_2 cells on the logic's own supply, its codes (band, p, n) through a stated 1 kΩ | every deck's netlist (bench/loop.py, bench/lockdeck.py: logic_drivers, zarin_top) | in every loop deck of the CI run; REF's path from the pin to the detector's input 142 ps at tt (settling run, design run of 2026-12-21), taken off when the transistor runs place REF against FB |
| M5 the sequencer's wait misses its margin at ss | W from 32 to 40 REF cycles (rtl/zarin_logic.sv, zarin_seq.sv) | the model's lock time and the bias and park figures at ss | W = 40 (1.60 µs) holds 48 % over the park (1.08 µs) and 57 % over the tail (1.02 µs) at ss; lock_us 18.78, 18.26, 18.50 µs at tt, ss, ff (CI, model); the loop closes 2.166 µs after its start (settling runs, CI) |
| M6 ten cycles started 1 ns off measure a correction, not a lock | two transistor runs side by side: A at the settling run's own phase error (count, spur, power), B 1 ns off (count, the correction's sign); the iDAC gate line held at the settling run's value while the ring starts; REF's first edge placed against FB's first, the detector idle | loop.tran_a_*, tran_b_* at every corner (CI) | run A: θ from -0.002 to 0.074 ns (tt), -0.022 to -0.435 (ss), 0.023 to -0.021 (ff) over its ten cycles; 31 output cycles in each of 10, 11, 10 FB periods; spur -44.25, -42.75, -46.62 dBc; power 7.328 mW at tt. Run B: θ off run A's from 1.002 to -0.139 ns (tt), 1.000 to -0.021 (ss), 1.000 to -0.152 (ff), Vctr 11.08, 15.04, 6.39 mV above run A's: the right way at every corner (CI run of db9c862). The run of f74d5ea judged B by its net Vctr move and read the wrong sign at ff (doc/failures/loop-settling-run.md) |
| M7 the static phase row would no longer see the oscillator | the drift run (the VCO alone, start band, lock voltage, park falling, 3 µs) and its term C_tot (r / Kvco) T_ref / Icp in static_phase_ps, both terms printed | loop.static_settle_ps, static_drift_ps, drift_r_pct_per_us at every corner (CI); the whole deck at ss | static_phase_ps 8.93, 75.97, 32.95 ps at tt, ss, ff: the settling run's 6.61, -65.81, 24.95 ps plus the drift term 2.32, -10.16, 8.00 ps (CI run of 0a109e7, with M1's steered legs); with the first cut's legs 180.78, 362.82, 2.42 ps, the drift term -181.89, -322.09, -23.93 ps (CI run of db9c862); the whole deck at ss read -337.06 ps with Vctr falling 9.53 mV/µs on the first cut's ring (design run of 2026-12-21), not rerun |
| M8 a behavioural divider would ignore mmd_rst | a counter in the d_cosim Verilog (bench/cosim/zarin_divbeh.sv), clocked by the selected band's d_osc, held on mmd_rst, its first FB edge on the k-th clock edge after the release and its delay, both measured by bench/blocks.py in the same run | the settling run's closing phase error (lock.csv) at every corner (CI) | θ at the first FB edge after the closing 1.118, 1.483, 1.185 ns at tt, ss, ff (CI run of db9c862, lock.csv), where a divider that ignored mmd_rst would close about 27 ns off at ss |
| M9 two checks of the requirement had no part that builds them | the layout fault with the layout: a via left out of the first tile's 2-LSB leg, a patch to `layout/zarin_ring.py` for a copy (`tests/cases/faults/leg_via_left_out.patch`), rebuilt from the script; the reset test in the logic bench: RST_N held low and released in 360 combinations of EN, REF, the bus, FB, lo, hi, up_late and dn_late, every output read while RST_N is low and at the 400 REF edges after the release, on the RTL (every flop set to x before each combination) and on Yosys's netlist with the kit's sky130_fd_sc_hd cell models; it found LOL at x (the release synchronisers of wd_ok and miss_ok have no RST_N reset), and LOL's at-once hold now reads them from one REF edge after rst_ok (rtl/README.md, Clocks and resets) | the faults group of `signoff run signoff/zarin_ring.toml` (the ring's LVS); the logic bench's reset_no_unknown and reset_no_unknown_gates | layout half: the fault turns the ring's LVS failing and is caught (faults 1 of 1, CI run of 3e60d52); reset half: passed, no output bit x or z in 160,944 reads of the 11 outputs on the RTL and as many on the gates (signoff sim of logic at 0fdc18a: cases 23, failures 0); on the RTL before the change both fail, in 120 and 319 of the 360 combinations (LOL at x; a design run on a copy) |
| M10 LOCK reads high for one cycle after a write of N | the lock detector takes the valid write as a restart: LOCK falls on the very REF edge that takes it, with cp_en and park; a refused write leaves it | logic bench lock_falls_with_the_loop (port and status bit 0, 1 ns after that edge, for writes of 16 and 31, refused writes of 40 and 15, and EN low) | passed (logic bench, CI); the case fails on the previous RTL (a design run on a copy) |
| M11 the watchdog's latency is quoted for a loop that does not move | the latency measured with the loop pulling FB down after the loss, and the bench's bound set from it | logic bench ref_loss_in_lock at N = 16 and 31 (plan values); the model with the RTL on the tt figures (a design run) | 941 ns at N = 16 and 829 ns at N = 31 (logic bench, with the watchdog's limit of 16); 967 and 794 ns in the model with the RTL at tt; the bound is 1.25 × 941 ns = 1.18 µs. Since N2 these are the watchdog's trip, the restart (940 and 828 ns on 2026-12-22); LOCK and LOL in lock fall on the second FB edge after REF's last edge (N2) |
| M12 CI fails on a fresh machine | `.ci/run` installs matplotlib with the rest; check-main writes its status whether or not it fails | `.ci/run` on a clean clone in a new virtual environment with an empty HOME | passed: the CI runs of db9c862 and 688fcbb, each on a clean clone in a new virtual environment with an empty HOME, installed every package and ended SIGNOFF OPEN, check-main passed (its log in the run's output); the run of f74d5ea got through the same install and check-main and failed only on the row locked at ff |
| M13 the watchdog takes a fast FB for a lost reference | its limit from 4 to 16 FB edges with no REF edge: the fastest FB, 2 × 1.86 GHz / 16 = 233 MHz, puts 9.3 FB edges in a REF period; armed in every state | logic bench fast_fb_no_trip (FB at 233 MHz through park, the search and the closing) and no_band_reaches (N = 16 and 31, frequencies halved and doubled, plan values); the model bench's no-band cases with each corner's measured table halved and doubled (noband_*) | fast_fb_no_trip passed (it fails with the limit of 4, a design run on a copy); no_band_reaches passed; the model bench's no-band cases: noband_fails = 0 at tt, ss and ff (CI run of db9c862); RANGE_ERR set where the corner's table holds no band for the target (N = 16 doubled at tt and ff, N = 31 halved at ss and ff), LOCK elsewhere, with no watchdog trip and one start in every case |

## Review of the two runs, the ring's legs and the layout

| finding | what it changed | test or run | result |
|---|---|---|---|
| N1 a band hop starves the ring for about 100 ns | the hop's falling switch gates land on vcas: bit drivers sized for the load, pull-downs eight times the pull-ups (the switch turning on leads), and a vcas sink XMC (200 µA still) whose gate follows vcas through a 1 pF MIM for about 15 ns (zarin_ring; doc/failures/ring-hop-vcas-kick.md); the osc bench's hop run; the model takes each hop's measured loss (doc/failures/model-hop-deficit-shape.md); the loop bench's run C hops in lock | osc bench hop run at every corner at -40 and 85 °C (rows hop_phase, hop_settling, the project's own); the model bench's ramp with the measured hits; loop bench run C | every hop lost at most 0.866 ns (ss, 85 °C) and left at most 0.41 % of its step 100 ns on (CI run of 3a8051f; ss, -40 °C 0.791 ns in a design run), where the first steered ring lost 58.96 ns (15 -> 16 at ss, -40 °C); ramp at ss 12.184 ns with the hits (12.181 instant); run C 6.33 ns peak at tt, -6.83 at ss (CI run of b20732b) and -7.11 at ff against the model's 6.01, -5.84 and -6.16, no slip, 31 cycles in every FB period; the search's SETTLE (160 ns) covers the slowest settling (62.2 ns); the iDAC line's kick, 130-350 µV, misses its 0.1 % budget (pending, budget_hop_line_kick) |
| N2 LOCK stays high through a short reference loss and the slips on its return | while LOCK is high, a second FB edge with no REF edge of either polarity since the one before clears LOCK and sets LOL at once (`zarin_refmiss`: FB samples REF's rise and fall toggles, release through a REF synchroniser); the watchdog keeps its 16-edge limit and the restart; REF's return without a trip starts the tracking's blanking again, so the loop's climb back from the rail moves no band (rtl/README.md, section Missing REF edge) | logic bench ref_gap_plan, _tt, _ss, _ff: REF lost 0.2, 1 and 10 µs at N = 16 and 31 from a cold start, on the plan's values and on each corner's measured figures (written in `tests/logic/corner_figures.py`, a design run of the model bench's measurement at the corner's temperature on 9ee74dd); ref_loss_in_lock (the watchdog's trip and hold); ref_step_25ns (REF 25 ns late in lock: no trip) | passed, cases 21, failures 0, 25.5 s (`python3 bench/logic.py` on a clean copy of 9ee74dd with this change, 2026-12-22; `signoff sim ... logic` met logic_failures on the same copy). LOCK low and LOL high on the second FB edge after REF's last edge: 61.3 to 68.7 ns after it (81.3 to 88.7 ns after its last rise) at every N and figure set, 68.7 ns at ff, N = 16; LOCK never high on a REF edge from the loss until 64 clean cycles after the return, no slip with LOCK high after; 0.2 µs: no watchdog trip, LOCK back 3.68 to 4.84 µs after the return at the same band; 1 and 10 µs: the watchdog trips 768 to 1081 ns after REF's last rise (1081 ns at ff, N = 16, the review's 1.08 µs) and restarts, LOCK back 18.00 to 18.96 µs after the return. On the previous RTL (a copy) ref_loss_in_lock and ref_gap_* fail (LOCK high on 3 REF edges after a 0.2 µs loss, on 1 after 1 µs at ff, N = 16); without the blanking's restart the band hops after 0.2 µs at N = 31 (plan, tt, ss) |
| N3 transistor run A is not in lock yet | the transistor runs enable the pump from their start (its cascodes took two cycles to return when it came on with the divider's release) and move Vctr and vc onto the transistor ring's own curve at the settling run's Vctr (two ring runs, the iDAC line held at the settling run's value); run A's theta drift over its spur window printed (doc/failures/loop-tran-pump-enable.md) | loop bench tran_a_theta_drift_ps_per_cycle beside spur_dbc; the whole transistor lock deck at tt and ss on the final ring | run A drifts 1.80, 0.86 and 0.77 ps a cycle at tt, ss and ff (CI runs of 3a8051f and b20732b), under 5; spur -73.66, -61.91 and -56.92 dBc (was -42.81 at tt); the lock deck (design runs on 076b60d): static phase error 10.01 ps and -27.54 ps, spur -80.32 and -68.04 dBc at tt and ss |
| N4 the review table is not where the requirement keeps it | not built yet: the folder doc/ and doc/design_review.rst come with the documents' issue (the logic's flow and the specification standing whole) | | open (signoff/pending) |
