=========================
ZARIN design review table
=========================

One row for every finding of the design review (R1-R10 with the second
review's two cases, L1-L12, M1-M13, N1-N4, P2, P3, P7 and P10, and Q1-Q7;
the fifth review's other findings are open): the failing case, its severity, the fix or the reason for none, and the test or run that
covers it, with its result and the run that made it. The long form, grouped,
is the datasheet, section Design review: tests and results.

| Severity, judged by the failing case: **high**, the PLL fails a row of the specification, loses lock or reports a wrong LOCK, LOL or RANGE_ERR;
| **medium**, a figure, bench or check is wrong, missing or cannot fail; **low**, documentation, tooling or a bench's cost.

Runs: *CI run of X* is the whole CI run (``bash .ci/run``) of commit X, the
figure from the named bench; *release run of 8e2fee9* is ``signoff run -j 24
signoff/zarin.toml --release`` of that commit, every row and every planted
fault; *signoff sim of B at X* is a design run of bench
B alone; *design run* is any other run, named by its date or commit.
*(0fdc18a)* after a logic case is the signoff sim of logic at 0fdc18a (cases
23, failures 0). A result that is unmet stands in the pending list under the
key named.

.. list-table::
   :header-rows: 1
   :widths: 34 8 28 30

   * - failing case
     - severity
     - fix or reason for none
     - test or run
   * - **R1** FB counted through a REF synchroniser aliases: near the right
       band FB (about 25 MHz) reads as its beat, the search ends at band 31
       with RANGE_ERR and false slips show in lock.
     - high
     - FB counted by an FB-clocked counter in a REF-timed gate, read once
       frozen; slips by a Gray-coded FB edge count against REF's.
     - Logic cases ``search_fb_24_25_26``, ``cold_start_every_n``,
       ``drift_hops_up``, ``drift_hops_down``: passed (0fdc18a).
   * - **R2** The lock detector's inputs were made by no block: wired by
       position, LOCK rises 64 cycles after EN whatever the phase.
     - high
     - The PFD holds the samplers up_late and dn_late; lock window
       τ − t_rst of 1.5-3 ns.
     - Window 2.069, 2.543, 1.603 ns at tt, ss, ff (model bench, CI run of
       3e60d52); case ``standing_error_5ns`` passed (0fdc18a); planted fault
       ``lock_count_16`` caught (faults group 6 of 6, CI run of 3e60d52).
   * - **R3** Tracking was live at closure, with a random divider phase: a
       30 ns start error holds Vctr past VH, the band hops up and back, 5 µs
       or more lost.
     - medium
     - The divider restarts on the closing REF edge (mmd_rst); closure
       clears the tracking counters and starts the blanking.
     - Cases ``closure_no_hop``, ``cold_start_every_n`` passed (0fdc18a);
       model cold starts at every N and corner: one band from closing to LOCK
       in all 48 (model bench, CI run of c1c2483).
   * - **R4** The lock-time budget left terms out and the park could not be
       met: 26.7-29.5 µs of 30 once counted; one switch parks in 4-5 µs.
     - medium
     - Bits 4..2 counted over 32 cycles, 1..0 and the neighbour over 64; a
       second park switch to the R-C node.
     - Row ``lock_time``: 18.86, 19.06, 18.70 µs at tt, ss, ff, worst over
       N = 16..31; park within ±10 mV of VM in 0.768, 1.077, 0.534 µs (model
       bench, CI run of 3e60d52).
   * - **R5** The jitter budget was set at the nominal bandwidth: at ss,
       fc 0.45 MHz, the ring alone gives 13.6 ps and all sources 15.9 ps,
       over the 15 ps row.
     - high
     - The ring's budget stated through \|1 − H\|² at the lowest crossover
       at ss: L(1 MHz) ≤ -95 dBc/Hz, 1/f³ corner ≤ 200 kHz.
     - Row ``jitter`` at ss: 11.16 ps, met (model bench, CI run of b20732b);
       ring L(1 MHz) -100.8 dBc/Hz, met; its 1/f³ corner 1070 kHz, unmet,
       pending ``budget_ring_flicker`` (CI run of 3e60d52).
   * - **R6** The band plan's margin could not absorb the extracted ring: at
       0.45-0.8 of the bare schematic, band 31 at VH at ss falls to
       415-735 MHz.
     - high
     - Devices carry their fingers' ad/as/pd/ps; f_31(VH) ≥ 850 MHz,
       f_0(VL) ≤ 365 MHz; once drawn, every bench simulates the extraction.
     - Osc rows, extracted, nine points: f_31(VH) ≥ 867.9 MHz, f_0(VL)
       ≤ 299.2 MHz (CI run of 3e60d52); extracted / schematic 0.773-0.858
       per band (datasheet, section The ring core's layout).
   * - **R7** Band step and span drifted apart with temperature: from 27 to
       85 °C step/span rises 1.37 times and the overlap falls to 18 %.
     - high
     - The band iDAC unit and the pump unit from VDD/R references
       (res_high_po).
     - Row ``band_overlap`` at -40, 27, 85 °C, every corner: at least
       49.52 % (osc bench, CI run of 3e60d52).
   * - **R8** The end bands were judged at VM: at ff, -40 °C, N = 16, band 0
       reads "too fast" and RANGE_ERR is set though the loop would lock.
     - high
     - At band 0 or 31 the loop closes anyway; RANGE_ERR only if lo or hi
       still holds after the blanking.
     - Case ``no_band_reaches`` passed (0fdc18a); model cold starts at
       N = 16..31 lock at every corner (row ``lock_time`` met, CI run of
       3e60d52).
   * - **R9** Loss of reference left LOCK high on a stopped clock: Vctr
       falls to 0, the ring stops, the logic freezes with LOCK = 1 and LOL
       never set.
     - high
     - A floor unit keeps band 0 running at Vctr = 0; an FB-clocked watchdog
       clears LOCK and sets LOL with no REF edge.
     - Band 0 at Vctr = 0: 140.8, 116.1, 192.9 MHz at tt, ss, ff (osc bench,
       CI run of 3e60d52); case ``ref_loss_in_lock`` passed (0fdc18a).
   * - **R10** The loop bench and CI did not fit: a 30 µs cold-start deck
       costs 19-39 min a corner and CI passes 120 min on 2 cores.
     - low
     - The loop deck starts closed at a band from its own oscillator runs;
       no fault aims at a loop row; the transistor cold start is a make
       target outside CI.
     - CI run of 3e60d52: 38.0 min on 8 cores, loop bench 652-820 s a
       corner; the CI run of b20732b passed 44 min: unmet, pending
       ``budget_bench_time``.
   * - **Second review, case 1** EN cannot switch the PLL off once the
       reference has stopped: EN reached the sequencer only through REF
       flops.
     - high
     - EN low resets the sequencer at once, with no REF edge; the
       registers keep their values.
     - Cases ``en_without_ref``, ``en_rst_every_state`` passed (0fdc18a);
       planted fault ``en_without_ref`` caught (faults group 6 of 6, CI run
       of 3e60d52).
   * - **Second review, case 2** A brief reference loss in band 0 sets
       RANGE_ERR and keeps LOCK low: nothing restarted the sequencer or the
       blanking after a watchdog trip.
     - high
     - REF's return after a trip restarts the sequencer, RANGE_ERR cleared;
       a loss that trips nothing restarts the blanking.
     - Case ``ref_loss_in_band0`` passed (0fdc18a); planted fault
       ``range_err_after_ref_loss`` caught (faults group 6 of 6, CI run of
       3e60d52; 5 cases fail with it, design run on a copy of 0fdc18a).
   * - **L1** The step comparison could not fail: the largest phase error
       after the 2 ns step is the step itself, so any model matches within
       1 %.
     - medium
     - Also compare the overshoot, θ's largest excursion of the opposite
       sign: row ``model_overshoot``, within 20 %.
     - Row ``model_overshoot``: 19.03, 14.43, 5.29 % at tt, ss, ff, met
       (loop bench, CI run of b20732b).
   * - **L2** The settling time read the end of the run: the deck ended with
       θ still outside ±100 ps and printed the time to its end.
     - medium
     - The settling run runs until settled; a run that ends unsettled gives
       no time and fails the comparison.
     - Row ``model_settling``: 10.26, 12.07, 3.85 %, met (CI run of
       b20732b); check-main's short run ends unsettled, row not measured
       (CI run of 170d39f; check-main passed, CI run of 3e60d52).
   * - **L3** The V-to-I has no gain at the window's bottom in the cold: at
       ss, -40 °C Gm falls to 0 near VL, Kvco to 57 MHz/V, and the
       crossover collapses.
     - high
     - A low-Vt follower with a level-shift follower driving the output
       device, and self-biased cascodes.
     - V-to-I Gm spread over [VL − 0.1, VH + 0.1] at -40 °C, the corner's
       temperature and 85 °C: 0.64-5.04 %, within ±15 % (model bench, CI
       run of 3e60d52).
   * - **L4** The benches cost too much to add the logic and a settled step:
       about 60 min a corner in one deck, 2.4 CPU hours of oscillator decks.
     - low
     - The loop bench in the specification's runs (M2); oscillator points
       share one ngspice run a corner and temperature.
     - CI run of de13aeb: 46.3 min, loop 2293-2487 s a corner, osc
       2597-2645 s a point, model 2227-2371 s a corner, every run at once:
       unmet, pending ``budget_bench_time`` (landing CI of 0d4dad1: 37.4
       min; CI run of 3e60d52: 38.0 min).
   * - **L5** The loop was never shown to acquire: every transistor run
       started at its band's lock voltage, so a loop that cannot pull in
       from VM would pass.
     - medium
     - With the logic in the deck the sequencer parks Vctr and vc at VM and
       closes; the loop acquires from there.
     - Settling run, every corner: closed from VM at 2.165 µs, LOCK at
       5.565, 4.805, 5.325 µs, locked 1 (loop bench, CI run of 3e60d52;
       datasheet, section Plots); whole lock deck at tt, ss (design runs on
       076b60d).
   * - **L6** The band plan binds at the other temperature ends: f_31(VH) at
       ss, -40 °C was 822 MHz and f_0(VL) at ff, 85 °C 408 MHz, failing
       ``range_low``.
     - high
     - f_31(VH) ≥ 850 MHz and f_0(VL) ≤ 365 MHz at every corner and both
       temperature ends, schematic and extracted.
     - Osc rows at -40 and 85 °C, extracted: 867.9 MHz at ss, -40 °C and
       299.2 MHz at ff, 85 °C, met (CI run of 3e60d52); ring row ``f_top``
       875.0 MHz at ss, -40 °C (CI run of b20732b).
   * - **L7** The band iDAC's reference line sets the ring's noise:
       unfiltered, L(1 MHz) near -80 dBc/Hz, about 23 ps at ss against the
       15 ps row.
     - high
     - The iDAC reference diode in zarin_bias, an RC filter on the
       mirror-gate line (800 kΩ, 20 pF), bypassed during park.
     - Pole 9.1, 7.2, 11.3 kHz (signoff sim of bias, design runs); the
       line's own jitter share 6.82 ps at ss; with V-to-I and bias 7.48 ps
       against 4: unmet, pending ``budget_v2i_noise`` (CI run of 3e60d52).
   * - **L8** Magic's extraction multiplies the deck's cost: a device a
       finger takes the lock deck to about 1.3 s a simulated ns, over two
       hours.
     - low
     - The benches simulate the project's own extracted netlist, parallel
       fingers of equal model, W, L and nets folded into m.
     - Loop bench's run A at tt, first 100 ns: 0.263 s a ns schematic,
       0.256 folded, 2.94 with Magic's 4,244 fingers (ngspice, design run
       of 2026-12-22).
   * - **L9** The model could not reproduce the static offset: at ss the
       loop's 86 ps is mostly the pump's switching charge, which DC currents
       do not give.
     - medium
     - The model takes the measured charge a cycle at lock and the
       detector's skew; settling judged from the loop's own offset.
     - Model 10.31, -11.34, 27.62 ps beside the loop's 2.39, -47.22,
       33.84 ps (loop bench, CI run of 3e60d52); pump's share at ff 27.6 ps
       of 20: unmet, pending ``budget_pump_charge``.
   * - **L10** The loop bench would close from the model's table: a table a
       few per cent off closes about 4 % off, LOCK 1.7 µs late, past a
       fixed deck's judged 2 µs.
     - medium
     - Start band and lock voltage from direct oscillator runs; the table
       checked to a quarter LSB and 5 % in gain.
     - Table 0.007, 0.018, 0.007 LSB and 0.69, 0.93, 0.24 % in gain; LOCK
       -0.32, -1.44, +0.20 µs off the model's prediction (CI run of
       3e60d52).
   * - **L11** A fault planted in the drawn ring's schematic reaches no
       bench: every bench simulates the extraction, so a band-bit swap there
       cannot move the overlap.
     - medium
     - Plant it on zarin_vco's ring instance, which is not drawn: fault
       ``band_bits_swapped`` against row ``band_overlap``; the pump's cut
       leg, ``pump_leg_cut``, against ``bandwidth_low``.
     - Both caught in the release run of 70b8246 (``--release``, faults 8
       of 8): overlap -318.26 to -299.71 %, bandwidth 0.0004 to 0.0006 MHz;
       not run in CI (cost), pending ``faults``.
   * - **L12** The README's main command fails on a fresh machine: ``make
       loop`` stopped with Error 1 and no plot while rows were unmet; CI ran
       only ``make test``.
     - medium
     - ``make loop`` fails only when the simulation fails; it prints unmet
       rows and draws its plot.
     - ``make check-main`` in CI (exits 0 with rows unmet, non-zero on a
       broken deck): passed (CI runs of 170d39f and 3e60d52).
   * - **M1** The ring's off band legs float a node: it creeps after every
       start and hop; at ss Vctr falls 5.2 mV/µs, 153 ps of a 195 ps static
       phase error.
     - high
     - Each band leg a mirror on vdd with two cascode switches on its drain
       steering its current into the tail or vss.
     - VCO alone at ss: 0.00339 %/µs at reltol 1e-3, 0.0034 at 1e-4
       (signoff sim of loop, 2026-12-21); static phase 52.99 ps at ss (CI run
       of b20732b); hop kick on the line unmet, pending
       ``budget_hop_line_kick``.
   * - **M2** The whole transistor loop costs an hour a corner: a CI run
       ended after 143 min with 8 of 25 rows measured.
     - medium
     - The loop bench in the specification's runs; the whole deck a make
       target (``make lock-deck``) with recorded results.
     - Loop bench 2293-2487 s a corner beside every other run, CI 46.3 min
       (CI run of de13aeb): unmet, pending ``budget_bench_time``; whole deck
       at tt, ss 5538, 5058 s (design runs on 076b60d).
   * - **M3** The V-to-I's output mirror sets the jitter: undegenerated, it
       gives 14.6 ps of 16.7 ps at ss, over the 15 ps row.
     - high
     - The output mirror degenerated, its diode plain, copied 1:1 at three
       times the current; the table's reading traced.
     - Row ``jitter`` at ss: 11.16 ps, met (CI run of b20732b); V-to-I share
       2.65 ps (CI run of 3e60d52), 14.59 ps with the first cut.
   * - **M4** REF and the logic's outputs reach the blocks from ideal
       sources: a PWL REF into the detector, dac_bridge outputs straight
       into the blocks.
     - medium
     - REF through a kit clkbuf_2 in zarin_top; the logic's switching
       outputs through kit buf_2 cells, its codes through 1 kΩ.
     - Every deck the loop and lock-deck benches write; REF's path from pin
       to detector 142 ps at tt (design run of 2026-12-21).
   * - **M5** The sequencer's wait misses its margin at ss: W = 32 cycles
       leaves 18 % over the park, where the plan asks 30 %.
     - medium
     - W = 40 REF cycles (1.60 µs), the lock time following.
     - Park 1.077 µs at ss, 48 % to spare (model bench, CI run of 3e60d52);
       tail 1.12 µs with N1's sink, 43 % (design run); ``lock_time`` met.
   * - **M6** Ten cycles started 1 ns off measure a correction, not a lock:
       the sideband comes 7-21 dB above a locked figure, and the ring's
       start kicks the gate line.
     - medium
     - Run A at the settling run's own phase error, run B about 1 ns off;
       the gate line held while the ring starts.
     - Row ``locked`` (31 cycles a FB period, B correcting the right way):
       1 at tt, ss, ff; spur -73.66, -61.91, -56.92 dBc (loop bench, CI run
       of b20732b).
   * - **M7** The static phase row would no longer see the oscillator: the
       behavioural oscillator cannot drift, so 195 ps at ss would read about
       40 ps and pass.
     - medium
     - A drift run of the VCO alone in transistors adds
       C_tot (r / Kvco) T_ref / Icp; both terms printed.
     - Row ``static_phase_error``: 1.17, 52.99, 30.13 ps, both terms
       printed (CI run of b20732b); whole deck at ss -27.54 ps (design run
       on 076b60d).
   * - **M8** A behavioural divider would ignore mmd_rst: d_fdiv loads its
       count at time 0, so at ss the loop closes about 27 ns off.
     - medium
     - A divider in the d_cosim Verilog that restarts on mmd_rst with the
       measured latency and delay.
     - θ at the first FB edge after closing 1.118, 1.483, 1.185 ns at tt,
       ss, ff (settling run, CI run of db9c862).
   * - **M9** Two checks of the requirement had no part that builds them: a
       planted fault in the layout, and a reset test failing on any unknown
       output.
     - medium
     - Fault ``leg_via_left_out`` in the layout script; reset cases on the
       RTL and the gates; the logic's flow.
     - Fault caught by the ring's LVS (CI run of 3e60d52);
       ``reset_no_unknown``, ``reset_no_unknown_gates`` passed (0fdc18a);
       flow: setup 6.777 ns, hold 0.140 ns, DRC 0, 0.447 mW (flow bench,
       release run of 8e2fee9).
   * - **M10** LOCK reads high for one cycle after a write of N: for 40 ns
       LOCK is 1 with the loop open at the new ratio.
     - high
     - LOCK falls on the REF edge that takes a valid write, with cp_en and
       park; a refused write leaves it.
     - Case ``lock_falls_with_the_loop`` passed (0fdc18a); it fails on the
       RTL before (design run on a copy).
   * - **M11** The watchdog's latency is quoted for a loop that does not
       move: FB slows after the loss; LOCK fell 316-346 ns after it, against
       270 quoted.
     - medium
     - The latency measured with the loop pulling FB down; the case's bound,
       1.18 µs, from the worst.
     - Case ``ref_loss_in_lock``: trip 940 and 828 ns at N = 16, 31
       (logic bench, design run of 2026-12-22); passed (0fdc18a).
   * - **M12** CI fails on a fresh machine: ``.ci/run`` installed no
       matplotlib, and check-main failed without writing its status.
     - medium
     - ``.ci/run`` installs what every target it runs imports; check-main
       writes its status either way.
     - ``bash .ci/run`` on a clean clone, new virtual environment, empty
       HOME: check-main passed (CI runs of db9c862, 688fcbb, 3e60d52).
   * - **M13** The watchdog takes a fast FB for a lost reference: 4 FB edges
       trip it above 100 MHz of FB; a no-band case restarts for 60 µs and
       never sets RANGE_ERR.
     - high
     - A limit of 16 FB edges, above the fastest FB a search or no-band
       case makes (233 MHz); no-band cases on each corner's figures.
     - ``fast_fb_no_trip``, ``no_band_reaches`` passed (0fdc18a); model
       no-band cases: no trip, but tt, N = 16 doubled ends with RANGE_ERR:
       unmet, pending ``noband_tt_edge`` (CI run of 3e60d52).
   * - **N1** A band hop starves the ring for about 100 ns: switch-gate
       charge lifts vcas; 15 → 16 at ss, -40 °C loses 56.7 ns, a slip at
       every mid-code hop.
     - high
     - A fixed-gate cascode vcas sink that follows the kick, bit drivers
       sized; each hop measured and applied by the model.
     - Rows ``hop_phase`` and ``hop_settling`` (model bench): 0.591,
       0.865, 0.508 ns lost, at most 0.38 % of a step left, at tt, ss, ff
       (release run of 8e2fee9); run C hops in lock with no slip (loop bench,
       same run); line kick unmet, pending ``budget_hop_line_kick``.
   * - **N2** LOCK stays high through a short reference loss and the slips on
       its return: at ff, N = 16, a 1 µs loss never trips the watchdog.
     - high
     - In lock, a second FB edge with no REF edge between clears LOCK and
       sets LOL at once (``zarin_refmiss``).
     - Cases ``ref_gap_plan``, ``_tt``, ``_ss``, ``_ff``: LOCK low
       61.3-66.7 ns after REF's last edge, on the corner figures of the
       release run of 70b8246 (logic bench by hand, 2026-12-23); passed.
   * - **N3** Transistor run A is not in lock yet, so its spur is its
       start's: θ moves -5 to +143 ps over ten cycles at tt, spur -42.8 dBc.
     - medium
     - Runs A and B start on the transistor ring's own curve, the pump on
       from the start; the whole lock deck run at tt and ss.
     - Run A drifts -0.67, 3.02, 0.89 ps a cycle, spur -69.95, -64.28,
       -54.04 dBc at tt, ss, ff (loop bench, release run of 8e2fee9); whole
       deck: 10.01, -27.54 ps, -80.32, -68.04 dBc at tt, ss (design runs on
       076b60d).
   * - **N4** The review table is not where the requirement keeps it: a long
       table without severity, and test inputs spread under tests/.
     - low
     - The documents' folder doc/, this table in four columns, a row a
       finding; test inputs in tests/cases/.
     - This table: 41 rows of four cells, parsed by docutils without a
       warning (design check); tests/cases/ holds the nine fault patches and
       check-main's two configurations (CI run of de13aeb, check-main
       passed, faults caught).
   * - **P2** The crossings were never run, and the pump's replica lost its
       input pairs in the cold: at ss, 1.71 V, -40 °C the up-down mismatch
       reached 8.27 % at N = 31 and the dummy 437.8 mV off Vctr with down on;
       the model took the pump at the corner's own temperature only.
     - high
     - The replica's load, PMOS pair and output in lvt, the PMOS pair into
       its own diodes; ``make crossings`` with its table; the model's pump
       and detector at -40 and 85 °C, interpolated in the ramps.
     - Bench cp at ss, -40 °C: 0.52 %, dummy 1.3 / 2.6 / 1.3 mV (design
       run, 2026-12-23); row ``pump_mismatch`` at every corner and both
       temperature ends (CI run of 9040666); ``make crossings`` (crossings
       table, 2026-12-23): every block works at every crossing, misses
       pending ``kvco_plan``, ``crossing_pfd_window``,
       ``crossing_ladder_park``, ``budget_pump_charge``; ramp rows on the
       new model (CI run of 9040666).
   * - **P3** RANGE_ERR dropped LOCK while the frequency was exact: at tt,
       every frequency doubled, N = 16, the loop locked at band 0 inside the
       low comparator's hysteresis and RANGE_ERR cleared LOCK.
     - high
     - RANGE_ERR no longer forces LOCK low (``zarin_lockdet``).
     - Logic case ``range_err_locked_band0``: LOCK 1, RANGE_ERR 1, LOL 0
       (signoff sim of logic, 2026-12-23, 25 cases, failures 0); the model
       bench's no-band cases (CI run of 9040666).
   * - **P7** With RANGE_ERR not forcing LOCK, a loop pinned at a rail a
       little short of 25N MHz could raise LOCK after 64 clean cycles.
     - high
     - While RANGE_ERR stands LOCK needs 4096 consecutive clean cycles and
       falls on the first bad one.
     - Logic case ``range_err_rail_short`` (band 31 0.05 % short at VDD):
       LOCK never high, RANGE_ERR 1 (signoff sim of logic, 2026-12-23); it
       fails with a 64-cycle count (design run on a copy).
   * - **P10** No run had device mismatch.
     - medium
     - Rows with samples at tt (3sigma): ``pump_match``, ``cmp_lo_offset``,
       ``cmp_hi_offset``, ``pfd_skew``, ``carry_overlap_7_8``, ``_15_16``,
       ``_23_24`` on the short benches cp_mm, cmp, pfd_mm and carries;
       ``mult`` beside ``m`` on every folded MOSFET so that the kit's
       mismatch sees each finger.
     - CI run of 9040666; misses pending ``zarin:spec:pump_match``,
       ``cmp_lo_offset``, ``pfd_skew``.
   * - **Q1** The mends on record were not in the product: pump_match
       8.78 %, cmp_lo_offset -12.50 mV, pfd_skew -24.89 ps at 3sigma (CI run
       of b7d7c53); the PFD's lock window 3.07 / 3.13 ns and the ladder's
       park 2.17 µs at ss, 1.71 V, -40 °C.
     - high
     - zarin_cp: unit source 12/4, sink 6/4, the NMOS reference as 16
       units at 16 Iu; zarin_cmp_lo: input pair 64/0.5, loads, latch and
       output mirror at twice W; zarin_ladder: park switch XMn1 in lvt;
       zarin_pfd: clocked stages and output latches at two fingers, the
       RC's receiver in lvt, the RC 20 µm, the stages after it at L = 0.15.
     - Rows with samples in the CI run of 7d125a6: pump_match 1.65 %, cmp_lo_offset -7.24 / +6.31 mV,
       pfd_skew -16.13 / +9.46 ps (3sigma, 20 samples); ``make crossings`` of 2b82b72
       with zarin_pfd rerun on 8abbc2e: park 1.061 / 1.183 µs, lock window
       2.68 ns (at ff the model bench reads 1.493 ns, 7 ps under 1.5 ns, and bench pfd 3.31 ns, its samplers rising again at a large lead: pending ``crossing_pfd_window``, ``pfd_sampler_race``) at ss, 1.71 V, -40 °C (doc/crossings.md).
   * - **Q2** The no-band case judged LOCK by the window, not by the
       frequency: at ff, N = 16 doubled, the loop holds 400 MHz below VL
       with LOCK high and the case read wrong.
     - medium
     - Each case judged by the pins: RANGE_ERR from lo or hi held at an
       end band after the blanking; LOCK high only with no slip over the
       4096 cycles before the read, low where no Vctr in [0, VDD] reaches
       the target; slips and peak θ printed beside each case.
     - Traced at ff (LOCK from the 64-cycle rule inside the blanking, no
       slip after); model bench noband_fails 0 at tt, ss and ff (design
       runs of 2026-12-23) and 0 at every corner in the CI run of 7d125a6; a band 31 0.05 % short with a
       16-cycle lock detector on a copy reads wrong.
   * - **Q3** The crossings' table was not of one design.
     - low
     - ``make crossings`` once after the mends, its jobs count recorded.
     - doc/crossings.md from the run of 2b82b72, zarin_pfd rerun at the
       four crossings on 8abbc2e (the detector's output buffers as before):
       every block works at every crossing; misses: the ring's Kvco at
       ss_cold and ss_rc_low (``kvco_plan``); the pump's charge at lock
       at ss_cold and ff_rc_high (``budget_pump_charge``).
   * - **Q4** The pump's charge at lock missed its 20 ps share in the cold
       (21.5 / 29.2 ps at N = 16 / 31, ss, 1.71 V, -40 °C; 27.6 ps at ff).
     - medium
     - Tried: the complements through stages alike the true path's,
       cross-coupled, with a 2 kΩ lag (9f515b0): within 6.2 ps at every
       corner and crossing in the q_lock deck, but the loop's settling run
       at ss stalled near +80 ps after the step (a low-gain stretch), so
       withdrawn (8abbc2e).
     - Pending ``budget_pump_charge`` with six attempts; the CI run of 7d125a6: model
       static phase model_static_phase_ps 1.78, 16.74, 13.03 ps at tt, ss, ff; at the crossings (q_lock deck on 8abbc2e) -21.97 / -27.87 ps at ss_cold and 23.1 / 16.24 ps at ff_rc_high, missed (doc/failures/pump-charge-at-lock.md).
   * - **Q5** Project files named a lead and helpers; ``make loop`` printed
       nothing for 16 minutes.
     - low
     - Failure notes and README in the project's terms; ``make loop``
       prints each ngspice run of the loop bench as it starts and ends.
     - Reading; ``make loop`` on tests/cases/main (check-main's
       configuration, 2026-12-23): the runs printed as they start and end.
   * - **Q6** The pump's planted fault no longer applied.
     - medium
     - The patch rebuilt on the mended pump; a second entry,
       ``pump_leg_cut_mismatch``, plants it against row pump_mismatch on
       every landing.
     - ``patch --dry-run``: all ten fault patches apply; the CI run of 7d125a6: faults
       8 of 8 (the pump's leg cut against pump_mismatch among them); pump_leg_cut (model at tt) and band_bits_swapped (osc at
       tt) on patched copies of 019debd: bandwidth_low 0.0004 MHz,
       band_overlap -309.01 %; the ``--release`` run not made (pending
       ``faults``).
   * - **Q7** The project's measurements had no tests of their own.
     - medium
     - tests/bench/test_readers.py: 54 cases of known answers, worst picks
       in both orders and garbled inputs, model/jitter.py's self-check
       among them, run by bench readers (row reader_failures); read_raw,
       spur and step_figures now refuse garbled input.
     - the CI run of 7d125a6: reader_failures 0 of 54 cases; planted swap
       ``pairing_ref_fb_swapped`` (REF and FB in pair_edges): 6 cases fail
       on a copy, caught as a fault in the CI run of 7d125a6.

