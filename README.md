# ZARIN

ZARIN is a 400 to 775 MHz core clock PLL on SKY130 for a many-core
accelerator: a 25 MHz crystal reference, an integer divide ratio N = 16..31
(25N MHz out), 1.8 V ±5 %, -40 to 85 °C. Its ring VCO has a 5-bit band chosen
at start-up and hopped one step while the loop stays closed, watched by a pair
of window comparators on the control voltage, so that lock never drops as the
die heats. The technique starts from the automatic band selection of "A 33 MHz
Fast-Locking PLL with Programmable VCO and Automatic Band Selection for Clock
Generator Application" (sections 2.1 to 2.5), whose band selection only runs
at start-up.

```
 REF 25 MHz ─►┌─────┐ up/dn ┌───────────┐ N·Iu ┌─────┐ Vctr ┌─────┐    ┌───────────┐ op/on ┌─────┐ CK ┌──────┐
              │ PFD ├──────►│ CP+replica├─────►│ LPF ├──┬──►│ V2I ├───►│ ring core ├──────►│ D2S ├─┬─►│ OBUF ├─► CLK_OUT
     FB ─────►│     │       └───────────┘      └─────┘  │   └─────┘    │ +band iDAC│       └─────┘ │  └──────┘
              └──┬──┘ up_late, dn_late                  ├─► CMP_LO ─► lo └─────▲─────┘               │
                 │                                       ├─► CMP_HI ─► hi       │ band[4:0]           ▼
                 │                      park switches ◄──┘ (ladder VL VM VH)    │      FB ◄── MMD (4 × TSPC 2/3)
              ┌──▼────────── logic (rtl/, SystemVerilog) ───────────────────────┴──── p[3:0], n[4:0], mmd_rst, cp_en, park
              └─────────────────────────────────────────────────────────────────────────────────────────────────
    BIAS: beta multiplier for the amplifiers and comparators; VDD/R references for the pump unit and the band iDAC,
          whose mirror-gate line is low-passed (bypassed while parked).
```

## Results

The ring core is drawn (`layout/zarin_ring.py`, klayout.db) and every bench
simulates its extraction (Magic's, with parallel fingers folded into m by
`layout/fold.py`); the other blocks are transistor schematics, and the loop
model is fed by those runs' figures. The logic is placed and routed on
sky130hd by the stock OpenROAD flow (`flow/`). The figures below come from
the CI run of 7d125a6 (`bash .ci/run` on a clean clone, 2026-12-23; section
CI): zarin_ring SIGNOFF PASS, zarin SIGNOFF PASS, every row of the
specification and every project row met, bench and corner as named.
`doc/datasheet.md` has every row at every corner with its source, and what
is not met stands in `signoff/pending` with its reason.

| row (specification) | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| range_low / range_high: f_0(VL), f_31(VH), worst of -40, 27, 85 °C | ≤ 400 / ≥ 775 MHz | 215.4 / 1173.1 | 160.7 / 872.9 | 300.0 / 1553.6 | extracted, osc |
| band_overlap, least of -40, 27, 85 °C | ≥ 20 % | 50.08 | 50.33 | 49.58 | extracted, osc |
| lock_time, worst over N (wait W = 40 cycles) | ≤ 30 µs | 18.94 | 19.26 | 18.74 | model with the RTL |
| bandwidth, least / greatest | 0.4–2.0 MHz | 0.841 / 1.021 | 0.566 / 0.773 | 1.193 / 1.413 | model |
| phase_margin | ≥ 50° | 61.8 | 61.7 | 61.7 | model |
| ramp: peak phase error, slips, LOCK falls (ss, ff), each hop's measured hit applied | ≤ 25 ns, 0, 0 | | 12.086, 0, 0 | 0.021, 0, 0 | model with the RTL |
| jitter (ss); stretch ≤ 12 ps | ≤ 15 ps | | 10.75 | | model (ISF, .noise on the extracted ring) |
| locked, lock_flag, count_errors | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | settling run with the RTL, transistor runs A and B, run C's periods |
| reference spur (stretch ≤ -40 dBc) | ≤ -35 dBc | -85.16 | -67.26 | -59.15 | transistor run A, extracted |
| static phase error: settling run's mean θ + drift term | ≤ 150 ps | 13.52 (10.97 + 2.55) | 62.14 (−50.46 − 11.69) | 16.44 (7.73 + 8.72) | settling run and drift run |
| power at 775 MHz (tt): the analog blocks and output buffer, and the routed logic (goal whole_power) | ≤ 30 mW | 13.322 + 0.439 = 13.761 | | | transistor run A, extracted; flow |
| model against the settling run after a 2 ns step: peak, overshoot, settling | ≤ 20 % each | 0.33, 1.73, 0.00 | 2.31, 12.35, 15.00 | 0.47, 3.02, 7.69 | model against the settling run |
| logic bench failures | 0 | 0 | | | RTL against the model |
| logic's flow: setup and hold slack (worst of the kit's slow and fast cells), DRC | ≥ 0, ≥ 0 ns, 0 | 7.069, 0.112 ns, 0 | | | routed logic, sky130hd |
| rows with samples at tt (20 samples, 3sigma): pump match; zarin_cmp_lo, zarin_cmp_hi offset; PFD skew | ≤ 2 %; ±10, ±10 mV; ±20 ps | 1.65 %; -7.24 / +6.31, -5.52 / +7.26 mV; -16.13 / +9.46 ps | | | cp_mm, cmp, pfd_mm |
| overlap at the iDAC's carries 7/8, 15/16, 23/24 (12 samples, 3sigma) | ≥ 20 % | 32.98, 32.62, 31.64 | | | carries, extracted |
| band hop in lock (the project's rows, -40 and 85 °C): phase lost, step left at 100 ns | ≤ 1 ns, ≤ 1 % | 0.591, 0.32 % | 0.865, 0.19 % | 0.508, 0.38 % | extracted, the model bench's hop runs |
| run C, a hop in lock on transistors: θ peak, the model's beside it | no slip | 16 → 15: 6.32 / 5.96 ns | 23 → 24: -6.77 / -5.82 ns | 9 → 10: -7.08 / -6.13 ns | transistor run C; model |
| readers' tests (the project's row reader_failures) | 0 | 0 of 54 cases | | | tests/bench/test_readers.py |

