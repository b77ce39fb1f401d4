# The broken case of the check of the README's main command (review L12):
# `make loop` on this configuration must exit non-zero. Its bench `loop` is
# the same short design run as in zarin_main.toml, but its logic comes from a
# folder with no zarin_logic.sv (tests/cases/main/), so that the settling run cannot
# be built and the bench's command exits 1.
include = "signoff/zarin.limits.toml"
name = "zarin_main_broken"

[library]
cells = ["zarin_bias", "zarin_pfd", "zarin_cp", "zarin_lpf", "zarin_v2i", "zarin_ring",
         "zarin_d2s", "zarin_div23", "zarin_obuf", "zarin_cmp_lo", "zarin_cmp_hi", "zarin_ladder"]
schematic = ["analog/{cell}.spice"]

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "loop"
command = "python3 bench/zarin_bench.py loop --behavioural bias,pfd,cp,lpf,vco,obuf,ladder,cmp_lo,cmp_hi --band 22 --model plan --after 0.6 --rtl tests/cases/main"
cell = ["zarin_bias", "zarin_pfd", "zarin_cp", "zarin_lpf", "zarin_v2i", "zarin_ring",
        "zarin_d2s", "zarin_div23", "zarin_obuf", "zarin_cmp_lo", "zarin_cmp_hi", "zarin_ladder"]
minutes = 20
