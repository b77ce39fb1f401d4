# ZARIN logic

Synthesisable SystemVerilog, one module a file, `timescale 1ns/1ps` in each
(ngspice's d_cosim with Icarus needs it). It follows the architecture
(section Logic) and answers the design review's findings R1, R2, R3, R4, R8,
R9, the second review's cases 1 and 2, M5, M9, M10, M11 and M13 (design
review, Review of the logic, model and corners), N2 (Review of the two
runs, the ring's legs and the layout) and P3 and P7 (Review of the band
hops, the flow and the rest), named below where each rule lives.

| file | module | what |
|---|---|---|
| `zarin_logic.sv` | `zarin_logic` | top level: resets, synchronisers, wiring, outputs |
| `zarin_regs.sv` | `zarin_regs` | register block (REF-synchronous bus) |
| `zarin_seq.sv` | `zarin_seq` | start-up sequencer, band search, closing, drift tracking |
| `zarin_fbcount.sv` | `zarin_fbcount` | the search's FB-clocked counter and its gate handshake |
| `zarin_slip.sv` | `zarin_slip` | cycle slips: Gray-coded FB edge count against REF's |
| `zarin_lockdet.sv` | `zarin_lockdet` | lock detector |
| `zarin_watchdog.sv` | `zarin_watchdog` | FB-clocked loss-of-reference watchdog |
| `zarin_refmiss.sv` | `zarin_refmiss` | FB-clocked check for a missing REF edge while LOCK is high |
| `zarin_sync.sv` | `zarin_sync` | two-flop synchroniser |
| `zarin_rst_sync.sv` | `zarin_rst_sync` | release synchroniser (asynchronous assert, synchronous release) |

## Ports

In the architecture's order. `ref` is a keyword of SystemVerilog: the port is
the escaped name `\ref ` (a simulator shows it as `ref`).

| port | dir | bits | what |
|---|---|---|---|
| `ref` | in | 1 | 25 MHz reference |
| `rst_n` | in | 1 | reset, active low: asserted at once, released on REF |
| `en` | in | 1 | enable: low acts at once, also with REF stopped |
| `we`, `addr`, `wdata` | in | 1, 2, 8 | register bus, sampled on REF's rising edge |
| `rdata` | out | 8 | combinational read of the register at `addr` |
| `fb` | in | 1 | divider output |
| `lo`, `hi` | in | 1, 1 | window comparators: Vctr below VL, above VH (asynchronous) |
| `up_late`, `dn_late` | in | 1, 1 | PFD samplers: UP still high at REF + τ, DN still high at FB + τ (asynchronous) |
| `band` | out | 5 | the ring's band |
| `p` | out | 4 | divider: N = 16 + p |
| `n` | out | 5 | the pump's binary mirror: N × Iu (`n = N`) |
| `mmd_rst` | out | 1 | divider held |
| `cp_en` | out | 1 | pump on |
| `park`, `parkb` | out | 1, 1 | Vctr and vc to VM; `parkb = !park` |
| `bias_en` | out | 1 | bias on |
| `lock`, `lol` | out | 1, 1 | LOCK; LOL, loss of lock (sticky) |

## Clocks and resets

REF clocks everything but four FB-clocked parts: the search's counter, the
FB side of the slip count, the watchdog and the missing-edge check. FB is
never sampled by REF as a level (R1): only Gray codes and handshakes cross,
each through two flops. The one crossing without two flops is the
missing-edge check's, FB sampling REF's edge toggles (section Missing REF
edge, where its metastability is argued).

| reset | asserted | released | holds |
|---|---|---|---|
| `rst_ok` | RST_N low, at once | 2nd REF edge after RST_N rises | registers, synchronisers, the band |
| `en_ok` | RST_N or EN low, at once, also with REF stopped | 2nd REF edge after both are high | `bias_en`; with `wd_ok` the sequencer, lock detector and slip logic |
| `wd_ok` | the watchdog's trip, at once | 2nd REF edge after the trip falls | the sequencer, the lock detector |
| `miss_ok` | a missing REF edge with LOCK high, at once | 2nd REF edge after `miss` falls | the lock detector; its release restarts the tracking's blanking |

RST_N does not reach the release synchronisers of `wd_ok` and `miss_ok`
(their requests, the trip and `miss`, are held low by it): from power-up
their flops keep unknown values until REF's second edge, and LOL's at-once
hold reads them only from one REF edge after `rst_ok` rises (`lol_armed`,
review M9). Before, with REF stopped, LOL read x while RST_N was low and
after it (case reset_no_unknown). While REF has not run since RST_N (the PLL
off: `bias_en` low), a watchdog trip therefore sets no LOL.

EN low (second review, case 1) puts the sequencer in reset with no REF edge:
`bias_en`, `cp_en` and LOCK low, `park` high, `mmd_rst` high; the registers
keep their values. `lo`, `hi`, `up_late` and `dn_late` pass two-flop REF
synchronisers.

## Registers (architecture, section Logic, Registers)

The bus is synchronous to REF: `we`, `addr`, `wdata` are sampled on REF's
rising edge (a host changes them on the falling edge); `rdata` is a
combinational read. Only RST_N resets them.

