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
`layout/fold.py`); the other blocks are transistor schematics, the loop
model is fed by those runs' figures. The figures below come from the whole
run of commit b20732b on 2026-12-22 (`bash .ci/run` on a clean clone in a new
virtual environment with an empty HOME, which runs `signoff run
signoff/zarin_ring.toml` and `signoff run signoff/zarin.toml`), bench and
corner as named (the model bench's figures agree with the run of 3a8051f
before it to the last digit; jitter at ss rose from 10.01 ps on the ring
before review N1, run of 3e60d52, to 11.16 ps). The loop rows come from the loop bench's runs
(specification, Figures, loop): the settling run (transistor pump, detector,
filter, ladder, comparators and bias, the logic through d_cosim, the
oscillator and divider behavioural, fitted to direct runs of the extracted
ring), three transistor runs started in lock (A, B, and C, which hops a
band), and the drift run of the VCO alone. `doc/datasheet.md` has every row
at every corner with its source, the layout's figures and the block figures;
what is not met stands in `signoff/pending` with its reason.

| row (specification) | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| range_low / range_high: f_0(VL), f_31(VH), worst of -40, 27, 85 °C | ≤ 400 / ≥ 775 MHz | 215.3 / 1173.1 | 160.6 / 911.6 (27 and 85 °C; at -40 °C the ring's own row gives 875.0) | 299.8 / 1553.6 | extracted, osc |
| band_overlap, least of -40, 27, 85 °C | ≥ 20 % | 50.04 | 51.17 (27 and 85 °C) | 49.56 | extracted, osc |
| lock_time, worst over N (wait W = 40 cycles) | ≤ 30 µs | 18.90 | 19.22 | 18.74 | model with the RTL |
| bandwidth, least / greatest | 0.4–2.0 MHz | 0.835 / 1.013 | 0.562 / 0.767 | 1.184 / 1.401 | model |
| phase_margin | ≥ 50° | 61.8 | 61.7 | 61.7 | model |
| ramp: peak phase error, slips, LOCK falls (ss, ff), with each hop's measured hit | ≤ 25 ns, 0, 0 | | 12.184, 0, 0 | 0.039, 0, 0 | model with the RTL |
| jitter (ss); stretch ≤ 12 ps | ≤ 15 ps | | 11.16 | | model (ISF, .noise on the extracted ring) |
| locked, lock_flag, count_errors | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | settling run with the RTL, transistor runs A and B, and run C's periods |
| reference spur (stretch ≤ -40 dBc) | ≤ -35 dBc | -73.66 | -61.91 | -56.92 | transistor run A, extracted |
| static phase error: settling run's mean θ + drift term | ≤ 150 ps | 1.17 (−1.88 + 3.05) | 52.99 (−41.13 − 11.85) | 30.13 (21.33 + 8.80) | settling run and drift run |
| power at 775 MHz (tt; logic not included, 0.5 mW estimate) | ≤ 30 mW | 13.202 | | | transistor run A, extracted |
| model against the settling run after a 2 ns step: peak, overshoot, settling | ≤ 20 % each | 0.65, 19.03, 10.26 | 1.61, 14.43, 12.07 | 0.12, 5.29, 3.85 | model against the settling run |
| logic bench failures | 0 | 0 of 21 cases (design run, 2026-12-22); the six planted faults caught | | | RTL against the model |
| band hop in lock (the project's rows, -40 and 85 °C): phase lost, step left at 100 ns | ≤ 1 ns, ≤ 1 % | 0.591, 0.33 % | 0.865, 0.23 % (-40 °C a design run) | 0.508, 0.38 % | extracted, osc hop run |
| run C, a hop in lock on transistors: θ peak, the model's beside it | no slip | 16 → 15: 6.33 / 6.01 ns | 23 → 24: -6.83 / -5.84 ns | 9 → 10: -7.11 / -6.16 ns | transistor run C; model |
| flow rows | | not built yet (a later issue) | | | |

Every row is met at every corner it names on the extracted ring. A band hop
in lock (review N1) loses at most 0.87 ns of output phase and settles within
about 60 ns, where the first steered ring lost up to 59 ns: the bit drivers
are sized for their gate load and a vcas sink follows the hop's kick
(datasheet, Band hops in lock). The drawn ring is 20,519 µm² with 4,875 fF of
wiring; DRC, LVS and extraction are clean in its own configuration, whose one
row, the ring's top frequency against the band plan's 850 MHz, holds at every
corner and temperature end (875.0 MHz at ss, -40 °C). The iDAC line's kick at
a hop misses its budget (signoff/pending, budget_hop_line_kick).

## Two commands for a fresh machine

The main job, the loop bench at the typical corner in the specification's
runs (a settling run from EN to LOCK, the judged 2 us and a settled 2 ns
step, with the oscillator and divider behavioural and the logic through
d_cosim; two transistor runs of ten reference cycles started in lock; the
drift run of the VCO alone; the model beside the settling run), writing the
lock-transient plot `doc/plots/lock_tt.png`:

    make setup && make loop

It fails only when the bench's simulation fails; rows of the bench that are
unmet are printed, and the plot is drawn from this run (review L12). It
first draws and extracts the ring core (`make layout`, about 20 s). The
bench takes about 10 to 15 minutes on 8 cores (667 s of wall at tt in the CI
run of 3e60d52, beside the other benches; a design run of the bench at tt on
the extracted ring, `signoff sim signoff/zarin.toml loop --corner tt`, took
539 s of wall and 19.5 minutes of CPU, 2026-12-22, beside other design
runs).

The whole transistor lock deck with the logic, from park to LOCK and 2 us
judged (about an hour and a quarter a corner; never a CI row), is its own
target, `make lock-deck CORNER=ss` (tt, ss or ff).

The tests (signoff over the ring core alone, `signoff/zarin_ring.toml`:
its DRC, LVS, extraction, row and planted layout fault; then signoff over
every row of the specification, `signoff/zarin.toml`, with `make
check-main`, the main command's own check, beside it; then the pending list
printed):

    make test

**This issue's CI run** (commit b20732b, `bash .ci/run` on a clean clone in a
new virtual environment with an empty HOME, started 2026-12-22 20:13 UTC) was
still running 44 minutes in, when these lines were written, its model bench at
work: zarin_ring SIGNOFF PASS; the loop bench's three corners ended 22-25
minutes after the start; the osc bench took 860-1291 s a point (two ngspice
runs each, the hop run beside the band run); every row printed by then was
met. It runs longer than the architecture's 45 minutes (signoff/pending,
budget_bench_time). The run of 3a8051f before it was stopped at 56 minutes,
after its loop bench had failed at ss on the REF-path bug since fixed.

