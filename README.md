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
below comes from the whole run of commit c1c2483 on 2026-12-21 (`bash
.ci/run` on a clean clone with an empty HOME, which runs `signoff run
signoff/zarin.toml`), bench and corner as named. The model rows are the loop
model fed by that run's transistor figures at that corner.
`docs/datasheet.md` has every row at every corner with its source, and the
block figures; rows not met stand in `signoff/pending` with their reasons.

| row (specification) | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| range_low / range_high: f_0(VL), f_31(VH), worst of -40, 27, 85 °C | ≤ 400 / ≥ 775 MHz | 247.2 / 1202.3 | 184.4 / 909.1 | 350.6 / 1586.6 | schematic, osc |
| band_overlap, least of -40, 27, 85 °C | ≥ 20 % | 54.46 | 52.51 | 55.80 | schematic, osc |
| lock_time, worst over N | ≤ 30 µs | 18.42 | 17.98 | 18.18 | model |
| bandwidth, least / greatest | 0.4–2.0 MHz | 0.924 / 1.125 | 0.667 / 0.838 | 1.311 / 1.606 | model |
| phase_margin | ≥ 50° | 61.3 | 61.5 | 61.0 | model |
| ramp: peak phase error, slips, LOCK falls (ss, ff) | ≤ 25 ns, 0, 0 | | 11.21, 0, 0 | 0.040, 0, 0 | model with the RTL |
| jitter (ss) | ≤ 15 ps | | **16.73, missed** | | model (ISF, .noise) |
| locked, lock_flag, count_errors | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | schematic with the RTL |
| reference spur | ≤ -35 dBc | -53.28 | -50.43 | -67.47 | schematic |
| static phase error | ≤ 150 ps | 72.43 | **195.05, missed** | 16.71 | schematic |
| power at 775 MHz (tt; logic not included, 0.5 mW estimate) | ≤ 30 mW | 7.259 | | | schematic |
| model against transistor loop after a 2 ns step: peak, overshoot, settling | ≤ 20 % each | 6.87, 2.35, 0.00 | 6.80, 1.21, 2.01 | 0.81, 10.82, 4.05 | model against schematic |
| logic bench failures | 0 | 0 of 14 cases; the six planted faults caught | | | RTL against the model |
| flow rows | | not built yet (a later issue) | | | |

The static phase error at ss rides on Vctr falling 5.2 mV/µs over the
judged part (line fit to the run's lock.csv), which a study of the VCO alone traces mostly to ngspice's error on the
filtered iDAC gate line at the default tolerance, in the band legs that are
off (`docs/failures/ring-drift-after-close.md`); the figure moves with the
solver's tolerances (457.97 ps with XSPICE's trtol of 1 in a design run), so
it is not yet the circuit's. Bold: unmet, listed in `signoff/pending` with
the reason.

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
about 17 minutes on 8 cores (a design run of the bench at tt, `signoff sim signoff/zarin.toml loop --corner tt`, 1000 s of wall and 30.5 minutes of CPU, 2026-12-21, beside one other ngspice run).

The whole transistor lock deck with the logic, from park to LOCK and 2 us
judged (about an hour and a quarter a corner; never a CI row), is its own
target, `make lock-deck CORNER=ss` (tt, ss or ff).

The tests (signoff over every row of the specification, the pending list
printed, and `make check-main`, the main command's own check, beside them):

    make test

CI (`.ci/run`) installs what every target it runs imports (matplotlib
included, for check-main's plot) and calls `make test`.

## Tools

ZARIN needs these tools, which the machine provides: `signoff`, the
project's sign-off command (`signoff help`); ngspice with its XSPICE d_cosim;
Icarus Verilog, Verilator and Yosys (with read_slang) for the logic; the
SKY130 kit under `$PDK_ROOT`; Python 3 with NumPy, SciPy, Numba and cocotb
(and matplotlib for the plots), installed by `make setup` and by CI.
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
| `tests/` | `logic/`, the logic bench's cocotb cases and its planted faults; `model/`, the model's own checks and the model bench's cocotb cases; `main/`, the configurations of the main command's check |
| `signoff/` | `zarin.toml` (includes the locked limits `zarin.limits.toml`), `pending` |
| `docs/` | `datasheet.md`, `review.md` (the design reviews' findings and their tests), `failures/` (one note a design failure), `plots/` (PNGs and their generators) |

Design runs: `make tuning` (tuning curves at tt and their plot), `make
benches` (every block bench at tt), `make behavioural` (the loop on the
stand-ins, model on the plan's values); `python3 bench/zarin_bench.py MODE
--standalone` runs a mode of the command bench at tt by hand.