Every row of the specification is met at every corner it names on the
extracted ring. The drawn ring is 20,519 µm²; DRC, LVS and extraction are
clean in its own configuration, whose one row, the ring's top frequency
against the band plan's 850 MHz, holds at every corner and temperature end
(875.0 MHz at the least, ss, -40 °C). Seven block budgets of the
architecture, the detector's sampler race and the two release-only faults'
release run stand in signoff/pending.

## Two commands for a fresh machine

The main job, the loop bench at the typical corner in the specification's
runs (a settling run from EN to LOCK, the judged 2 µs and a settled 2 ns
step, with the oscillator and divider behavioural and the logic through
d_cosim; three transistor runs started in lock, one of them hopping a band;
the drift run of the VCO alone; the model beside the settling run), writing
the lock-transient plot `doc/plots/lock_tt.png`:

    make setup && make loop

It fails only when the bench's simulation fails; rows of the bench that are
unmet are printed, and the plot is drawn from this run (review L12). It
first draws and extracts the ring core (`make layout`, about 20 s), then
prints each ngspice run of the bench as it starts and ends. `make setup &&
make loop` on a fresh clone of b7d7c53, alone on 8 cores, took 1014 s (the
design review of the crossings and the rows with samples); in CI, beside
every other run, the loop bench takes about 40 minutes (section CI).

The whole transistor lock deck with the logic, from park to LOCK and 2 µs
judged (about an hour and a quarter a corner; never a CI row), is its own
target, `make lock-deck CORNER=ss` (tt, ss or ff). `make flow` runs the
logic's flow alone (about 4 minutes).

The tests (signoff over the ring core alone, `signoff/zarin_ring.toml`:
its DRC, LVS, extraction, row and planted layout fault; then signoff over
every row of the specification, `signoff/zarin.toml`, with `make
check-main`, the main command's own check, beside it; then the pending list
printed):

    make test