| addr | register | rule |
|---|---|---|
| 0 | N | reset 16; a write outside 16..31 is refused (N kept, NERR set, no restart); a valid write restarts the sequencer from park |
| 1 | status | bit 0 LOCK, 1 LOL, 2 NERR, 3 RANGE_ERR; writing 1 to bit 1 or 2 clears LOL or NERR (a set in the same cycle wins) |
| 2 | band | read only |
| 3 | start band | bit 7 set: the next start skips the search and closes at bits 4:0; a start that uses it clears bit 7 |

RANGE_ERR is cleared when a start begins (EN or RST_N released, a write of N,
REF back after a watchdog trip) and kept through EN low.

## Sequencer (`zarin_seq`), in REF cycles (40 ns)

| state | cycles | outputs | leaves when |
|---|---|---|---|
| START | 1 | park 1, cp_en 0 | always: RANGE_ERR cleared |
| PARK | W = 40 | park 1 (Vctr and vc to VM), divider running | W cycles: to PRECLOSE at the start band if register 3 bit 7, else the search at band 16 |
| SETTLE | ≥ 4 | trial band set | 4 cycles and the FB counter frozen (ack low), or 32 cycles with FB stopped: the frozen count is read |
| GATE | M | gate open | M = 32 for bits 4..2, 64 for bits 1..0 and the neighbour (R4) |
| WAIT | ≥ 2 | gate closed | ack low (the FB side has closed), or 32 cycles with FB stopped: the count is read |
| PRECLOSE | 4 | mmd_rst 1 (divider held), final band | 4 cycles |
| TRACK | — | closed: park 0, cp_en 1, mmd_rst 0 | a write of N, EN, RST_N, the watchdog |

W is the top's parameter (review M5). Bias and park run at once from the
start; at ss, the slowest corner, the ring's tail current settles within 2 %
in 1.02 µs and the park (time constant 0.244 µs) in about 1.08 µs (datasheet
and signoff/pending budget_park_wait_ss, from the CI run's model bench at ss).
W = 40 cycles, 1.60 µs, is 48 % over the park and 57 % over the tail, more
than the architecture's 30 %; the first W = 32 (1.28 µs) held 18 %.

A trial band is kept when it counts no more than M FB edges
(it runs no faster than the target at VM). After bits 4..0 the two bands that
straddle the target are known; the one not yet counted over 64 cycles is
counted, and the nearer by |count - 64| is closed at (ties to the lower). At
band 0 or 31 the loop closes anyway (R8). A search costs 3 × (32 + 8) +
3 × (64 + 8) cycles, 13.4 µs (architecture, Budgets, lock time); with the
wait, EN to the closing is (40 + 336) cycles and the handshakes, about
15.5 µs, so the lock-time budget becomes bias and park 1.6 µs + search
13.4 µs + acquisition 3 µs + detector 2.6 µs ≈ 20.6 µs of 30 (it was 20.3 µs
with W = 32). The model bench runs this RTL, so its lock_us follows. A band
cannot be told apart from its neighbour better than one count over 64 cycles
on each of the two counts (1.6 % of the target), so where the two bands'
distances to the target differ by less than that the search may close at
either.

Closing (R3): the REF edge that enters TRACK releases `mmd_rst`, opens park
and raises `cp_en` together; the divider's first edge after its restart is
that edge's partner (failure note "div23: the first restart gave the loop a
large start phase error"), so the
loop starts near zero phase error. The same edge clears the tracking counters
and starts the blanking.

Tracking (architecture, Tracking): once the blanking (BLANK = 128 cycles,
5.12 µs ≥ 5 µs) has run out, `hi` for P = 8 consecutive cycles moves the band
up one step, `lo` down one step, and the blanking starts again: one step at a
time, never past 0 or 31. At band 31 with `hi`, or band 0 with `lo`, for P
cycles after the blanking, RANGE_ERR is set (R8): the range has no band left
in that direction. It does not clear LOCK; while it stands the lock detector
asks for 4096 clean cycles instead of 64 (section Lock detector). REF's
return after a missing edge in lock that did not trip the watchdog (section
Missing REF edge) starts the blanking again and clears the counters: while
REF was away the pump's DN, never reset, pulled Vctr towards 0 V, and `lo`
holds while the loop brings it back, which would otherwise hop the band down
or, at band 0, set RANGE_ERR until a restart.

## FB counter (`zarin_fbcount`, R1)

A 10-bit counter clocked by FB counts while the REF-timed gate, passed
through two FB flops, is open. The FB-side gate returns through two REF flops
(ack); once ack is low the counter is frozen and REF reads it. The count of a
step is the difference of the frozen readings before and after the gate, so
nothing is cleared across the domains. Icarus case: FB held at 24, 25 and
26 MHz counts 30-31, 32, 33-34 over 32 cycles and 61, 64, 67 over 64, and the
search ends at 31, 31 and 0 (case search_fb_24_25_26 of `python3 bench/logic.py`).

## Cycle slips (`zarin_slip`, R1)

A 4-bit Gray count of FB edges (held at zero by `mmd_rst`) is sampled on
REF's rising edge (pos) and half a period later (neg), each then through a
REF flop; REF's own edge count is delayed to match. With d = REF count - FB
count: while |θ| < 20 ns d_neg is the pairing's constant c whatever θ's sign,
so c is learnt on clean cycles (both late flags low) while LOCK is low and
frozen while it is high; d_pos - c is 0 or 1 exactly while -40 ns < θ < 40 ns
(specification, Figures, loop: a slip is |θ| ≥ one REF period). A slip with
LOCK high drops LOCK and sets LOL. The pairing is learnt, not assumed, so
neither the divider's first edge after its restart (the closing edge's
partner) nor a slip while the loop acquires needs a special case. Sampling at
REF's rising edge alone cannot tell θ's sign at lock and learnt a pairing one
edge off (failure note "Logic: the slip count learnt a pairing one edge off").

