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
              ┌──▼────────── logic (not built yet: sources in the loop deck) ───┴──── p[3:0], n[4:0], mmd_rst, cp_en, park
              └─────────────────────────────────────────────────────────────────────────────────────────────────
    BIAS: beta multiplier for the amplifiers and comparators; VDD/R references for the pump unit and the band iDAC.
```

## Results

Schematic figures (no layout extracted yet). The loop figures come from the
loop bench in a CI run of 2026-12-20 (`bash .ci/run`, which runs `signoff run
signoff/zarin.toml`, on a clean clone of commit f20d665; the commits after it
change documents and plots only); the block figures from the block benches
(`signoff sim signoff/zarin.toml BENCH --corner tt`, listed in
`docs/datasheet.md`). Rows not built yet stand in `signoff/pending`.

| row (specification) | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| locked: the whole transistor loop holds 775 MHz within 0.1 % and ±1 ns | 1 | 1 | 1 | 1 | bench loop |
| locked_typical: the same at tt, the first milestone | 1 | 1 | | | bench loop |
| static phase error | ≤ 150 ps | 34.9 ps | 86.3 ps | 18.5 ps | bench loop |
| reference spur (stretch: ≤ -40 dBc) | ≤ -35 dBc | -65.8 dBc | -64.5 dBc | -76.7 dBc | bench loop |
| power at 775 MHz (every analog block, output into 100 fF; logic not built) | ≤ 30 mW at tt | 6.86 mW | 6.79 mW | 6.69 mW | bench loop |
| model against the transistor loop after a 2 ns phase step | ≤ 20 % | not built yet (model); the transistor loop's own step peak: 2.00 ns | | | bench loop |
| lock from cold start, bandwidth, phase margin, temperature ramp, jitter | | not built yet (model) | | | |
| range, band overlap (osc rows) | | not built yet (osc bench); tuning bench at tt: 317.8 to 1019.6 MHz, least overlap 62.1 % | | | `signoff sim signoff/zarin.toml tuning --corner tt` |
| lock flag, exact frequency, logic, flow | | not built yet (logic) | | | |

## Two commands for a fresh machine

The main job, the whole transistor loop at the typical corner, writing the
lock-transient plot `docs/plots/lock_tt.png`:

    make setup && make loop

The tests (signoff over every row of the specification, then the pending list
printed):

    make test

which runs `signoff run signoff/zarin.toml` and then prints `signoff/pending`.
CI (`.ci/run`) installs what the tests use and calls `make test`; a run of commit f20d665 took 43 minutes of wall time on 8 cores (the test command 2592 s; the loop bench runs its three corners side by side, about 40 minutes of CPU each), inside the 60-minute budget; a second run, of commit 782eb3a, ended in SIGNOFF ERROR after 45 minutes because the ff corner of the loop bench reached the bench's time limit, then 45 minutes, now 90.

## Tools

ZARIN needs these tools, which the machine provides: `signoff`, the
project's sign-off command (`signoff help`); ngspice; the SKY130 kit under
`$PDK_ROOT`; Python 3 with NumPy (and matplotlib for the plots, installed by
`make setup`). `signoff run` ends with its verdict; only its last line
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed stands
in `signoff/pending`, the list of what is not met or not built yet, which CI
prints.

## Layout of the project

| folder | what |
|---|---|
| `analog/` | the blocks, one hand-written subcircuit a file; `zarin_vco`, `zarin_mmd` and `zarin_top` are thin levels above the leaves |
| `bench/` | block benches (`*.sp`, run by `signoff sim`), the command bench `zarin_bench.py`, and `behavioural/`, the stand-ins used to close the loop first |
| `signoff/` | `zarin.toml` (includes the locked limits `zarin.limits.toml`), `pending` |
| `docs/` | `datasheet.md`, `review.md` (the design review's findings and their tests), `failures/` (one note a design failure), `plots/` (PNGs and their generators) |
| `rtl/` | the logic's description; the logic is not built yet |

Design runs: `make tuning` (tuning curves and their plot), `make benches`
(every block bench at tt), `make behavioural` (the loop on the stand-ins).
