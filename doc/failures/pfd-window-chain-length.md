# zarin_pfd: lock-window delay chain off by a factor of three

**Seen.** The tau chains of the samplers (first drawn as 12 inverters of L = 1 um)
gave tau = 6.1 ns, so up_late never read 1 for REF leads up to 4.5 ns (window
budget 1.5-3 ns). Then 12 inverters of L = 0.5 um gave tau = 2.0 ns and a window
of at most 1.05 ns. Runs: throwaway ngspice decks at tt with a ramped phase error.

**Cause.** Stage delay goes about as L squared (drive falls as 1/L, the next
gate's load grows as L), and the kit's length bins make it jump between
L = 0.5 and 0.6 um (0.17 ns against 0.34 ns a stage); the window is tau minus
about 1.0 ns (reset pulse plus the sampler's set-up), not tau minus t_rst alone.

**Fix.** 18 inverters of L = 0.5 um: window 2.06 ns (REF leading) and 2.06 ns
(FB leading) at tt, `signoff sim signoff/zarin.toml pfd --corner tt`, leaving
room for the chain to run about 30 % slower at ss and faster at ff.