## Lock detector (`zarin_lockdet`, R2, P3, P7)

It reads `up_late` and `dn_late`, the PFD's samplers (UP still high at
REF + τ, DN still high at FB + τ), synchronised: a cycle is clean when both
are low, |θ| inside the lock window τ − t_rst. It counts the consecutive
clean cycles of the closed loop (held at 4096).

| | RANGE_ERR clear | RANGE_ERR set |
|---|---|---|
| LOCK rises after | GOOD = 64 consecutive clean cycles | GOOD_RANGE = 4096 consecutive clean cycles |
| LOCK falls, setting LOL, on | a cycle slip; 256 consecutive bad cycles | a cycle slip; the first bad cycle |

RANGE_ERR does not clear LOCK by itself (P3). When it rises with LOCK high,
LOCK stays high, and from that edge on the first bad cycle clears it and
sets LOL; LOCK then rises again only after 4096 consecutive clean cycles. A
loop locked at band 0 with Vctr inside the low comparator's hysteresis (`lo`
held, the frequency exact) therefore reads LOCK 1 and RANGE_ERR 1. A loop
pinned at a rail short of 25N MHz (P7) moves θ by the shortfall times 40 ns
every cycle (20 ps at 0.05 %) and crosses the lock window once in every
40 ns / 20 ps = 2000 cycles, clean for 140 of them (2.8 ns of θ) on the
plan's values in case range_err_rail_short: it passes 64 clean cycles but
never 4096, so LOCK stays low. 4096 clean cycles hold only while θ moves
less than that span over 4096 × 40 ns, 2.8 ns in 164 µs, a frequency within
0.0017 % of 25N MHz. With RANGE_ERR clear a band hop's transient (tens of
bad cycles) does not drop LOCK; RANGE_ERR stands until the next start, so a
hop away from the rail after it (band 0 drifting up) clears LOCK on its
transient's first bad cycle, with LOL.

What the rule leaves: RANGE_ERR comes only after the blanking (BLANK + P =
136 cycles from the closing), so a loop pinned at a rail whose θ enters the
window inside the blanking can pass 64 clean cycles there and raise LOCK;
it then falls, with LOL, on the first bad cycle after RANGE_ERR, at most the
window's run (140 cycles at 0.05 % on the plan's values) after its rise.
In case range_err_rail_short RANGE_ERR rose 5.46 µs after the closing and
the first clean run of 64 or more began at 12.70 µs.

A missing REF edge with LOCK high clears it at once and sets LOL (section
Missing REF edge). LOCK falling by EN, RST_N or a write of N sets no LOL.

LOCK falls with the loop (review M10): on the very REF edge that takes a
valid write of N (the edge on which N, p and n change, cp_en falls and park
closes; the same N written again restarts too), and at once, with no REF
edge, on EN low, RST_N, the watchdog's trip or a missing REF edge. The lock detector reads the
write's pulse beside the registered `closed`, which falls only on that same
edge. A write outside 16..31 is refused (N kept, NERR set): it restarts
nothing and leaves LOCK high. Case lock_falls_with_the_loop reads LOCK at the
port and in status bit 0 1 ns after that edge.

## Watchdog (`zarin_watchdog`, R9, M11, M13; second review, case 2)

REF counts its edges in a 4-bit Gray code; FB samples it through two flops
and counts its own edges since the code last moved. LIMIT = 16 FB edges with
no REF edge trip it: the sequencer is held, LOCK clears and LOL rises at
once, with no REF edge (LOL shows the trip until REF returns, then the
sticky bit holds it); with LOCK high, the missing-edge check has cleared
LOCK and set LOL two FB periods after the loss already (section Missing REF
edge), and the trip is the restart. While tripped the sequencer is held with park closed, the pump off and the divider
running (so FB keeps clocking the watchdog). When REF returns the trip falls,
its release passes the REF synchroniser, and the sequencer starts again from
START: RANGE_ERR cleared, park, search, closing with a new blanking. It is
armed in every state: a search whose REF stops would otherwise keep its
FB-counted gate open and read an overfull count on REF's return. A single
REF toggle aliased with FB at half REF's rate (failure note "Logic: the
watchdog's REF toggle aliased with a slow FB").

