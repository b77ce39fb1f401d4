# ZARIN logic

Synthesisable SystemVerilog, one module a file, `timescale 1ns/1ps` in each
(ngspice's d_cosim with Icarus needs it). It follows the architecture
(section Logic) and answers the design review's findings R1, R2, R3, R4, R8,
R9, the second review's cases 1 and 2, and M5, M10, M11 and M13 (design
review, Review of the logic, model and corners), named below where each rule
lives.

| file | module | what |
|---|---|---|
| `zarin_logic.sv` | `zarin_logic` | top level: resets, synchronisers, wiring, outputs |
| `zarin_regs.sv` | `zarin_regs` | register block (REF-synchronous bus) |
| `zarin_seq.sv` | `zarin_seq` | start-up sequencer, band search, closing, drift tracking |
| `zarin_fbcount.sv` | `zarin_fbcount` | the search's FB-clocked counter and its gate handshake |
| `zarin_slip.sv` | `zarin_slip` | cycle slips: Gray-coded FB edge count against REF's |
| `zarin_lockdet.sv` | `zarin_lockdet` | lock detector |
| `zarin_watchdog.sv` | `zarin_watchdog` | FB-clocked loss-of-reference watchdog |
| `zarin_sync.sv` | `zarin_sync` | two-flop synchroniser |
| `zarin_rst_sync.sv` | `zarin_rst_sync` | release synchroniser (asynchronous assert, synchronous release) |

## Ports

`ref rst_n en we addr[1:0] wdata[7:0] rdata[7:0] fb lo hi up_late dn_late →
band[4:0] p[3:0] n[4:0] mmd_rst cp_en park parkb bias_en lock lol`, as the
architecture lists them. `ref` is a keyword of SystemVerilog: the port is the
escaped name `\ref ` (a simulator shows it as `ref`). `p = N - 16` drives the
divider (N = 16 + p), `n = N` the pump's binary mirror, `parkb = !park`.

## Clocks and resets

REF clocks everything but three FB-clocked parts: the search's counter, the
FB side of the slip count and the watchdog. FB is never sampled by REF as a
level (R1): only Gray codes and handshakes cross, each through two flops.

| reset | asserted | released | holds |
|---|---|---|---|
| `rst_ok` | RST_N low, at once | 2nd REF edge after RST_N rises | registers, synchronisers, the band |
| `en_ok` | RST_N or EN low, at once, also with REF stopped | 2nd REF edge after both are high | `bias_en`; with `wd_ok` the sequencer, lock detector and slip logic |
| `wd_ok` | the watchdog's trip, at once | 2nd REF edge after the trip falls | the sequencer, the lock detector |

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
| SETTLE | ≥ 4 | trial band set | 4 cycles and the FB counter frozen (ack low): the frozen count is read |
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
cycles after the blanking, RANGE_ERR is set (R8) and LOCK stays low.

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
LOCK high drops LOCK and sets LOL. Sampling at REF's rising edge alone cannot
tell θ's sign at lock and learnt a pairing one edge off (failure note
"Logic: the slip count learnt a pairing one edge off").

## Lock detector (`zarin_lockdet`, R2)

It reads `up_late` and `dn_late`, the PFD's samplers (UP still high at
REF + τ, DN still high at FB + τ), synchronised. LOCK rises after 64
consecutive clean cycles of the closed loop with RANGE_ERR clear. It falls on
a cycle slip, on 256 consecutive bad cycles, or on RANGE_ERR, each setting
LOL; a band hop's transient (tens of bad cycles) does not drop it. LOCK
falling by EN, RST_N or a write of N sets no LOL.

LOCK falls with the loop (review M10): on the very REF edge that takes a
valid write of N (the edge on which N, p and n change, cp_en falls and park
closes; the same N written again restarts too), and at once, with no REF
edge, on EN low, RST_N or the watchdog's trip. The lock detector reads the
write's pulse beside the registered `closed`, which falls only on that same
edge. A write outside 16..31 is refused (N kept, NERR set): it restarts
nothing and leaves LOCK high. Case lock_falls_with_the_loop reads LOCK at the
port and in status bit 0 1 ns after that edge.

## Watchdog (`zarin_watchdog`, R9, M11, M13; second review, case 2)

REF counts its edges in a 4-bit Gray code; FB samples it through two flops
and counts its own edges since the code last moved. LIMIT = 16 FB edges with
no REF edge trip it: LOCK clears and LOL rises at once, with no REF edge (LOL
shows the trip until REF returns, then the sticky bit holds it). While
tripped the sequencer is held with park closed, the pump off and the divider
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

