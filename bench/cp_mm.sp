ZARIN charge pump up-down match, one pump (zarin_cp) under mismatch
* Up and down are read from the same instance, so that its shared reference and
* cascode bias count once, as in the loop. Four segments, each 0.5 us held at
* VL - 0.1 V and an 8 us ramp to VH + 0.1 V (taps as fractions of vdd): up then down
* at N = 31, up then down at N = 16. Ideal 3 uA and 10 uA sinks stand in for zarin_bias.
.options method=trap
.param ts=0.5u tr=8u tg=10n
.param vlo={0.35*vdd-0.1} vhi={0.62*vdd+0.1}
vdd vdd 0 {vdd}
vh hi 0 {vdd}
vc vx 0 pwl(0 {vlo} {ts} {vlo} {ts+tr} {vhi}
+ {ts+tr+tg} {vlo} {2*ts+tr} {vlo} {2*ts+2*tr} {vhi}
+ {2*ts+2*tr+tg} {vlo} {3*ts+2*tr} {vlo} {3*ts+3*tr} {vhi}
+ {3*ts+3*tr+tg} {vlo} {4*ts+3*tr} {vlo} {4*ts+4*tr} {vhi})
vm vx c 0
* up in segments 1 and 3, down in 2 and 4
vup up 0 pwl(0 {vdd} {ts+tr} {vdd} {ts+tr+tg} 0 {2*ts+2*tr} 0 {2*ts+2*tr+tg} {vdd}
+ {3*ts+3*tr} {vdd} {3*ts+3*tr+tg} 0)
vupb upb 0 pwl(0 0 {ts+tr} 0 {ts+tr+tg} {vdd} {2*ts+2*tr} {vdd} {2*ts+2*tr+tg} 0
+ {3*ts+3*tr} 0 {3*ts+3*tr+tg} {vdd})
vdn dn 0 pwl(0 0 {ts+tr} 0 {ts+tr+tg} {vdd} {2*ts+2*tr} {vdd} {2*ts+2*tr+tg} 0
+ {3*ts+3*tr} 0 {3*ts+3*tr+tg} {vdd})
vdnb dnb 0 pwl(0 {vdd} {ts+tr} {vdd} {ts+tr+tg} 0 {2*ts+2*tr} 0 {2*ts+2*tr+tg} {vdd}
+ {3*ts+3*tr} {vdd} {3*ts+3*tr+tg} 0)
* n0..n3 high at N = 31, low at N = 16; n4 high at both
vlow lo 0 pwl(0 {vdd} {2*ts+2*tr} {vdd} {2*ts+2*tr+tg} 0)
*   vdd vss en up upb dn dnb n0 n1 n2 n3 n4 iu ib_amp vctr
xp vdd 0 hi up upb dn dnb lo lo lo lo hi iu ia c zarin_cp
iu iu 0 3u
ia ia 0 10u
.control
set num_threads=1
tran 10n 34u 0 50n
linearize
let vs = v(vdd)[0]
let ip = i(vm)*1e6
* ramp s: 801 points from index 850 s + 50 (10 ns apart)
let up31 = -ip[50,850]
let dn31 = ip[900,1700]
let up16 = -ip[1750,2550]
let dn16 = ip[2600,3400]
let va = v(vx)[50]
let vb = v(vx)[850]
let vc2 = v(vx)[2600]
let vd = v(vx)[3400]
echo "ramp_lo_v = $&va"
echo "ramp_hi_v = $&vb"
echo "ramp_lo16_v = $&vc2"
echo "ramp_hi16_v = $&vd"
let s31 = 200*(up31 - dn31)/(up31 + dn31)
let s16 = 200*(up16 - dn16)/(up16 + dn16)
let m31 = vecmax(abs(s31))
let m16 = vecmax(abs(s16))
let mmax = m31
if m16 > mmax
  let mmax = m16
end
echo "mismatch_max_pct = $&mmax"
echo "mismatch_n31_max_pct = $&m31"
echo "mismatch_n16_max_pct = $&m16"
* signed: up minus down, at VM
let k = floor((0.48*vs - (0.35*vs - 0.1))/(0.27*vs + 0.2)*800 + 0.5)
let a = s31[k]
echo "mismatch_n31_vm_pct = $&a"
let a = s16[k]
echo "mismatch_n16_vm_pct = $&a"
let a = up31[k]
echo "iup_n31_vm_ua = $&a"
let a = dn31[k]
echo "idn_n31_vm_ua = $&a"
let a = up16[k]
echo "iup_n16_vm_ua = $&a"
let a = dn16[k]
echo "idn_n16_vm_ua = $&a"
.endc
.end