The limit (review M13). The first limit, 4, trips with REF running once FB
passes 75 to 100 MHz (the arithmetic below), an oscillator of 1.2 to 1.6 GHz
at N = 16. The fastest FB the search or a no-band case can make: band 31 at
Vctr = VDD at ff,
-40 °C, 1.86 GHz taken with the divider budget's 10 % over it (datasheet,
the divider), doubled in the model bench's no-band case, divided by 16:
2 × 1.86 GHz / 16 = 233 MHz, 9.3 FB edges a REF period. FB sees each move of
the code on one of its edges, so at most 10 FB periods (11 if a synchroniser
sample resolves late) pass between two seen moves; LIMIT = 16 trips with REF
running only for FB above 15 / 40 ns = 375 MHz, 1.6 times that fastest FB.
The 4-bit code cannot alias: it repeats every 16 REF cycles (640 ns) and
looks still only to an FB period within a REF period of a multiple of that,
FB below 1.67 MHz, for LIMIT samples in a row; the slowest FB with REF
running is band 0 at Vctr = 0 at ss, 85 °C (137.1 MHz, CI osc bench,
osc.f_b0_v0_mhz) halved by the no-band case and divided by 31, 2.2 MHz
(452 ns).

The latency (review M11), REF's last edge to the trip: the code's last move
reaches FB after two or three FB edges, then 16 quiet FB edges, while the
pump's DN, no longer reset by REF, pulls Vctr down and FB slows. It is the
latency of the restart, and of LOCK and LOL only for a loss with LOCK low
(park, the search, acquisition): with LOCK high they follow the missing-edge
check (review N2). Case ref_loss_in_lock (plan values, start band register,
`python3 bench/logic.py` by hand, 2026-12-23, the first run of the section
The bench): the trip 940 ns after REF's last rising edge at N = 16 (band 2) and
828 ns at N = 31 (band 24), 19 FB edges each, FB's last period 54.7 and
46.7 ns against 40 ns in lock (941 and 829 ns on 2026-12-21, when LOCK fell
with the trip). The case's bound is the worse with 25 % margin, 1.18 µs; the
plan's ceiling, 20 FB periods all at the locked band's speed at Vctr = 0, is
1.12 µs at N = 16. It also asks for at least 16 REF periods (640 ns), since
FB only slows after the loss. LIMIT = 4 had tripped 316 and 346 ns after the
loss at N = 31 and 16 (design review, M11). In the cases ref_gap_* of the
same run (a cold start, the loss after the blanking) the trip came, at
N = 16 and 31: 995 and 856 ns on the plan's values, 903 and 799 ns on tt's
figures, 830 and 797 ns on ss's, 906 and 836 ns on ff's (bands 2 and 9).
On the corner figures measured before review N1's ring (the run of
2026-12-22) ff, N = 16 tripped at 1081 ns, later than a loss of 1 µs, the
design review's case (N2). The bound of 1.18 µs is the plan's; the corners'
trips are recorded, not bound.

In the model with the RTL on the LoopParams that the model bench measured
at tt (`signoff sim signoff/zarin.toml model --corner tt`, 2026-12-21; a
design run with a cold start, not a bench figure): 967 ns at N = 16 (band 3) and 794 ns at
N = 31 (band 15), Vctr at 0.05 and 0.04 V at the trip, inside the bound.

Case fast_fb_no_trip holds FB at 233 MHz through park, the search (which ends
at band 0) and the closing with REF running: no trip, one start, LOL clear;
with LIMIT = 4 it fails, as does ref_loss_in_lock's lower bound (checked on a
copy). Case no_band_reaches runs N = 16 and 31 with every frequency halved
and doubled (plan values): where no band's window holds the target (N = 31
halved, N = 16 doubled) RANGE_ERR is set and LOCK stays low; where one does
(N = 16 halved: bands 25-27; N = 31 doubled: bands 0-3) LOCK rises; in all
four the watchdog never trips, the sequencer starts once and LOL stays clear.
Its fastest FB is 78.9 MHz (N = 16 doubled): the plan's table cannot reach
the fast FB of review M13, which case fast_fb_no_trip and the model bench's
no-band cases (each corner's measured table halved and doubled, figures
noband_*) stand for. With LIMIT = 4, the tt table of the model bench run of
2026-12-21 with every frequency taken 1.32 times (band 31 at VH near ff's, a
design check, no corner) tripped it 606 times at N = 16 doubled and never
closed (noband_fails = 1); with LIMIT = 16 it gave noband_fails = 0.

## Missing REF edge (`zarin_refmiss`, review N2)

While LOCK is high FB runs within a per cent of REF, so every FB period
(40 ns) holds at least one REF edge of either polarity (REF moves every
20 ns), whatever θ. A second FB edge with no REF edge since the one before
sets `miss`: LOCK clears and LOL rises at once, with no REF edge (`miss`
holds the lock detector through `miss_ok`; LOL shows it until REF returns,
then the sticky bit holds it). `miss` holds until an FB edge sees REF move
again; its release passes the REF synchroniser (`miss_ok`, second REF edge).
It is armed by LOCK alone: in park and the search, where FB may be far
faster than REF, LOCK is low and the check is idle, and a write of N, EN low
and RST_N clear LOCK on or before their own edge, so none of them sets LOL.
It does not hold the sequencer: the loop stays closed, and the restart is
the watchdog's at its own limit of 16 FB edges (review M13). When REF
returns before the watchdog trips, the release of `miss_ok` starts the
tracking's blanking again (section Sequencer, Tracking).

