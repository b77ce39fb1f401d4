# ring: the 1/f^3 corner over five times its budget, carried by the cells' NMOS latch

**Seen.** The architecture (Budgets, Jitter) gives the ring a 1/f^3 corner of
at most 200 kHz at ss. The model bench's jitter part (bench/jitter.py: ISF
from charge kicks, .noise of the ring frozen at 24 phases, model/jitter.py's
corner_1f3 where the ring's flicker part falls to its white part) gives 1148
kHz at ss, 1738 kHz at tt and 4641 kHz at ff on the extracted ring (release
run of 70b8246, the same figures as 8e2fee9), with L(1 MHz) -100.4, -99.32 and
-97.26 dBc/Hz, inside its -95 dBc/Hz.

**The run used here.** The corner needs only the ring and its operating point:
the F deck (f0, Kvco at the lock point), the K deck (kicks) and the N deck
(frozen .noise); the model bench's table gives it only the lock point. So a
design run is the jitter part alone, at the model bench's lock point: `python3
bench/jitter.py --standalone --header <the release run's ss header> --vdd 1.71
--temp 85 --corner ss --netlist <the leaves of a5cb01e with
build/layout/zarin_ring_extracted.spice from make layout> --band 23 --vctr
0.753` (about 290 s of wall, one ngspice run at a time; tt: `--vdd 1.8 --temp
27 --corner tt --band 16 --vctr 0.7432`, 300 s). Design runs of 2026-12-23 on
a5cb01e gave 1151 kHz and -100.4 dBc/Hz at ss, 1750 kHz and -99.32 dBc/Hz at
tt (the release run: 1148, 1738). The pump, filter and loop figures of such a
run use the plan's loop, not the model bench's, so only the ring's figures
compare. An attempt's run leaves out --band and --vctr: the band is searched
at VM as the logic does, then Vctr is moved onto 775 MHz.

**Cause.** model/jitter.py sums the ring's phase noise by device (stage 2's
devices, times four): each device's white part through the rms of its
effective ISF, its flicker part through the ISF's mean (Gamma_dc). Kept apart
per device at 1 MHz (the same sums on the runs' own files, flicker share and
in brackets white share):

| devices | ss, extracted | tt, extracted | ff, extracted | ss, schematic |
|---|---|---|---|---|
| latch XNkC/XNkD (4 x 5/0.15) | 83.7 % (38.8) | 72.4 % (32.6) | 61.4 % (30.5) | 82.4 % (35.7) |
| diode loads XNkA/XNkB (8 x 4/0.15) | 7.4 % (17.2) | 15.5 % (16.9) | 29.9 % (12.4) | 8.2 % (19.5) |
| XMD, the vcas sink's bias diode | 4.8 % (1.3) | 7.5 % (1.6) | 5.2 % (1.2) | 4.4 % (1.0) |
| tail devices (V2I part, floor, band-leg mirrors and switches) | 3.6 % (27.4) | 4.0 % (32.2) | 3.2 % (38.8) | 4.5 % (29.6) |
| input pair and the rest (vcas circuit but XMD, bit drivers) | 0.6 % (15.3) | 0.6 % (16.7) | 0.3 % (17.1) | 0.5 % (14.2) |

Extracted: the release run of 70b8246's own jit_kicks and jit_frozen files
(corner 1148, 1738, 4641 kHz recomputed). Schematic: design run of the same
command at ss with analog/zarin_ring.spice (band 16, Vctr 0.821 V): 922 kHz,
-99.66 dBc/Hz. Over the 24 frozen phases (design run at ss): XN2C (drain y3,
gate x3) carries its 1/f current mainly while x3 is high and y3 falls, where
y3's ISF keeps one sign, so its Gamma_dc stays large (cycle mean of ISF times
noise 3.2 times the diode XN2A's); the diode conducts while its own node is
high and across both of its edges, where the ISF changes sign and the parts
cancel. The tail devices, which the budget had in mind, carry 3-4 % of the
flicker: the iDAC line and the V-to-I are held in the ring's deck and counted
as their own jitter sources (baseband FM), not in this corner. By the same
sums with the white part and the ISF held (estimates, not runs): no flicker
from any tail device leaves 1099 kHz at ss; none from the latch 184 kHz; none
from latch and loads 122 kHz at ss, 196 kHz at tt, 300 kHz at ff.

**Attempts** (copies of the extracted netlist with the devices' W, L, ad/as
and pd/ps scaled in all four cells; design runs of 2026-12-23 with the command
above; analog/ and layout/ not changed):

1. Latch at twice W and L (4 x 10/0.3: the same W/L, four times the gate
   area). At ss band 31 reaches 726.3 MHz at VM (Kvco 47 MHz/V), so the run
   stops: "band 31 does not reach 775 MHz inside the Vctr range". At 725 MHz
   (`--n 29`): 268 kHz, L(1 MHz) -104.7 dBc/Hz, against 1070 kHz and -100.9
   for the drawn ring at 721 MHz (band 20, the same command with --n 29). At
   tt (775 MHz, band 23 against 16): 449 kHz, -103.6 dBc/Hz (1750 kHz,
   -99.32). At ff (775 MHz, band 15 against 9): 1105 kHz, -102.2 dBc/Hz (4641
   kHz, -97.26 in the release run). What is left at ss: latch 55 %, loads 18
   %, XMD 16 %, tails 10 %. Cost: f_31 at the high trip point at ss, -40 C,
   735.0 MHz against 871.3 (range_high 775, the band plan's 850); f_0 at the
   low trip point at ff, 85 C, 242.9 MHz against 298.4 (the safe way). Ring
   power at ss about 725 MHz 8.37 mW against 8.47 mW, at tt at 775 MHz 10.83
   against 10.91 mW (the same at a band, below). Gate area of the eight latch
   devices 24 to 96 um^2; drawn, the latch's fingers go from 5 to 10 um in the
   NMOS row, about 5 um more height on a 103.9 x 197.5 um core (estimate from
   layout/zarin_ring.py's rows; not drawn).
2. Latch at twice L, the same W (4 x 5/0.3: half its W/L, twice the gate
   area). At ss band 31 reaches 773.6 MHz only at Vctr 1.357 V, above the high
   trip point (1.076 V at ss, 85 C): 825 kHz, -102.6 dBc/Hz there, the latch
   still 92 % of the flicker. At tt (band 21, 770.9 MHz): 1096 kHz, -101.9
   dBc/Hz. f_31 at the high trip point at ss, -40 C, 722.3 MHz; f_0 at ff, 85
   C, 258.9 MHz. Ring power 8.80 mW at ss (band 31, 1.357 V), 10.96 mW at tt.
3. Latch removed (the limit of the estimate above): the ring does not
   oscillate at ss (op - on within 40 nV at VM on bands 0, 8 and 16): the
   diode-loaded pair alone has too little gain for four stages.

Frequency and power: the ring power (its own supply, one VCO copy with the
bias and V-to-I at the lock point, the cycles after the 80th of 194 ns) and f
at the osc bench's trip points of the release run (1.07631 V at ss, -40 C;
0.64632 V at ff, 85 C), each a short transient of the same copies (bench/
jitter.py's decks), design runs of 2026-12-23.

**Why the frequency falls, and the power.** The ring's supply current is the
same at every band (an off leg steers its current into vss): 4.89 to 4.96 mA
at ss, Vctr 0.821 V, in the drawn ring at bands 20 and 31 and attempt 1's at
bands 20 and 31. So no attempt changes the ring's power at a band (8.37-8.47
mW at ss; 8.80 mW for attempt 2 at 1.357 V, where the V-to-I adds); the cost
is frequency. Attempt 1 runs about 20 % slower at both bands (585.3 against
720.7 MHz at band 20, 726.3 against 915.8 MHz at band 31): the latch's gate
now loads each ring node with about 75 fF more (estimate from the gate area
and the kit's oxide), so it scales as a load. Getting the range back takes
about a fifth more tail current at every band, which the ring draws whether a
leg is on or off (about 1.7 mW at ss, estimate). The larger latch also raises
XMD's share (16-26 %): its noise moves vcas, the gate of every floor cascode
and on switch in the tails.

**Fix.** None adopted. Attempt 1 takes the corner to 268 kHz at ss (at 725
MHz), 449 kHz at tt and 1105 kHz at ff, still over 200 kHz, and costs the band
plan's top at ss, -40 C (735 MHz, under the specification's 775). Meeting 200
kHz at ss takes the latch's flicker down about 16 times and the loads' 4 times
(estimate by the same sums: 181 kHz), which at the same W/L is 16 and 4 times
their gate area on the ring's nodes, and the tail current to drive them. Not
tried: the latch and loads in nfet_01v8_lvt at a longer L, a smaller latch
ratio with the loads longer, XMD longer (its share after attempt 1), another
cell.
