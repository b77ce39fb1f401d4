# ring: a band hop starves the ring through vcas

**Seen.** Design review, N1: on the extracted ring alone, a carry hop lost 35 ns
of output phase at tt (15 -> 16) and 57 ns at ss, -40 C, against an instant step
to the final frequency; at N = 31 that is more than a reference period at the
detector. Reproduced with the osc bench's hop run (bench/osc.py, `hop_run`: the
VCO with the real bias, park low, Vctr at 0.48 VDD, the bits through the logic's
kit output cells), extracted ring of 9ee74dd, tt, 100 points a cycle, design run
of 2026-12-22: 15 -> 16 lost 37.5 ns and was not settled 236 ns later (57 % of
the step left at 100 ns); 16 -> 15 lost 15.5 ns; vcas rose 223 mV.

**Cause.** Two things, seen on the gates in the same run:
- Every switch gate that falls at a hop falls to vcas, and its charge goes into
  vcas, which only XCC (8 pF) and a 20 uA sink held: vcas rose 170-250 mV and came
  back at 20 uA, over about 100 ns.
- The drivers pulled down through a 1 um NMOS whose source is vcas (0.63 V at tt,
  with its body effect) and pulled up through a 2 um PMOS from vdd: gt4 took
  50 ns to fall from 1.8 to 1.0 V while its partner rose in about 5 ns. The switch
  that turns off beat the one that turns on, so each toggled leg's mirror drain
  went to vdd (the state change that review M1 had removed), and the legs still
  on lost their Vsg to the risen vcas.

**Attempts** (the same hop run on the schematic ring, tt, 15 <-> 16 unless named):
1. Drivers sized for their load (pull-downs 1-16 um, pull-ups half of that) and a
   sink whose gate follows vcas through a 1 pF MIM capacitor, biased by a 4 uA
   diode directly (coupling about 10 ns), 20 uA still: lost 1.43 and 1.19 ns
   (schematic before: 13.0 and 4.7 ns), but 2.8 % of the step left at 100 ns:
   the gate's coupling ended long before vcas came back (a 20 uA slope), and the
   pull-downs, weakened by vcas's rise, still let gt4 lag gd4.
2. Pull-downs 2-32 um, eight times the pull-ups; the sink 100 uA still (XCB 25
   fingers at the same density); its gate fed through a long NMOS (L = 20, about
   200 kohm): lost 0.41 and 0.07 ns, settled in 6 ns. The operating point did
   not converge at ss, -40 C (the L = 20 device).
3. As 2 with L = 8 (about 100 kohm, coupling about 100 ns), the design taken:
   every carry lost at most 0.41 ns at tt, 0.60 ns at ss, -40 C and 0.35 ns at
   ff, 85 C, each settled within 11.3 ns with at most 0.25 % of its step left at
   100 ns; the iDAC line's kick at most 51 uV; vcas rises at most 159 mV and is
   back within about 10 ns.

**Not taken.** A PMOS source follower on vcas would need its gate at
vcas - Vsg, below 0 V at ss, -40 C (vcas 0.45 V there). A fixed cascode over a
rail-to-rail switch pair would put the switch's source and the cascode's drain
on each tail beside the switch's drain, where a copy with mirror and switch
diffusion on the tail ran 18 % slower (ring-drift-after-close.md) and the band
top at ss, -40 C has 2 % to spare.

**On the extracted ring.** Attempt 3 drawn (layout/zarin_ring.py) lost 1.009 ns at
15 -> 16 at ss, -40 C (osc bench, `signoff sim signoff/zarin.toml osc --corner ss
--at temp=-40`, 2026-12-22), over the 1 ns goal: the drawn lines slow the gates and
the extraction adds about 170 fF to vcas. On that extraction with the devices' m
edited (design runs of the hop run, 15 <-> 16 and 7 <-> 8 at ss, -40 C): the
sink doubled (XMC, XMD, XCM and XCB together) 0.775 ns; the pull-downs of bits 3
and 4 doubled 1.075 ns (worse: more charge at once); XCK doubled 0.968 ns.
4. The sink doubled, drawn: 200 uA still.
5. The bias's start: with the sink's gate coupled for about 100 ns (XRG of L = 8)
   the ring's current settled only 2.4 us after en at ss, 85 C, and the model and
   loop benches' bias check stopped (vcas starts at about 1.27 V with the bias off,
   XCB alone; as it comes down XCK holds the sink's gate down with it). XRG of L = 2
   gave 1.46 us, L = 1 1.12 us (0.80 us on the ring before N1; the same bias deck of
   bench/blocks.py at ss, 85 C, design runs), and 15 -> 16 at ss, -40 C lost 0.794
   ns. Taken: L = 1, about 12 kohm, a coupling of about 15 ns.

**Fix.** Attempts 4 and 5, drawn; signoff/zarin_ring.toml SIGNOFF PASS. In the CI
run of 3a8051f every hop at every corner and temperature lost at most 0.866 ns (ss,
85 C) and left at most 0.41 % of its step 100 ns after the hop (osc bench,
hop_lost_max_ns, hop_left_max_pct).

**Left.** The iDAC line's kick: on the extracted ring a hop leaves 130-350 uV on the
filtered line (schematic: 20-50 uV). The legs' gate bars lie 0.2 um from the
mirrors' idac bars, and gt_k sees about twice gd_k's coupling (gt4 53 fF, gd4 27
fF; gt3 26 fF, gd3 13 fF), so a toggled bit leaves about (C_gt - C_gd) x 1.1 V on
the line. At about 0.8 % of f a mV of the line (tt: 6 MHz a mV at 775 MHz, the loop
bench's ring runs), that is up to about 0.27 % of f (estimate)
relaxing over the line's 16 us, against the architecture's 0.1 %. Balancing each
bit's two couplings (a design run with gd_k-to-idac capacitors of the difference
added to the extraction) left 35-68 uV at 15 <-> 16 and 39 uV at 0 <-> 1, at tt;
not drawn yet (signoff/pending, budget_hop_line_kick).