REF's rises alone would not do: with θ changing sign in lock, two FB edges
fall between two rises. Its falls alone would trip at |θ| = 20 ns, inside
the ramp row's 25 ns (specification); both together set no θ limit short
of FB's period against REF's half period. Case ref_step_25ns (REF's edges
25 ns late in lock) keeps LOCK with both and fails with the falls alone,
checked on a copy; the rises alone fail ten cases (false trips in lock).

Latency. REF stopped low after its fall, FB's next edge sees the fall and
the one after sees nothing new: `miss` rises on the second FB edge after
REF's last edge, within two FB periods of it (REF stopped high: the first
or second FB edge after its last rise). Cases ref_gap_* (REF lost 0.2, 1
and 10 µs: 5, 25 and 250 edges missing, its next edge 0.24, 1.04 and
10.04 µs after its last), the first run of the section The bench, LOCK low and LOL
high after REF's last edge (its fall; after its last rise in brackets),
at N = 16 and 31:

| figures | N = 16 | N = 31 |
|---|---|---|
| plan | 63.5 ns (83.5), band 2 | 63.3 ns (83.3), band 25 |
| tt | 64.2 ns (84.2), band 4 | 62.9 ns (82.9), band 15 |
| ss | 62.4 ns (82.4), band 7 | 61.3 ns (81.3), band 23 |
| ff | 66.7 ns (86.7), band 2 | 65.0 ns (85.0), band 9 |

The FB edges after REF's last edge came 20.0 ns and then 61.3 to 66.7 ns
after it: FB's first period after the loss is 40 ns, its second 41 to 49 ns
as the pump's DN pulls Vctr down. A loss of 0.2 µs tripped no watchdog:
LOCK back 3.64 to 4.84 µs after REF's return, at the same band. Losses of 1
and 10 µs tripped it (797 to 995 ns, section Watchdog): a restart, LOCK back
18.04 to 18.84 µs after REF's return, at the same band or its neighbour. In every
run LOCK was low at every REF edge from the loss until it rose after 64
clean cycles, every REF edge from that rise on paired with an FB edge
within a REF period, RANGE_ERR clear and LOL kept. On the RTL before this
change (commit 9ee74dd's rtl/ on a copy, with the corner figures of
2026-12-22) the same cases fail: LOCK fell
only with the watchdog's trip (748 to 1061 ns after REF's last edge) or,
after 0.2 µs, with the slip detector 340 ns after it, three REF edges after
REF's return with LOCK high, and did not return within the case's 28 µs
(not traced); at ff, N = 16 after 1 µs LOCK was high on the first REF edge
after the return (the design review's failing case). Without the
blanking's restart (a copy) the band moved down one step after 0.2 µs at
N = 31 on the plan's, tt's and ss's figures (25 to 24, 16 to 15, 23 to 22).

Crossing. REF's two edge toggles (`t_rise` on its rise, `t_fall` on its
fall) enter the FB domain with no synchroniser: two flops would add two FB
periods to the latency.
- `s_rise`, `s_fall` sample the toggles on every FB edge and may go
  metastable (`s_rise` often does in lock, where REF's rise meets FB's
  edge). Each is used only on the next FB edge, a whole FB period (at least
  20 ns while LOCK is high) later, far beyond a sky130 flop's resolution;
  a late resolution only moves a REF edge into the next FB period, where it
  still counts as seen.
