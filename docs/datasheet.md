# ZARIN datasheet (first cut)

ZARIN is a 400 to 775 MHz integer-N charge-pump PLL on SKY130: 25 MHz
reference, N = 16..31, 1.8 V ±5 %, -40 to 85 °C. This first cut has every
analog block in transistors and closes the whole loop at the typical corner;
the logic, the loop model and the ring core's layout are not built yet.

Where each figure comes from: **schematic** figures are ngspice runs of the
transistor schematics (no layout is extracted yet; the ring's nodes carry
15 fF wire-load estimates); **estimate** figures are hand calculations. No
figure comes from the model or from an extracted layout yet. Every figure
names its run; `sim B` is short for `signoff sim signoff/zarin.toml B
--corner tt`, run on 2026-12-20 from the commit that holds this page.

## The loop at the typical corner (schematic)

From the CI run (`bash .ci/run` on a clean clone of commit f20d665, signoff's
bench `loop` at each corner), N = 31, output into 100 fF. Until the logic
exists, sources in the deck drive band, p, n, cp_en, park and mmd_rst; the
band is the one the bench's own search on short oscillator decks picked, and
the loop starts at that band's lock voltage from the same decks. The locked
part is 1.5 to 3.5 µs; a 2 ns reference phase step follows at 3.5 µs.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| band picked; its f at VL, VM, VH (MHz) | 18; 754.7, 783.3, 812.3 | 27; 757.8, 778.6, 799.8 | 9; 734.8, 776.5, 820.2 | window holds 775 |
| locked | 1 | 1 | 1 | 1 |
| output frequency over the locked part | 774.938 MHz | 774.910 MHz | 774.999 MHz | 775 MHz ± 0.1 % |
| largest detector phase error, locked part | 0.155 ns | 0.252 ns | 0.024 ns | ±1 ns |
| static phase error | 34.9 ps | 86.3 ps | 18.5 ps | ≤ 150 ps |
| reference spur | -65.8 dBc | -64.5 dBc | -76.7 dBc | ≤ -35 dBc |
| supply power | 6.86 mW | 6.79 mW | 6.69 mW | ≤ 30 mW at tt |
| peak phase error after the 2 ns step | 2.00 ns | 2.02 ns | 1.98 ns | (model comparison, not built yet) |

The power has no logic in it yet; the architecture's budget for the logic is
0.5 mW, an estimate until its routed flow exists. step_settle_us, the time to
settle within 100 ps after the step, read 1.467 µs at tt and ss and 1.107 µs
at ff: at tt and ss that is the end of the run, so the loop had not settled
within 100 ps by then.

## How the loop was closed

First on the behavioural stand-ins of `bench/behavioural/`, then with the
transistor blocks swapped in, each run by `python3 bench/zarin_bench.py loop
--standalone` at tt with the options shown (`--behavioural` lists the blocks
still behavioural):

| run | blocks still behavioural | result |
|---|---|---|
| `--behavioural all --band 21 --close 0.2 --step 4 --stop 6` | all | locked = 1, 775.065 MHz, static phase 48 ps (after the fix in `docs/failures/loop-behavioural-operating-point.md`) |
| `--behavioural pfd,cp,lpf,vco,mmd,obuf --band 21 --close 0.2 --step 4 --stop 6` | all but bias, ladder, comparators | locked = 1, static phase 48 ps |
| `--behavioural cp,lpf,vco,mmd,obuf --band 21 --close 0.2 --step 3.5 --stop 4.5` | all but the PFD and the above | locked = 1, static phase 117 ps, spur -52.4 dBc |
| `--behavioural pfd,lpf,vco,mmd,obuf --band 21 --close 0.2 --step 3.5 --stop 4.5` | all but the pump and the above | locked = 0: the pump never conducted (`docs/failures/cp-no-start-after-enable.md`) |
| `--behavioural cp,vco --band 21 --close 0.2 --step 3.5 --stop 4.5` | pump and VCO | stopped unfinished after 17 minutes, to run the whole transistor loop |
| `--band 18` (defaults then: close 0.05, step 3.5, stop 5 µs) | none | locked = 0: the same pump fault |

