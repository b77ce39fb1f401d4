# Loop bench: the settling run's first design runs

The settling run (specification, Figures, loop) holds the pump, detector,
filter, ladder, comparators and bias in transistors, the logic through
d_cosim, and a behavioural oscillator (one XSPICE d_osc a band) and divider
(a counter in the d_cosim Verilog). Its first design runs at tt (`signoff sim
signoff/zarin.toml loop --corner tt`, 2026-12-21, band 15) failed or cost too
much in four ways; each is fixed in bench/loop.py and bench/cosim/.

**1. The closing never reached the deck.** Seen: the run went to its 24 us
cap with cp_en low and park high, though the divider restarted at 2.166 us.
Icarus's own trace ($monitor in a scratch copy of zarin_settle.sv, the same
deck to 2.4 us) had the sequencer close on that edge: cp_en 1, park 0; the
bridges' inputs (cp_en_l, park_l) never moved. The reference was then made
inside the wrapper by Verilog delays (`always #20`), and d_cosim's output
delay was its default, 1 ns. Tried in scratch copies (2.4-2.6 us at tt):

| reference | d_cosim delay | closing reached the deck | shim errors |
|---|---|---|---|
| Verilog delays in the wrapper | 1 ns (default) | no | none |
| Verilog delays in the wrapper | 1 ns, queue_size 4096 | no | none |
| Verilog delays in the wrapper | 10 ps | yes, 2.165 us | "time reversal ... in Icarus Shim VPI" at many of its edges |
| the deck's PWL source | 10 ps | yes | 16 time reversals in 2.6 us |
| the deck's PWL source | 1 ns (default) | yes, 2.166 us | none |

Cause, by d_cosim's source (it has "no support for abandoning the current
timestep"): an output older than its delay makes it cut the analog step to
it; when the solver then retreats from that step, Icarus is already ahead of
the deck's time and refuses to go back. A clock made inside Icarus runs it
ahead on its own, and with it the closing's outputs were lost (not traced
further). Fix: the reference is the deck's PWL source, and d_cosim's output
delay is 0.25 ns, above the run's largest time step (0.2 ns), so that every
output is posted directly at the input's time plus that delay (the logic's
clock-to-output); the behavioural divider's FB buffer takes it off the
measured divider delay. The whole transistor lock deck keeps the default
delay, which it ran with in every earlier run.

**2. Bridging the 775 MHz clock into the deck doubled its cost.** Seen: the
first 3 us (park and the closing) took 170 s of CPU with the behavioural
clock kept digital, and more than twice that with it bridged to an analog
node for counting (stopped at 220 s, unfinished). Cause: each bridged edge is
an analog ramp of 50 ps that the solver steps through. Fix: the oscillator's
frequency is read from FB: the behavioural divider counts exactly N cycles,
so f = N f_FB.

**3. The off-band check fired during park.** The check that the band stays
with the three fitted bands read the band register from the start; before the
start band is loaded (in PRECLOSE, 2.0 us) it holds its reset value 16. Fix:
the check runs from the closing on.

**4. The time step.** Scratch copies of the tt deck to 4.5 us (closed at
2.165 us), with the largest time step set to 1, 0.2, 0.1 and 0.05 ns:

| largest step | CPU | time points | mean theta, 3.5-4.5 us | Vctr, same span |
|---|---|---|---|---|
| 1 ns | 111 s | 12,675 | -62.9 ps | |
| 0.2 ns | 169 s | 26,780 | -6.0 ps | 0.87171 V |
| 0.1 ns | 260 s | 47,568 | +22.0 ps | 0.87166 V |
| 0.05 ns | 443 s | 91,906 | -22.1 ps | 0.87160 V |

At 1 ns the acquisition's theta was up to 0.8 ns off the others. From
0.2 ns down the mean theta does not converge: it scatters by about +-25 ps
with the step (the loop still moves by 10-30 ps over that span). That is the
settling run's own numerical spread on the static phase error, a sixth of the
row's 150 ps; 0.2 ns is kept, and the spread is stated with the figure.

Also fixed on the way: a PWL corner written with four digits repeated a time
point in the drift run's park (as in loop-bench-pwl-times.md), and
check-main's design run keeps the transistor divider, since its stand-in
(d_fdiv) does not hold on mmd_rst and the transistor runs need a held divider.

**5. Run B's correction read wrong at ff.** Seen in the CI run of f74d5ea:
at ff, run B's theta went from 1.012 ns to -0.169 ns over its ten cycles, but
locked read 0, because its Vctr at the last reference edge stood 1.15 mV below
its first. Run A's Vctr fell 8.7 and 24.9 mV over its first two cycles too:
the ring's start moves both runs alike, and at ff the fast loop brings Vctr
back by the tenth cycle. Against run A, cycle by cycle, run B's Vctr stood
21.4, 16.8, 10.6 ... 1.3 mV above from the third cycle on (tt and ss alike),
the right way for a late FB. Fix: the correction is judged against run A,
cycle by cycle: theta's offset from run A's shrinks, and the mean of Vctr's
offset from run A's over the cycles after the first has the sign that
shrinks it.
