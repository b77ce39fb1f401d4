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

Schematic figures and model figures (no layout extracted yet). Every figure
below comes from the whole run of commit 0a109e7 on 2026-12-22 (`bash
.ci/run` on a clean clone in a new virtual environment with an empty HOME,
which runs `signoff run signoff/zarin.toml`), bench and corner as named. That
run ended SIGNOFF FAIL only because the pending rows jitter and
static_phase_error had nothing left failing under them; the run of 67213d9,
which removes them, is below. The model rows are the loop model fed by that
run's transistor figures at that corner; the loop rows come from the loop
bench's runs (specification, Figures, loop): the settling run (transistor
pump, detector, filter, ladder, comparators and bias, the logic through
d_cosim, the oscillator and divider behavioural), two transistor runs of ten
reference cycles started in lock, and the drift run of the VCO alone.
`docs/datasheet.md` has every row at every corner with its source, and the
block figures; what is not met stands in `signoff/pending` with its reason.

| row (specification) | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| range_low / range_high: f_0(VL), f_31(VH), worst of -40, 27, 85 °C | ≤ 400 / ≥ 775 MHz | 232.2 / 1193.7 | 173.9 / 897.8 | 332.3 / 1574.1 | schematic, osc |
| band_overlap, least of -40, 27, 85 °C | ≥ 20 % | 55.29 | 54.62 | 55.64 | schematic, osc |
| lock_time, worst over N (wait W = 40 cycles) | ≤ 30 µs | 18.74 | 18.86 | 18.50 | model with the RTL |
| bandwidth, least / greatest | 0.4–2.0 MHz | 0.949 / 1.210 | 0.627 / 0.903 | 1.400 / 1.705 | model |
| phase_margin | ≥ 50° | 60.8 | 61.0 | 60.5 | model |
| ramp: peak phase error, slips, LOCK falls (ss, ff) | ≤ 25 ns, 0, 0 | | 11.49, 0, 0 | 0.039, 0, 0 | model with the RTL |
| jitter (ss); stretch ≤ 12 ps | ≤ 15 ps | | 9.28 | | model (ISF, .noise) |
| locked, lock_flag, count_errors | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | settling run with the RTL, and transistor runs A and B |
| reference spur (stretch ≤ -40 dBc) | ≤ -35 dBc | -40.86 | -52.73 | -46.66 | transistor run A |
| static phase error: settling run's mean θ + drift term | ≤ 150 ps | 8.93 (6.61 + 2.32) | 75.97 (−65.81 − 10.16) | 32.95 (24.95 + 8.00) | settling run and drift run |
| power at 775 MHz (tt; logic not included, 0.5 mW estimate) | ≤ 30 mW | 12.067 | | | transistor run A |
| model against the settling run after a 2 ns step: peak, overshoot, settling | ≤ 20 % each | 0.82, 16.59, 0.00 | 2.88, 18.76, 16.07 | 0.07, 4.86, 0.00 | model against the settling run |
| logic bench failures | 0 | 0 of 16 cases; the six planted faults caught | | | RTL against the model |
| flow rows | | not built yet (a later issue) | | | |

Every row that the schematic can judge is met at every corner it names. Two
changes of this issue did it. The ring's band legs are steered by cascode
switches, so no node of an off leg floats (review M1). The VCO alone now
drifts -0.0020, 0.0043 and -0.0136 %/µs after park falls at tt, ss and ff,
against 0.148, 0.148 and 0.039 with the first cut's legs; the static phase
error was 180.78 and 362.82 ps at tt and ss then (CI run of db9c862). The
V-to-I's output path is degenerated again (review M3), and jitter at ss fell
from 16.73 to 9.28 ps. The cost is power, 12.067 mW at tt against 7.328: the
legs that are off still draw their current.

## Two commands for a fresh machine

The main job, the loop bench at the typical corner in the specification's
runs (a settling run from EN to LOCK, the judged 2 us and a settled 2 ns
step, with the oscillator and divider behavioural and the logic through
d_cosim; two transistor runs of ten reference cycles started in lock; the
drift run of the VCO alone; the model beside the settling run), writing the
lock-transient plot `docs/plots/lock_tt.png`:

    make setup && make loop