- `miss` samples `moved`, which changes with REF's edges. `moved` ORs the
  two comparisons: whenever FB's period is longer than REF's half period
  and a flop's aperture, some REF edge of that period lies well before the
  FB edge, so `moved` is steady high there while the other comparison
  changes (in lock the fall is 20 ns old when the rise meets FB's edge). An
  OR with a steady 1 and an AND with a steady 0 pass no glitch. `miss` can
  go metastable only with LOCK high and FB above about twice REF, a loop
  already far out of lock; it then resolves either way, a trip now or at
  the next FB edge.
- LOCK enters unsynchronised: it moves on REF's rise, where `moved` is
  steady high, or falls at once (EN, RST_N, the holds), which only lowers
  the AND's input. With LOCK and `miss` low the AND holds `miss`'s input at
  0, so a fast FB in the search cannot disturb it.
- `miss` is a flop's output: the release synchroniser's asynchronous clear
  and LOL's OR see no glitch from it.

## The bench

`python3 bench/logic.py` (signoff bench `logic`, no corners; run folder
`$SIGNOFF_DIR`, or `build/logic` by hand) runs Verilator's lint (`-Wall`,
every warning a failure), a Yosys synthesis onto the kit's sky130_fd_sc_hd tt
Liberty (latches, undriven outputs, unmapped cells and check problems are
faults) and the cocotb cases of `tests/logic/test_logic.py` with Icarus, the
RTL against the loop model (`model.cosim.Plant`) with the architecture's plan
values, and in the cases ref_gap_tt, _ss and _ff with each corner's measured
figures, written in `tests/logic/corner_figures.py` with their run (the
model bench's measurement at each corner's own temperature in the release
run of 70b8246, written out by `tests/logic/make_corner_figures.py`; the
bench reads no other bench's output). Case reset_no_unknown (review M9) fails on any x or z output bit with
RST_N held low and released in 360 input combinations, on the RTL and, as
reset_no_unknown_gates, on the netlist with the kit's cell models. It prints
`failures` and `cases`.

Each case is one cocotb test with a limit in simulated time (a case that
reaches it fails); on the plan's values unless named:

| case | checks | review |
|---|---|---|
| cold_start_every_n | EN rises at each N = 16..31: LOCK after 64 clean cycles, the band the plan's nearest within the counts' resolution, each count within one of the plan's, no band move before LOCK, no slip for 1 µs with LOCK | R3 |
| n_write_while_locked | N 31 → 16 → 31 while locked: the loop opens, relocks at the new N's band, LOL clear | |
| en_rst_every_state | EN, then RST_N, dropped in every state (TRACK with and without LOCK), checked with no REF edge: bias_en, cp_en, LOCK low, park closed, the divider held; registers kept by EN, reset by RST_N; raised: LOCK returns | second review, case 1 |
| drift_hops_up, drift_hops_down | a ramp 85 → -40 °C (-40 → 85 °C) over 45 µs at N = 31: the band hops up (down), one step at a time, the blanking between, LOCK held, no slip, LOL clear | |
| no_band_reaches | f_scale 0.5 and 2.0 at N = 16 and 31: RANGE_ERR set and LOCK low where no band's window holds the target, LOCK where one does; never a watchdog trip, a second start or LOL | R8, M13 |
| range_err_locked_band0 | tt's figures with every frequency doubled, N = 16: the loop closes at band 0 and locks inside the low comparator's hysteresis, `lo` held; LOCK 1, RANGE_ERR 1 and LOL 0 at BLANK + 3 µs after the closing and 20 µs later, LOCK high at every REF edge from its rise, θ within 2 ns; a 5 ns standing error for 1 µs: LOCK falls on the edge after the first bad cycle, LOL set; LOCK back after exactly 4096 clean cycles, RANGE_ERR kept, no hop, no slip | P3, P7 |
| range_err_rail_short | N = 31, band 31 at VDD 0.05 % short of 775 MHz (every frequency scaled): the loop closes at band 31, pinned at the rail, FB 0.04 to 0.1 % short over the last 100 µs of 240 µs; RANGE_ERR set; a clean run of 64 or more and none of 4096; LOCK never high, LOL clear, no hop, no trip, one start | P7 |
| ref_loss_in_lock | REF stops in lock at N = 16 and 31: LOCK low and LOL high by the second FB edge after REF's last edge; the watchdog trips not before 16 FB cycles at REF's rate, within 1.18 µs (the worst measured latency and 25 %), and holds the sequencer | R9, M11, N2 |
| search_fb_24_25_26 | FB held at 24, 25, 26 MHz: each count within one of M × f_FB / f_REF; the search ends at 31, 31, 0 | R1 |
| standing_error_5ns | a 5 ns standing phase error (plant.i_leak) keeps LOCK low | R2 |
| lock_loss_bad_cycles | the same error appearing in lock: LOCK falls 256 to 306 cycles later, LOL set, θ far from a slip | R2 |
| closure_no_hop | mmd_rst, park and cp_en move on one REF edge; the blanking starts there; with `hi` held from the closing, no band move before LOCK or inside the blanking | R3 |
| register_block | N refused outside 16..31 (N kept, NERR set, no restart), status bits cleared by writing 1, band read back, start band bit 7 cleared by a start | |
| en_without_ref | REF stops, then EN falls: bias_en, cp_en, LOCK low with no REF edge; EN raised with REF stopped keeps bias_en low until REF returns | second review, case 1 |
| ref_loss_in_band0 | N = 16 locked in band 0 (table × 1.1), REF lost 10 µs after the blanking: LOCK returns, RANGE_ERR clear, LOL kept | second review, case 2 |
| lock_falls_with_the_loop | LOCK (port and status bit 0) falls on the REF edge that takes a write of N (the same N too), at once on EN low; a refused write leaves it high | M10 |
| fast_fb_no_trip | FB held at 233 MHz through park, the search (ending at band 0) and the closing: no watchdog trip, one start, LOL clear | M13 |
| ref_gap_plan, _tt, _ss, _ff | REF lost 0.2, 1 and 10 µs in lock at N = 16 and 31, on the plan's values and each corner's figures: LOCK low and LOL high by the second FB edge, LOCK never high before its rise after 64 clean cycles, no slip with LOCK, RANGE_ERR clear, LOL kept; a trip and one restart after 10 µs, none after 0.2 µs; with no trip the band kept | N2 |
| ref_step_25ns | REF's edges 25 ns late in lock at N = 16 and 31: no missing edge, LOCK held, LOL clear | N2 |
| reset_no_unknown, reset_no_unknown_gates | the reset case below, on the RTL and on the gates | M9 |

The reset case (review M9: the requirement's reset test that fails on any
unknown output). Each combination is held while RST_N is low, through the
release and after it:

| input | values |
|---|---|
| EN | low, high, toggling (2.89 MHz, asynchronous to REF) |
| REF | running (25 MHz); stopped high; stopped low (REF starts 1 µs after the release) |
| bus | `we` low and high with `addr` 0..3, each with `wdata` 0x00, 0x10, 0x1F, 0x20, 0xFF (with `we` high a write on every REF edge) |
| FB | running (26.81 MHz, its phase against REF moving 2.7 ns a cycle), stopped low, stopped high |
| `lo`, `hi`, `up_late`, `dn_late` | 0 or 1 each |

EN, REF and the bus are crossed in full (3 × 3 × 40 = 360 combinations); FB
and the four bits vary with them so that every pair of two inputs' values,
every triple of EN, REF and FB and every triple of EN, REF and the four bits'
16 patterns occurs (checked before the case runs: a gap fails it). With REF
running the release falls at 40 phases against REF's rising edge (0 to 39 ns
after it). Each combination starts with a power-up of 5 ns: every input pin
at x and, on the RTL, every flop (every variable written by a non-blocking
assignment in rtl/) at x. The kit's flop primitives cannot be set from the
bench, so on the gates only the first combination starts with every flop at
x; before each later one the power-up's x pins (RST_N and both clocks at x
for 5 ns) turn x every flop that holds a 1 and every flop whose D differs
from its Q. Then RST_N falls and is held 300 to 339 ns, and every output is
read every 10 ns from 20 ns after its fall until the release; with REF
stopped, every 40 ns until REF starts; then at each of the next 400 REF
rising edges. Any bit not 0 or 1 fails the case.