`signoff run` ends with its verdict; only its last line `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that all that failed stands in
`signoff/pending`, which CI prints.

## CI

`.ci/run` installs what every target it runs imports (matplotlib included,
for check-main's plot), checks that the tools are there (Magic, netgen,
OpenROAD and its flow scripts, a Python with klayout among them), and calls
`make test`. `make test` starts the runs of `signoff/zarin.toml`
at once (`signoff run -j 24`): the loop and model benches, each a chain of
runs that waits on the one before, at normal priority, and the osc bench's
nine single runs at nice 10, filling the cores the chains leave idle.

**The CI run of 7d125a6** (`bash .ci/run` on a clean clone with a copy of
shared/ beside it, a new virtual environment and an empty HOME, 2026-12-23
21:22 UTC; five design runs of the detector's bench, one ngspice each,
beside it for its first 20 minutes, two of them ended by the kernel's
out-of-memory killer) took 3246 s, 54.1 minutes (the test command 3220 s):
zarin_ring SIGNOFF PASS; zarin SIGNOFF PASS, 37 of 37 rows (the rows with
samples among them), goal whole_power 13.761 mW, faults 8 of 8 (the six
logic faults, the readers' planted swap and the pump's leg cut against
pump_mismatch; the two circuit faults against band_overlap and
bandwidth_low are planted only with --release); check-main passed. The
spec group took 3074 s, the loop bench 2657, 2698 and 2871 s at tt, ss, ff.
It is 9.1 minutes over the architecture's 45 (budget_bench_time).

**The CI run of 9040666** (`bash .ci/run` on a clean clone with a copy of
shared/ beside it, a new virtual environment and an empty HOME, 2026-12-23
12:10 UTC; two design runs on copies, one ngspice each, beside it for its
first half hour) took 2885 s, 48.1 minutes (the test command 2867 s):
zarin_ring SIGNOFF PASS; zarin SIGNOFF OPEN, 33 of 36 rows, the three
missed rows with samples (pump_match, cmp_lo_offset, pfd_skew) in
signoff/pending; six logic faults caught; check-main passed; goal
whole_power 13.665 mW. The loop bench took 2464, 2442 and 2612 s at tt, ss,
ff; the model bench 2438, 2408, 2500 s; the flow bench 1041 s. It is 3.1
minutes over the architecture's 45 (budget_bench_time). Its other rows'
figures were not compared one by one with the release run of 70b8246 that
the table above names; the ramp at ss reads 12.169 ns there.

**The CI run of 2851406** (the submitted commit's code: `bash .ci/run` on a
clean clone with a copy of shared/ beside it, a new activated virtual
environment and an empty HOME, 2026-12-23 06:26 UTC, nothing else on the
machine) took 3164 s, 52.7 minutes (the test command 3141 s): zarin_ring
SIGNOFF PASS, zarin SIGNOFF PASS (28 of 28 rows, spec group 3020 s, six
logic faults caught), check-main passed; every figure equals the release
run of 70b8246's, times aside. The loop bench took 2627, 2651 and 2891 s at
tt, ss, ff; the model bench 2543, 2430, 2659 s; the osc bench up to 3013 s a
point; the flow bench 928 s; the logic bench 165 s. It is 7.7 minutes over
the architecture's 45 on the same machine where the run below took 46.3
(why it was slower was not traced).

**The CI run of de13aeb** (`bash .ci/run` on a clean clone in a new virtual
environment with an empty HOME, nothing else on the machine, 2026-12-23
05:27 UTC) took 2778 s, 46.3 minutes (the test command 2760 s): zarin_ring
SIGNOFF PASS, zarin SIGNOFF PASS (28 of 28 rows, the goal whole_power 13.65
mW, the six logic faults caught), check-main passed. Every `name = number`
figure of its seventeen command.logs equals the release run of 70b8246's,
times aside (diffed over every command.log; the loop bench's
settle_s_per_ns, a wall time a simulated ns, differs). Each bench's wall
time in it: the loop bench 2296, 2293 and 2487 s at tt, ss, ff; the model
bench 2290, 2227 and 2371 s; the osc bench 2597-2645 s a point; the flow
bench 859 s; the logic bench 158 s; the spec group 2651 s, against 1979 s
for the same group in the release run of 70b8246 (no check-main beside it).
CI exceeds the architecture's 45 minutes by 1.3 minutes on this machine;
the landing CI of 0d4dad1 passed in 2245 s (the issue tracker's record; its
bench times are not on record). Both miss the aim of 30: the runs cost
about 300 core-minutes (signoff/pending, budget_bench_time;
doc/failures/ci-over-45-minutes.md).

**The CI run of 5a8e3ac** (`bash .ci/run` on a clean clone in a new virtual
environment with an empty HOME, 2026-12-23 00:37 UTC) took 2865 s, 47.8
minutes (the test command 2843 s): zarin_ring SIGNOFF PASS, zarin SIGNOFF
PASS (28 of 28 rows, the goal whole_power 13.65 mW, the six logic faults
caught; the two circuit faults are planted only with `--release`),
check-main passed. Every `name = number` figure of its command.logs equals
the release run's of 8e2fee9, times aside (diffed over every command.log;
the two commits differ only in the benches' handling of faulty rings). Two
design runs of the planted circuit faults on copies ran beside it for its
first 22 minutes (an osc run at nice 10, a model run at nice 19). Each
bench's wall time in it: the loop bench 2388, 2367 and 2546 s at tt, ss, ff
(budget 20 minutes a corner, missed: it shares the cores with the model
bench); the model bench 2391, 2354 and 2434 s; the osc bench 2617-2670 s a
point (at nice 10 it fills the cores the chains leave and ends last); the
flow bench 1201 s; the logic bench 310 s; the spec group 2705 s. The release
run of 8e2fee9, alone on the machine, took 2541 s for its spec group. CI
exceeds the architecture's 45 minutes by about 3 minutes here and misses
its aim of 30: the runs cost about 300 core-minutes (signoff/pending,
budget_bench_time; doc/failures/ci-over-45-minutes.md).

The CI runs of b20732b and 7e30cf6 (3242 and 3254 s) ended SIGNOFF FAIL on
the osc bench at ss, -40 °C (a misread period, doc/failures/osc-period-first-rise.md);
the run of e022ff2 was stopped at 42 minutes (the loop starved at nice 5,
the flow past its own time limit); the last green run before this issue's
code was that of 4ec1c86 (2092 s).

## Tools

ZARIN needs these tools, which the machine provides: `signoff`, the
project's sign-off command (`signoff help`); ngspice with its XSPICE d_cosim;
Icarus Verilog, Verilator and Yosys (with read_slang) for the logic; OpenROAD
and the stock OpenROAD flow scripts (`$FLOW_HOME`) for the logic's layout; Magic
and netgen (the ring core's extraction and LVS, run by signoff); a Python
with the klayout module (`$PYTHON_EXE`, or set `PYTHON_EXE=`) for the ring
core's layout script; the SKY130 kit under `$PDK_ROOT`; Python 3 with NumPy,
SciPy, Numba and cocotb (and matplotlib for the plots), installed by `make
setup` and by CI.

## Layout of the project

| folder | what |
|---|---|
| `analog/` | the blocks, one hand-written subcircuit a file; `zarin_vco`, `zarin_mmd` and `zarin_top` are thin levels above the leaves |
| `rtl/` | the logic, synthesisable SystemVerilog, one module a file, and its description `rtl/README.md` |
| `model/` | the loop model: oscillator table, pump, filter state space, divider, detector, the edge-by-edge loop, its linear analysis, the cocotb plant that runs the RTL, and the jitter arithmetic |
| `bench/` | block benches (`*.sp`, run by `signoff sim`); the command bench `zarin_bench.py` with one module a mode: `loop.py` (the loop's runs: a deck builder and a reader for each, the figures in one place), `lockdeck.py` (the whole transistor lock deck), `osc.py`, `modelbench.py` (with `blocks.py` and `jitter.py`), and `deck.py`, their shared parts; `logic.py`, the logic's bench; `flow.py` with its Icarus test `flow_tb.sv`, the logic's flow bench; `cosim/`, the logic's host wrapper (`zarin_cosim.sv`), the settling run's digital part (`zarin_settle.sv`) and its behavioural divider (`zarin_divbeh.sv`); `behavioural/`, the stand-ins used to close the loop first |
| `tests/` | `logic/`, the logic bench's cocotb cases; `model/`, the model's own checks and the model bench's cocotb cases; `bench/`, the readers' tests (bench readers, row reader_failures); `cases/`, the project's own test inputs: `faults/`, the planted faults (patches of the logic, the ring's layout script, zarin_vco and the pump), and `main/`, the configurations of the main command's check |
| `flow/` | the logic's OpenROAD flow: `config.mk`, the SDC `zarin_logic.sdc` and `post_cts.tcl`, run by `bench/flow.py` (bench `flow`) with the stock flow scripts at `$FLOW_HOME` |
| `layout/` | `zarin_ring.py`, the ring core's layout (klayout.db, writes `build/layout/zarin_ring.gds`), and `fold.py`, which folds Magic's extraction of it into the netlist that the benches simulate (`make layout` runs both) |
| `signoff/` | `zarin.toml` (includes the locked limits `zarin.limits.toml`), `zarin_ring.toml` (the ring core alone, kind analog: its DRC, LVS, extraction, one row and the layout's planted fault), `pending` |
| `doc/` | `datasheet.md` (its last section, Design review: tests and results, the findings grouped with their runs), `design_review.rst` (the review table: every finding of the design review, its failing case, severity, fix or reason for none, and test or run), `failures/` (one note a design failure), `plots/` (PNGs and their generators) |

Design runs: `make tuning` (tuning curves at tt and their plot), `make
benches` (every block bench at tt), `make behavioural` (the loop on the
stand-ins, model on the plan's values); `python3 bench/zarin_bench.py MODE
--standalone` runs a mode of the command bench at tt by hand.
