# ZARIN review table

Each finding of the design review of the plan (R1–R10), and each case of the
second review of the plan, with the test or run that covers it and its
result. "Not built yet" means that the part the test needs comes in a later
issue; such a test stands in `signoff/pending`. Every figure names the run
that made it; `signoff sim B` is short for
`signoff sim signoff/zarin.toml B --corner tt`.

## Design review of the plan

| finding | what it changed | test or run | result |
|---|---|---|---|
| R1 FB counted through a REF synchroniser aliases | the logic counts FB with an FB-clocked counter in a REF-timed gate; slips by Gray-coded edge counts | logic cases at FB = 24, 25, 26 MHz and in lock | not built yet (logic) |
| R2 the lock detector's inputs were made by no block | the PFD holds the samplers up_late, dn_late; window τ − t_rst = 1.5–3 ns | PFD bench `signoff sim pfd`: window_up_ns, window_dn_ns; the logic case with a 5 ns standing error | PFD: PFD at tt: window 2.14 ns (REF leads) and 2.20 ns (FB leads), inside 1.5–3 ns; at ff 1.48 ns, a miss that comes with the corners (`--corner ff`); logic case not built yet |
| R3 tracking live at closure, random divider phase | zarin_div23 has a synchronous restart (mmd_rst) released on the closing REF edge | divider bench `signoff sim div`: restart_cycles; the loop bench closes on a REF edge with mmd_rst; model cold starts at random phases | divider at tt: restart_cycles = 1 at 775 and 1500 MHz; the loop bench releases mmd_rst 0.3 ns after a REF edge; model and logic not built yet |
| R4 lock-time budget and park | second park switch to the R–C node | ladder bench `signoff sim park`: park_vctr_us, park_vc_us; the model's lock_us | ladder at tt: park_vctr_us = 0.59, park_vc_us = 0.76 (≤ 2 µs); model not built yet |
| R5 jitter budget at the nominal bandwidth | ring budget through \|1 − H\|² at ss, fc ≥ 0.6 MHz | the model's jitter by source at ss | not built yet (model) |
| R6 band plan margin against the extracted ring | devices carry ad/as/pd/ps; each ring node a 15 fF wire load; band plan f_31(VH) ≥ 850 MHz at ss, f_0(VL) ≤ 365 MHz at ff | tuning bench `signoff sim tuning` at tt (and by hand at ss, ff); the osc rows at both temperature ends; schematic against extracted per band | every device carries ad/as/pd/ps and each ring node 15 fF; at tt f_31(VH) = 1019.6 MHz, f_0(VL) = 317.8 MHz; by hand (`--corner ss`, `--corner ff`) f_31(VH) = 946 MHz at ss, f_0(VL) = 352 MHz at ff; osc rows and layout not built yet |
| R7 band step and span drifted apart with temperature | iu and idac from VDD/R references in zarin_bias | bias bench `signoff sim bias`; osc overlap at -40 and 85 °C at every corner | bias at tt: iu = 3.02 µA, idac = 19.99 µA, each from an amplifier holding VDD/2 across res_high_po; iu and idac within 2 % from -40 to 85 °C (`--at temp=-40,85`); osc rows not built yet |
| R8 end bands judged at VM | the loop closes anyway at band 0 or 31; RANGE_ERR only after the blanking | model cold start at N = 16 and 31 at every corner; the no-band case | not built yet (model, logic) |
| R9 loss of reference left LOCK high | floor unit in zarin_ring keeps band 0 running at Vctr = 0; FB-clocked watchdog | tuning bench: f_b0_v0_mhz; logic case of REF stopping in lock | tuning at tt: f_b0_v0_mhz = 286.1 (band 0 runs at Vctr = 0); logic not built yet |
| R10 the loop bench and CI did not fit | the loop deck starts closed at the band its own search picks; no fault aims at a loop row; cold start outside CI | CI's wall time, recorded at each landing in README.md | the loop deck runs 5 µs (not 12), from the lock voltage that its own oscillator decks give, with KLU; CI time in README.md |

## Second review of the plan

Both cases were read against the plan and hold for it: the plan as written
has the gap each describes. Neither could be simulated, since the logic is not
built yet; the rule that closes each stands in the logic's description
(`rtl/README.md`) and the case in `signoff/pending`.

| case | what holds for the plan | test | result |
|---|---|---|---|
| 1 EN cannot switch the PLL off once the reference has stopped | EN reaches the sequencer only through two REF-clocked flops, so with REF stopped EN low never arrives and bias_en, cp_en stay high | logic case: REF stops, then EN falls (and the reverse order); bias_en, cp_en and LOCK fall with no REF edge | not built yet (fault_en_without_ref) |
| 2 a brief reference loss in band 0 sets RANGE_ERR and keeps LOCK low | nothing restarts the sequencer or the blanking after a watchdog trip, so band 0 with lo high after the blanking meets the RANGE_ERR condition | logic case: N = 16 locked in band 0 at ff, REF stops for 10 µs and returns; LOCK returns, RANGE_ERR clear | not built yet (fault_range_err_after_ref_loss) |
