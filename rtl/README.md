# ZARIN logic: description (not built yet)

The SystemVerilog logic is not built yet; it comes in a later issue. Until it
exists, the loop bench drives band, p, n, cp_en, park and mmd_rst from sources
in its deck. This page holds the rules that the logic must keep, from the
architecture (section Logic) and from the reviews, so that the issue that
builds it starts from them.

Ports: ref rst_n en we addr[1:0] wdata[7:0] rdata[7:0] fb lo hi up_late
dn_late → band[4:0] p[3:0] n[4:0] mmd_rst cp_en park parkb bias_en lock lol.
The ring's park switches take park and its complement parkb; the logic drives
both.

## Rules from the design review of the plan

- R1: FB is never sampled by REF. An FB-clocked counter counts while a
  REF-timed gate is open and is read once frozen; cycle slips are found from a
  Gray-coded FB edge count against the REF edge count, latency matched.
- R2: the lock detector reads up_late and dn_late, made by the PFD's samplers.
- R3: the loop closes on a REF edge that also releases mmd_rst; closure clears
  the tracking counters and starts the blanking.
- R4: bits 4..2 of the band are counted over 32 REF cycles, bits 1..0 and the
  neighbour over 64.
- R8: at band 0 or 31 the loop closes anyway; RANGE_ERR is set only if lo or hi
  still holds after the blanking.
- R9: an FB-clocked watchdog that sees no REF edge in 4 FB cycles clears LOCK
  and sets LOL asynchronously; the release is synchronised to REF.

## Rules from the second review of the plan

- Case 1, EN without a reference: EN low must switch the PLL off at any time,
  also when REF has already stopped. EN low resets the sequencer
  asynchronously and forces bias_en, cp_en and LOCK low (the registers keep
  their values); its release passes the REF synchroniser, as RST_N's does.
  Test: REF stops, then EN falls; bias_en, cp_en and LOCK fall with no REF
  edge. And the reverse order: EN falls, then REF stops two edges later.
- Case 2, reference loss in band 0: after a watchdog trip the sequencer
  restarts from park when REF returns, clears RANGE_ERR, and starts the
  blanking again when the loop closes; LOCK returns with no new EN or N
  write. Test: at N = 16 locked in band 0 after the blanking has ended, REF
  stops for 10 µs and returns; LOCK rises again and RANGE_ERR stays clear.

Both cases stand in `signoff/pending` (fault_en_without_ref,
fault_range_err_after_ref_loss) until the logic and its bench exist.
