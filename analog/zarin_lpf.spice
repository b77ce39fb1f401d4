* zarin_lpf: second-order passive loop filter, R and C in series from vctr and Cx shunt
* (architecture, section Loop plan): zero about 0.22 MHz, pole about 3.5 MHz around
* fc ~ 1 MHz. The rules beside each device give other values.
.subckt zarin_lpf vctr vc vss
* R = Rhead + Rsh (l + 0.247)/weff with the kit's nominal Rsh = 325 ohm/sq,
* Rhead = 345.8/(weff + 0.156) = 221 ohm and weff = 1.409 um at w = 1.41:
* 221 + 325 x 68.25 / 1.409 = 15.96 kohm. For another R: l = (R - 221) / 230.7 - 0.247.
* w = 1.41 rather than 0.35 for a smaller end and width error.
XR vctr vc vss sky130_fd_pr__res_high_po w=1.41 l=68  $ ~16 kohm, body to vss
* C = m x 2 fF/um^2 x (w + 0.15)(l + 0.15) = 25 x 2f x 30.15^2 = 45.5 pF
XC vc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=25  $ 25 units of 1.82 pF; C/Cx ~ 15
* Cx = 2 fF/um^2 x (38.6 + 0.15)^2 = 3.0 pF
XCx vctr vss sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6  $ ~3 pF shunt, pole at ~4 fc
.ends zarin_lpf
