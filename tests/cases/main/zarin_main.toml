# The check of the README's main command (review L12): `make loop` on this
# configuration must exit 0 and draw its plot although rows of the bench are
# unmet. Its bench `loop` is the real loop bench as a short design run on the
# behavioural stand-ins (bench/behavioural/) of every block but the divider,
# with the model on the plan's values, whose settling run ends 0.6 us after
# the step, before the loop has settled, so that rows (model_settling among
# them) are unmet. The divider stays in transistors: its stand-in (XSPICE
# d_fdiv) does not hold on mmd_rst, so the transistor runs could not start in
# lock with it. No figure of it is a sign-off figure.
include = "signoff/zarin.limits.toml"
name = "zarin_main"

[library]
cells = ["zarin_bias", "zarin_pfd", "zarin_cp", "zarin_lpf", "zarin_v2i", "zarin_ring",
         "zarin_d2s", "zarin_div23", "zarin_obuf", "zarin_cmp_lo", "zarin_cmp_hi", "zarin_ladder"]
schematic = ["analog/{cell}.spice"]

[spice]
init = ["set num_threads=1"]

[[bench]]
name = "loop"
command = "python3 bench/zarin_bench.py loop --behavioural bias,pfd,cp,lpf,vco,obuf,ladder,cmp_lo,cmp_hi --band 22 --model plan --after 0.6"
cell = ["zarin_bias", "zarin_pfd", "zarin_cp", "zarin_lpf", "zarin_v2i", "zarin_ring",
        "zarin_d2s", "zarin_div23", "zarin_obuf", "zarin_cmp_lo", "zarin_cmp_hi", "zarin_ladder"]
minutes = 20