It fails only when the bench's simulation fails; rows of the bench that are
unmet are printed, and the plot is drawn from this run (review L12). It takes
about 15 to 17 minutes on 8 cores (889 s of wall at tt in the CI run of 0a109e7, beside the other benches; a design run of the bench at tt on the first cut's ring, `signoff sim signoff/zarin.toml loop --corner tt`, took 1000 s of wall and 30.5 minutes of CPU, 2026-12-21, beside one other ngspice run).

The whole transistor lock deck with the logic, from park to LOCK and 2 us
judged (about an hour and a quarter a corner; never a CI row), is its own
target, `make lock-deck CORNER=ss` (tt, ss or ff).

The tests (signoff over every row of the specification, the pending list
printed, and `make check-main`, the main command's own check, beside them):

    make test

CI (`.ci/run`) installs what every target it runs imports (matplotlib
included, for check-main's plot) and calls `make test`. The whole run of
commit ae890c7 on 8 cores (`bash .ci/run` on a clean clone in a new virtual
environment with an empty HOME, 2026-12-22, with nothing beside it but the
editing of this note) took 1795 s, 29.9 minutes (the test command 1779 s),
within the architecture's 45 minutes and its aim of 30. It ended SIGNOFF
OPEN, check-main passed. Each bench's wall time in it:
- the loop bench 602, 617 and 805 s at tt, ss and ff (three corners side
  by side; budget 20 minutes, met);
- the osc bench 424-675 s a corner and temperature at nice 5 (budget 10
  minutes, missed at five points: tt at all three temperatures and ss at -40 and 27 °C, 650-675 s);
- the model bench 1049, 981 and 1085 s at tt, ss, ff (budget 15 minutes,
  missed), starting once the first osc runs ended;
- the six planted faults 16 s.

The run of 8ce9e20 after it (comments only since; 2026-12-22, the same way,
nothing beside it) took 1745 s (the test command 1730 s), SIGNOFF OPEN,
check-main passed, the loop bench 575, 588 and 769 s at tt, ss and ff, with
every figure the same again; after it only pending text and documents
changed. Every `name = number` figure of its command.logs is the same as in the runs
of 0a109e7 and 67213d9 before it (the figures above), times aside. Those
runs took 2492 s and 2722 s, the second with a helper's scratch divider
sweeps beside it. 0a109e7's ended SIGNOFF FAIL only on the two pending rows
that had become met; 67213d9 removed them and ended SIGNOFF OPEN. Between
them and ae890c7 only documents, comments and the design bench div.sp
changed. The ring now has 131 MOSFETs against 82 (the steered band legs),
and every deck with the ring costs more by about that much. The runs on the
first cut's ring took 2094 s (db9c862) and 1367 s (688fcbb), this machine's
speed varying 1.5 times between them. What misses its budget stands in
signoff/pending (budget_bench_time).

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
| `tests/` | `logic/`, the logic bench's cocotb cases and its planted faults; `layout/`, the ring layout's planted fault; `model/`, the model's own checks and the model bench's cocotb cases; `main/`, the configurations of the main command's check |
| `layout/` | `zarin_ring.py`, the ring core's layout (klayout.db, writes `build/layout/zarin_ring.gds`), and `fold.py`, which folds Magic's extraction of it into the netlist that the benches simulate (`make layout` runs both) |
| `signoff/` | `zarin.toml` (includes the locked limits `zarin.limits.toml`), `zarin_ring.toml` (the ring core alone, kind analog: its DRC, LVS, extraction, one row and the layout's planted fault), `pending` |
| `docs/` | `datasheet.md`, `review.md` (the design reviews' findings and their tests), `failures/` (one note a design failure), `plots/` (PNGs and their generators) |

Design runs: `make tuning` (tuning curves at tt and their plot), `make
benches` (every block bench at tt), `make behavioural` (the loop on the
stand-ins, model on the plan's values); `python3 bench/zarin_bench.py MODE
--standalone` runs a mode of the command bench at tt by hand.
