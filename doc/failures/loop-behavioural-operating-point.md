# Behavioural loop: no operating point

**Seen.** The first behavioural loop run (`python3 bench/zarin_bench.py loop
--standalone --behavioural all --band 21 --close 0.2 --step 4 --stop 6`)
stopped at the operating point: "singular matrix: check node xtop.xvco.ph",
then "Transient op failed, timestep too small". The bias stand-in's sinks had
pulled their nodes to -0.2 V and -2.2 V.

**Cause.** The VCO stand-in integrates its phase as a current into a 1 F
capacitor; at DC that node has nothing but a current source on it. The bias
stand-in sank 20-40 µA through the other stand-ins' 100 kΩ loads, more than
VDD across them allows.

**Fix.** The phase node has 1e15 Ω to ground and its current is multiplied by
a source that steps from 0 to 1 in the first picosecond, so the operating point
has zero phase; the stand-ins' loads are 10 kΩ. The same command then ran:
locked = 1, 775.065 MHz.
