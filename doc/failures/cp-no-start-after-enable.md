# zarin_cp: no current after cp_en rose in the loop

**Seen.** First in the swap run with the transistor pump and the other
blocks behavioural (`python3 bench/zarin_bench.py loop --standalone
--behavioural pfd,lpf,vco,mmd,obuf --band 21 --close 0.2 --step 3.5 --stop
4.5`): Vctr stayed at 0.873 V while the phase error ran away (locked = 0).
Then the first whole transistor loop at tt (`python3 bench/zarin_bench.py
loop --standalone --band 18`) never moved Vctr: it stayed at 0.826 V for 5 µs
while the phase error drifted to -23 ns (locked = 0). A 1 µs run with the pump's
nodes saved showed iu jumping from 0.65 V to 1.69 V when cp_en rose and taking
0.8 µs to return, and no pump current after that either. The pump bench had
passed, since it holds en high from the operating point on.

**Cause.** Two faults of the enable. (1) Bit k's mirror gates were switched by
n_k and en together, so when en rose the 31 unit sources' gates (about 4 pF,
parked at vdd) were shared onto iu, which the bias feeds with 3 µA. (2) The
vpc cascode diode took its current from a sink on vbn, and vbn took its
current through the cascode on vpc; with both pulled to their off rails while
en was low, each held the other off after en rose: a second, dead operating
state.

**Fix.** The bits select their legs by n_k alone and en acts only on the
cascode gates and the amplifier, so the mirror gates keep their bias; vpc's
branch takes its current from its own diode vbd fed from iu; both cascode
diodes run at 4 Iu. The pump now conducts 60 ns after cp_en rises (same loop
deck, 0.4 µs). Pump bench `signoff sim signoff/zarin.toml cp --corner tt`
after the fix: mismatch_max_pct 0.50 (was 0.51), cp_power_mw 0.53 (was 0.50).
