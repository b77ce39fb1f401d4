# Logic: the watchdog's REF toggle aliased with a slow FB

**Seen.** First watchdog (REF toggled a flop on each edge; FB sampled it
through two flops and counted its own edges since it last moved). The
logic bench's cocotb cases (`tests/logic/test_logic.py` with Icarus through
cocotb_tools.runner, as `python3 bench/logic.py` runs them): in cases
no_band_reaches (f_scale 0.5, N = 31) and n_write_while_locked (16 to 31)
the search never ended: the watchdog tripped with REF running, the
sequencer restarted from START about every 4 µs, and the loop never closed.
FB was 12.4 MHz at the trial band, REF 25 MHz.

**Cause.** With FB near half REF's rate the toggle moves twice between FB's
samples and looks still, so four quiet FB cycles came with REF present: the
aliasing of review R1, in the other direction.

**Fix.** REF counts its edges in a 4-bit Gray code and FB watches the code
(each bit through two flops): it repeats only every 16 REF cycles (640 ns),
longer than FB's period at the slowest band. The same cases then pass, and
the watchdog still trips 270 ns after REF's last edge in lock (case
ref_loss_in_lock).