CI (`.ci/run`) installs what every target it runs imports (matplotlib
included, for check-main's plot), checks that Magic, netgen and a Python with
klayout are there, and calls `make test`. The whole run of commit 3e60d52 on
8 cores (`bash .ci/run` on a clean clone in a new virtual environment with an
empty HOME, 2026-12-22, nothing heavy beside it) took 2279 s, 38.0 minutes
(the test command 2262 s), within the architecture's 45 minutes and over its
aim of 30. signoff/zarin_ring.toml ended SIGNOFF PASS (50 s of wall in a
design run of the same configuration, its fault included), signoff/zarin.toml SIGNOFF OPEN, check-main passed. Each
bench's wall time in it:
- the loop bench 667, 652 and 820 s at tt, ss and ff (three corners side by
  side; budget 20 minutes, met);
- the osc bench 564-731 s a corner and temperature at nice 5 (budget 10
  minutes, missed at six points);
- the model bench 1417, 1297 and 1446 s at tt, ss, ff (budget 15 minutes,
  missed), starting once the first osc runs ended;
- the six planted faults of signoff/zarin.toml 21 s.

The run of d524220 before it (the same netlists) failed one row, the model's
settling error at ss, which the loop bench did not print: its settling run
held 3 µs after the step where the model predicted 2.04 µs of settling, and
the bench asks for 1.5 × that (doc/failures/loop-step-hold-short.md).
3e60d52 holds the settling run twice the predicted settling where that is
longer; every other figure of the two runs is the same. The run of c060614
after it (documents, the layout script's comments and the planted patch
redrawn against it since; the script writes the same GDS) took 2175 s (the
test command 2158 s), the same two verdicts, check-main passed, and every
`name = number` figure of its command.logs the same as in 3e60d52, times
aside; the loop bench 760, 791 and 950 s, the osc bench 544-819 s, the model
bench 1240, 1154 and 1255 s. The run of 4ec1c86, the submitted code (a
helper of the layout script shared by two of its parts, with the same GDS,
comments and a failure note since), took 2092 s (the test command 2075 s),
zarin_ring SIGNOFF PASS, zarin SIGNOFF OPEN, check-main passed, every figure
the same again; the loop bench 725, 723 and 862 s at tt, ss and ff, the osc
bench 502-775 s, the model bench 1192, 1125 and 1220 s. After it only
documents changed. The last run before
the layout (8ce9e20, the schematic ring) took 1745 s. What misses its budget
stands in signoff/pending (budget_bench_time).

## Tools

ZARIN needs these tools, which the machine provides: `signoff`, the
project's sign-off command (`signoff help`); ngspice with its XSPICE d_cosim;
Icarus Verilog, Verilator and Yosys (with read_slang) for the logic; Magic
and netgen (the ring core's extraction and LVS, run by signoff); a Python
with the klayout module (`$PYTHON_EXE`, or set `PYTHON_EXE=`) for the ring
core's layout script; the SKY130 kit under `$PDK_ROOT`; Python 3 with NumPy,
SciPy, Numba and cocotb (and matplotlib for the plots), installed by `make
setup` and by CI.
`signoff run` ends with its verdict; only its last line `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that all that failed stands in
`signoff/pending`, the list of what is not met or not built yet, which CI
prints.

## Layout of the project

| folder | what |
|---|---|
| `analog/` | the blocks, one hand-written subcircuit a file; `zarin_vco`, `zarin_mmd` and `zarin_top` are thin levels above the leaves |
| `rtl/` | the logic, synthesisable SystemVerilog, one module a file, and its description `rtl/README.md` |
| `model/` | the loop model: oscillator table, pump, filter state space, divider, detector, the edge-by-edge loop, its linear analysis, the cocotb plant that runs the RTL, and the jitter arithmetic |
| `bench/` | block benches (`*.sp`, run by `signoff sim`); the command bench `zarin_bench.py` with one module a mode: `loop.py` (the loop's runs: a deck builder and a reader for each, the figures in one place), `lockdeck.py` (the whole transistor lock deck), `osc.py`, `modelbench.py` (with `blocks.py` and `jitter.py`), and `deck.py`, their shared parts; `logic.py`, the logic's bench; `cosim/`, the logic's host wrapper (`zarin_cosim.sv`), the settling run's digital part (`zarin_settle.sv`) and its behavioural divider (`zarin_divbeh.sv`); `behavioural/`, the stand-ins used to close the loop first |
| `tests/` | `logic/`, the logic bench's cocotb cases; `model/`, the model's own checks and the model bench's cocotb cases; `cases/`, the project's own test inputs: `faults/`, the planted faults (patches of the logic, the ring's layout script, zarin_vco and the pump), and `main/`, the configurations of the main command's check |
| `layout/` | `zarin_ring.py`, the ring core's layout (klayout.db, writes `build/layout/zarin_ring.gds`), and `fold.py`, which folds Magic's extraction of it into the netlist that the benches simulate (`make layout` runs both) |
| `signoff/` | `zarin.toml` (includes the locked limits `zarin.limits.toml`), `zarin_ring.toml` (the ring core alone, kind analog: its DRC, LVS, extraction, one row and the layout's planted fault), `pending` |
| `doc/` | `datasheet.md` (its last section, Design review: tests and results, the findings grouped with their runs), `design_review.rst` (the review table: every finding of the design review, its failing case, severity, fix or reason for none, and test or run), `failures/` (one note a design failure), `plots/` (PNGs and their generators) |

Design runs: `make tuning` (tuning curves at tt and their plot), `make
benches` (every block bench at tt), `make behavioural` (the loop on the
stand-ins, model on the plan's values); `python3 bench/zarin_bench.py MODE
--standalone` runs a mode of the command bench at tt by hand.
