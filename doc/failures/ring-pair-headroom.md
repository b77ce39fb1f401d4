# ring: first cell latched, its tail above the supply

**Seen.** First sizing of the ring cell (throwaway ngspice deck, kit tt, ideal
tail currents, 10 fF on each node): input pair 12/0.3, diode loads 8/0.3,
latch 4/0.3. Below about 700 uA a cell the ring did not oscillate (nodes stood
at 0.74 V, or one side at 0 V), and the ideal tail sources lifted the tail
node to 1.8-2.4 V, above vdd.

**Cause.** At L = 0.3 this kit's pfet_01v8 has a much higher threshold than at
0.15 (a 4 um device at Vsg = 0.9 V carries about 5 uA at L = 0.3 and 160 uA
at L = 0.15). With the NMOS loads' common mode at 0.7-1.0 V the pair needed
Vsg above 1 V, so the tail could not stay below vdd, and the output high level
(one Vgs of the load) could not switch the pair off.

**Fix.** Pair, loads and latch at L = 0.15 (tails and iDAC stay at 0.3): pair
48/0.15 with its bulk on the tail well, loads 32/0.15, latch 20/0.15 (0.6 of
the load). Tail node 1.27-1.47 V over the bands, output swing about 0 to
0.85 V at tt (`signoff sim signoff/zarin.toml d2s --corner tt`:
ring_775_vhigh_v = 0.85, ring_775_vlow_v = -0.004).
