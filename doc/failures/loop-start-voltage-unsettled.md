# Loop bench: start voltage from an unsettled oscillator

**Seen.** `signoff sim signoff/zarin.toml loop --corner ss` started the loop at
Vctr = 0.823 V, where the band-pick decks had read 775 MHz in band 28; the loop
settled at 0.609 V instead and was still 1.9 ns from lock at the start of the
locked part (locked = 0, static_phase_ps = 543).

**Cause.** The band-pick decks read the frequency over cycles 6 to 16. The
ring's frequency still rises for 50 to 80 cycles after its start: the same deck
run for 300 ns read 774.8 MHz over cycles 6-16, 791.3 over 30-50, 794.8 over
80-120 and 795.2 over 160-200.

**Fix.** The decks run 250 ns and read cycles 60 to 90.