The plant (`model.cosim.Plant(dut, params, temp_c=None, ref_phase_s=0.0,
v0=0.0)`, on the cocotb handle of `zarin_logic` and a LoopParams) drives
`ref` at 25 MHz, `fb`, `lo`, `hi`, `up_late` and `dn_late`, never the logic's
own inputs; `start()` runs it as a cocotb task, `await until(t_s)` waits to a
simulation time in seconds, `stop()` ends it. The model starts cold (Vctr =
vc = v0, the ring off). The knobs are read when a window is computed and act
within one REF period; the records hold one entry a REF rising edge while
REF runs:

| knob or record | what |
|---|---|
| `temp_c` | die temperature, °C: a number, or a function of the simulation time in s |
| `ref_on` | False: REF stops low (loss of reference) |
| `fb_override_hz` | FB as a free square wave at that frequency (None: the divider's); the model's detector keeps the divider's FB |
| `i_leak` | extra current into Vctr, A: a standing phase error of i_leak / (N Iu) × 40 ns |
| `f_scale` | multiplies every f(band, V, T): 0.5 or 2.0 make a target that no band reaches |
| `phase_step(t_s, step_s)` | REF's edges from t_s on come step_s late |
| `rec["t"]`, `rec["theta"]`, `rec["vctr"]` | the REF edge's time, θ = t_fb,k − t_ref,k from the closing edge on (nan while the loop is open), Vctr |
| `rec["band"]`, `["lock"]`, `["lol"]`, `["cp_en"]`, `["park"]`, `["bias_en"]` | the outputs read after that edge |
| `rec["lo"]`, `["hi"]` | the comparator pins as driven at that read |
| `slips(t_from)`, `lock_time()` | edges after t_from with \|θ\| ≥ 40 ns; LOCK's first rise, s (None if never) |
| `model.hops` | each band hop's own hit with the loop closed (design review, N1) |

Through signoff on d04ea3d's tree with the lock detector's RANGE_ERR rule
(`signoff sim signoff/zarin.toml logic --corner tt`, 2026-12-23): row
logic_failures met, lint_warnings 0, synth_cells 970, synth_latches 0,
synth_faults 0, cases 25, failures 0, bench_s 41.2 s; reset_no_unknown and
reset_no_unknown_gates each 160,944 reads of the 11 outputs with no bit x or
z. The figures of section Lock detector are this run's. With the RTL before
review M9's change (7e30cf6's zarin_logic.sv on a copy, `python3
bench/logic.py`, 2026-12-22) reset_no_unknown failed in 120 of the 360
combinations (every one with REF stopped low: LOL, and rdata at the status address, at x while RST_N
was low and after it) and reset_no_unknown_gates in 319 (LOL at x, also for
the first two REF edges of a reset with REF running), and the other 21
cases passed. With the change, the 21 cases log the same lines as on 7e30cf6
(`python3 bench/logic.py` by hand, the same day).

Run by hand on 2026-12-23 (`python3 bench/logic.py` at 70b8246 with the
corner figures of its release run, run folder `build/logic`, beside the
release run): lint_warnings 0, synth_cells 942, synth_latches 0,
synth_faults 0, cases 23, failures 0, bench_s 39.2 s; the ref_gap figures of
section Missing REF edge in the datasheet (review N2) are this run's.

