# jitter: the kick fit read the ring's start-up as phase shifts

**Seen.** First run of the ISF deck (`python3 bench/jitter.py --standalone
--band 18 --netlist <first-landing leaves>`, tt): the edge fit left an rms
residual of 45.8 ps, the op node's ISF came out near 0.1 rad/fC with random
signs, and the ring's L(1 MHz) read -61 dBc/Hz.

**Cause.** The fit (one line through all edges, plus a step a kick) took
every edge from t = 0; the ring's frequency settles over its first 50 to 80
cycles (about 2 % at tt), which no line or parabola follows, so the steps
absorbed the settling.

**Fix.** The fit starts 8 cycles before the first kick (60 cycles after the
start). Same deck: residual 101 fs, the op ISF a smooth curve of about
±0.005 rad/fC, and on's samples match op's half a cycle on.