The latency (review M11), REF's last edge to LOCK low and LOL set: the
code's last move reaches FB after two or three FB edges, then 16 quiet FB
edges, while the pump's DN, no longer reset by REF, pulls Vctr down and FB
slows. Case ref_loss_in_lock (plan values, `python3 bench/logic.py` by hand,
2026-12-21): 941 ns at N = 16 (band 2) and 829 ns at N = 31 (band 24), 19 FB
edges each, FB's last period 54.7 and 46.7 ns against 40 ns in lock. The
case's bound is the worse with 25 % margin, 1.18 µs; the plan's ceiling, 20
FB periods all at the locked band's speed at Vctr = 0, is 1.12 µs at N = 16.
It also asks for at least 16 REF periods (640 ns), since FB only slows after
the loss. LIMIT = 4 had tripped 316 and 346 ns after the loss at N = 31 and
16 (design review, M11).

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
noband_*) stand for. On the tt table of the same model bench run (a design
run of the bench's cocotb part alone) the four cases came out right
(noband_fails = 0): N = 16 halved and N = 31 doubled locked (bands 16 and 3);
N = 31 halved ended at band 31 with RANGE_ERR; N = 16 doubled ended at band 0
with RANGE_ERR, but the loop first locked there below VL (band 0 at tt runs
320 MHz doubled at Vctr = 0), LOCK rose inside the blanking and fell with
LOL when RANGE_ERR was set, as the lock detector's rule has it; no case
tripped the watchdog. With LIMIT = 4, the same table with every frequency
taken 1.32 times (band 31 at VH near ff's, a design check, no corner)
tripped it 606 times at N = 16 doubled and never closed (noband_fails = 1);
with LIMIT = 16 it gave noband_fails = 0.

## The bench

`python3 bench/logic.py` (signoff bench `logic`, no corners; run folder
`$SIGNOFF_DIR`, or `build/logic` by hand) runs Verilator's lint (`-Wall`,
every warning a failure), a Yosys synthesis onto the kit's sky130_fd_sc_hd tt
Liberty (latches, undriven outputs, unmapped cells and check problems are
faults) and the cocotb cases of `tests/logic/test_logic.py` with Icarus, the
RTL against the loop model (`model.cosim.Plant`) with the architecture's plan
values. It prints `failures` and `cases`.

Run by hand on 2026-12-21 (`python3 bench/logic.py`, run folder
`build/logic`, on the RTL of commit 2ae02c3): lint_warnings 0,
synth_cells 911 (sky130_fd_sc_hd, tt Liberty), synth_latches 0, synth_faults
0, cases 16, failures 0, bench_s 24.0 s of wall time on one core (with other
jobs on the machine). In its case cold_start_every_n EN to LOCK is at most
18.76 µs (N = 22), against 17.96 µs with W = 32 in a run of the same day; at
six N (22, 23, 25, 27, 29, 31) the search closed at the other band of the
pair the case allows.

Faults, each a patch of the RTL for `patch -p1` on a copy of the project
(checked with `python3 bench/logic.py` on copies, and with `signoff run
signoff/zarin.toml --only faults` on 2026-12-21, whose patched runs turned
row logic_failures failing with each: 4, 3, 1, 2, 2 and 2 failures; that
run's clean run went on to the whole spec group, the loop bench included,
and was stopped, so the run printed no verdict):

| patch | what it breaks | cases that fail |
|---|---|---|
| `tests/logic/faults/en_without_ref.patch` | EN passes a REF flop first: EN low needs a REF edge | en_rst_every_state, en_without_ref, lock_falls_with_the_loop |
| `tests/logic/faults/range_err_after_ref_loss.patch` | the watchdog's trip no longer holds the sequencer | ref_loss_in_lock, ref_loss_in_band0 |
| `tests/faults/band_search_short.patch` | the search starts at bit 3 | cold_start_every_n, n_write_while_locked, no_band_reaches, search_fb_24_25_26 |
| `tests/faults/lock_count_16.patch` | LOCK after 16 clean cycles | cold_start_every_n |
| `tests/faults/track_two_bands.patch` | a hop moves two bands | drift_hops_up, drift_hops_down |
| `tests/faults/watchdog_cut.patch` | the watchdog never trips | ref_loss_in_lock, ref_loss_in_band0 |

Two changes were checked on copies with the bench and are no planted
faults: the lock detector without the write's pulse (LOCK one edge late)
fails lock_falls_with_the_loop, and LIMIT = 4 fails fast_fb_no_trip and
ref_loss_in_lock (tripped before 16 FB cycles).

Through signoff (`signoff sim signoff/zarin.toml logic --corner tt`) the
bench met row logic_failures with the first 14 cases (failures 0, cases 14);
that has not been run again with the 16.
