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

RESULTS_TABLE

## Two commands for a fresh machine

The main job, the whole transistor loop at the typical corner, writing the
lock-transient plot `docs/plots/lock_tt.png`:

    make setup && make loop

The tests (signoff over every row of the specification, then the pending list
printed):

    make test

which runs `signoff run signoff/zarin.toml` and then prints `signoff/pending`.
CI (`.ci/run`) installs what the tests use and calls `make test`; CI_TIME.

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
