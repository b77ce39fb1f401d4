# ZARIN at the corners' crossings (specification, Corners; architecture, Benches and
# sign-off: Crossings): every block's shortest bench, once at each crossing, by
# `make crossings`. A design configuration, never run by CI: it stands outside
# signoff/ and has no rows (signoff sim needs none; the budgets are judged by
# doc/crossings_table.py). The cells, the ring's layout and extraction and the
# block benches are those of signoff/zarin.toml; only the corners differ.
kind = "models"
kit = "sky130"

[models]
no_liberty = "ZARIN is an analog PLL whose blocks have no timing arcs: the block benches print their budget figures, which doc/crossings_table.py sets against the architecture's budgets"

[library]
cells = ["zarin_bias", "zarin_pfd", "zarin_cp", "zarin_lpf", "zarin_v2i", "zarin_ring",
         "zarin_d2s", "zarin_div23", "zarin_obuf", "zarin_cmp_lo", "zarin_cmp_hi", "zarin_ladder"]
schematic = ["analog/{cell}.spice"]

[[cell]]
name = "zarin_ring"
layout = "build/layout/zarin_ring.gds"
extracted = "build/layout/zarin_ring_extracted.spice"

[spice]
init = ["set num_threads=1"]

# slow and cold: ss at low supply, -40 C, the passives with the process
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

# fast and hot at low supply, the passives with the process
[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.71
temp = 85
res = "low"
cap = "low"

# the passives against the transistors: ss with res and cap low
[[corner]]
name = "ss_rc_low"
process = "ss"
vdd = 1.71
temp = 85
res = "low"
cap = "low"

# and ff with res and cap high
[[corner]]
name = "ff_rc_high"
process = "ff"
vdd = 1.89
temp = -40
res = "high"
cap = "high"

[[bench]]
name = "tuning"
deck = "bench/tuning.sp"

[[bench]]
name = "d2s"
deck = "bench/d2s.sp"

[[bench]]
name = "pfd"
deck = "bench/pfd.sp"

[[bench]]
name = "cp"
deck = "bench/cp.sp"

[[bench]]
name = "div"
deck = "bench/div.sp"

[[bench]]
name = "obuf"
deck = "bench/obuf.sp"

[[bench]]
name = "bias"
deck = "bench/bias.sp"

[[bench]]
name = "park"
deck = "bench/park.sp"

[[bench]]
name = "cmp"
deck = "bench/cmp.sp"