After the pump's fix the whole transistor loop ran under signoff (`signoff
sim signoff/zarin.toml loop --corner tt`, then CI); the VCO and the divider
were not swapped in alone. The runs with stand-ins are design runs, never
sign-off figures.

## Blocks at the typical corner (schematic)

| block | figure | value | budget (architecture) | run |
|---|---|---|---|---|
| zarin_bias | start-up from en | 0.091 µs | ≤ 1 µs | sim bias |
| | own power | 0.099 mW | ≤ 0.3 mW | sim bias |
| | off current | 0.95 nA | < 1 µA | sim bias |
| | iu, idac (VDD/R) | 3.02 µA, 19.99 µA | 3 µA, 20 µA | sim bias |
| zarin_pfd | reset pulse | 615 ps | 0.4–1.0 ns | sim pfd |
| | up/dn skew | -4.0 ps | ≤ 20 ps | sim pfd |
| | lock window (REF leads, FB leads) | 2.14, 2.20 ns | 1.5–3 ns | sim pfd |
| zarin_cp | up/down mismatch, N = 16 and 31, [VL-0.1, VH+0.1] | 0.50 % | ≤ 2 % | sim cp |
| | off leakage | 0.06 nA | ≤ 5 nA | sim cp |
| | current at N = 31 | 89.8 µA | 93 µA planned | sim cp |
| zarin_lpf | R, C, Cx | 15.94 kΩ, 45.46 pF, 3.01 pF | 15–20 kΩ, 40–50 pF, 3 pF | sim cp |
| zarin_v2i | Gm over [VL-0.1, VH+0.1] | 53.4–57.5 µS (±3.6 %) | ±15 % | sim tuning |
| zarin_ring | f_0(VL), f_31(VH) | 317.8, 1019.6 MHz | ≤ 365 at ff, ≥ 850 at ss | sim tuning |
| | band 0 at Vctr = 0 (floor unit) | 286.1 MHz | runs | sim tuning |
| | Kvco over the bands | 109–146 MHz/V | 80–250 MHz/V | sim tuning |
| | least overlap of adjacent bands | 62.1 % | ≥ 20 % | sim tuning |
| | largest band step | 7.6 % of f (band 0) | ≤ 5 % of f | sim tuning |
| zarin_d2s | duty at 775 MHz, at 1.1 × band 31 at VDD | 50.1 %, 48.5 % | 45–55 % | sim d2s |
| zarin_div23 (in zarin_mmd) | ratio at N = 31 and 16, 775 and 1500 MHz | 31, 16 | exact | sim div |
| | restart (mmd_rst falling to first FB edge) | 1 fin cycle | fixed | sim div |
| | power at 775 MHz | 0.151 mW | ≤ 1.5 mW | sim div |
| zarin_obuf | rise, fall into 100 fF | 91, 73 ps | ≤ 150 ps | sim obuf |
| | duty | 49.6 % | 45–55 % | sim obuf |
| zarin_ladder | VL, VM, VH | 0.630, 0.864, 1.115 V | 0.35, 0.48, 0.62 VDD | sim park |
| | current | 77.8 µA | ≤ 100 µA | sim park |
| | park time of Vctr, vc | 0.59, 0.76 µs | ≤ 2 µs | sim park |
| zarin_cmp_lo, zarin_cmp_hi | hysteresis | 29.9, 31.6 mV | 20–40 mV | sim cmp |
| | offset | 0.02, 0.003 mV | ≤ 10 mV | sim cmp |
| | toggles under the 25 MHz ripple | 0 | 0 | sim cmp |

Plots, each made by its generator beside it: the tuning curves
`docs/plots/tuning_tt.png` (`plot_tuning.py`, from the run.log of `sim tuning`,
as `make tuning` runs it); the lock transient `docs/plots/lock_tt.png`
(`plot_lock.py`, from lock.csv and command.log of the tt loop run in the CI run
above; `make loop` makes it anew from its own run).

## Known misses of this first cut

- Band step: bands 0 to 6 step more than 5 % of f at tt (7.6 % at band 0):
  a binary iDAC steps linearly in current, and 31 steps of at most 5 % cannot
  span the 3.1× that the band plan needs. The hop error budget is exceeded in
  the low bands. Bench `tuning`; the osc rows that judge the band plan come
  with the corners.
- V-to-I at -40 °C: the NMOS follower cannot reach VL - 0.1 V in the cold
  (Gm falls to 3.4 µS at tt, -40 °C, and to 0 at ss, -40 °C). See
  `docs/failures/v2i-window-bottom.md`. Comes with the corners.
- PFD lock window at ff: 1.48 ns against 1.5–3 ns (an inverter chain tracks
  process). Comes with the corners.
- Pump charge at lock: -2.38 fC a cycle at tt, about 26 ps of static phase
  error at N = 31 against the architecture's 20 ps share (sim pfd, q_net_fc).