Run by hand on 2026-12-22 (`python3 bench/logic.py` on a clean copy of
commit 9ee74dd with this change's files, run folder `build/logic`): lint_warnings 0,
synth_cells 936 (sky130_fd_sc_hd, tt Liberty), synth_latches 0, synth_faults
0, cases 21, failures 0, bench_s 25.5 s of wall time on one core (with
other jobs on the machine); the figures of sections Watchdog and Missing REF
edge are this run's. The four ref_gap cases simulate about 240 µs each in
about 2 s. Through signoff on the same copy (`signoff sim
signoff/zarin.toml logic`): row logic_failures met, cases 21, failures 0,
bench_s 27.9 s. The settling run's wrappers (bench/cosim/) compile with this
RTL (`iverilog -g2012 -s zarin_settle` and `-s zarin_cosim` with the loop
bench's defines); the loop bench was not run.

Earlier, by hand on 2026-12-21 (`python3 bench/logic.py`, run folder
`build/logic`, on the RTL of commit 2ae02c3): lint_warnings 0,
synth_cells 911 (sky130_fd_sc_hd, tt Liberty), synth_latches 0, synth_faults
0, cases 16, failures 0, bench_s 24.0 s of wall time on one core (with other
jobs on the machine). In its case cold_start_every_n EN to LOCK is at most
18.76 µs (N = 22), against 17.96 µs with W = 32 in a run of the same day; at
six N (22, 23, 25, 27, 29, 31) the search closed at the other band of the
pair the case allows.

Faults, each a patch of the RTL for `patch -p1` on a copy of the project.
Each applies to this RTL with no fuzz and no offset (`patch -p1 --fuzz=0`);
each was applied to a copy of these files and the bench run on it (`python3
bench/logic.py`, 2026-12-23, cases 25): failures 4, 5, 7, 5, 2 and 5 in the
table's order, the cases below. `signoff run signoff/zarin.toml --only
faults` was run on 2026-12-21 with the earlier cases (its patched runs
turned row logic_failures failing with 4, 3, 1, 2, 2 and 2 failures; its
clean run went on to the whole spec group and was stopped, no verdict), not
since:

| patch | what it breaks | cases that fail |
|---|---|---|
| `tests/cases/faults/en_without_ref.patch` | EN passes a REF flop first: EN low needs a REF edge | en_rst_every_state, en_without_ref, lock_falls_with_the_loop, reset_no_unknown_gates |
| `tests/cases/faults/range_err_after_ref_loss.patch` | the watchdog's trip no longer holds the sequencer | ref_loss_in_lock, ref_gap_plan, _tt, _ss, _ff |
| `tests/cases/faults/band_search_short.patch` | the search starts at bit 3 | cold_start_every_n, n_write_while_locked, no_band_reaches, range_err_rail_short, search_fb_24_25_26, ref_gap_plan, ref_gap_ss |
| `tests/cases/faults/lock_count_16.patch` | LOCK after 16 clean cycles | cold_start_every_n, ref_gap_plan, _tt, _ss, _ff |
| `tests/cases/faults/track_two_bands.patch` | a hop moves two bands | drift_hops_up, drift_hops_down |
| `tests/cases/faults/watchdog_cut.patch` | the watchdog never trips | ref_loss_in_lock, ref_gap_plan, _tt, _ss, _ff |

en_without_ref's EN flop has no reset: on the gates its power-up x reaches
mmd_rst when REF starts after the release (EN toggling, REF stopped high
through RST_N, 22 combinations). The RTL case misses it: in RTL simulation a
flop whose reset goes from 0 to x keeps its reset value.

ref_loss_in_band0 no longer fails with watchdog_cut or
range_err_after_ref_loss: with no restart, the missing-edge check's release
starts the blanking again and the loop comes back in band 0 with RANGE_ERR
clear, as the case wants; ref_loss_in_lock (the trip and the hold) and the
10 µs losses of ref_gap_* catch both.

Changes checked on copies with the bench, no planted faults: the lock
detector with GOOD_RANGE = 64 (64 clean cycles whatever RANGE_ERR, the
first bad cycle with it) fails range_err_locked_band0 (LOCK back after 64
clean cycles) and range_err_rail_short (LOCK rose, LOL set), and d04ea3d's
(RANGE_ERR clears LOCK) fails range_err_locked_band0 (status LOCK 0, LOL 1
at BLANK + 3 µs) and passes range_err_rail_short, both on 2026-12-23 with
the two cases alone; the lock
detector without the write's pulse (LOCK one edge late) fails
lock_falls_with_the_loop, and LIMIT = 4 fails fast_fb_no_trip and
ref_loss_in_lock (tripped before 16 FB cycles), both on 2026-12-21; on
2026-12-22 the RTL before the missing-edge check fails ref_loss_in_lock and
ref_gap_* (ref_step_25ns cannot run on it: no `miss`), the check on REF's
falls alone fails ref_step_25ns, on its rises alone ten cases, and the
release without the blanking's restart ref_gap_plan, _tt and _ss (section
Missing REF edge).

Through signoff before (`signoff sim signoff/zarin.toml logic --corner tt`)
the bench met row logic_failures with the first 14 cases (failures 0, cases
14); with the 21 it met it on 2026-12-22 (above).
