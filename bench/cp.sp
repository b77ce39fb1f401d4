ZARIN charge pump and loop filter bench (zarin_cp, zarin_lpf)
* Ideal 3 uA and 10 uA sinks stand in for zarin_bias. Currents in uA, positive in the
* pump's own direction; the charge a cycle at lock, detector-driven, is bench pfd's.
.options method=trap
vdd vdd 0 {vdd}
vh hi 0 {vdd}
* vctr ramped over 20 us: its own capacitive current is a few nA, against 47-93 uA
vc vx 0 pwl(0 0 20u {vdd})
vm1 vx c1 0
vm2 vx c2 0
vm3 vx c3 0
vm4 vx c4 0
vm6 vx c6 0
*      vdd vss en up upb dn dnb n0 n1 n2 n3 n4 iu ib_amp vctr
xu31 vdd 0 hi hi 0 0 hi hi hi hi hi hi iu1 ia1 c1 zarin_cp
xd31 vdd 0 hi 0 hi hi 0 hi hi hi hi hi iu2 ia2 c2 zarin_cp
xu16 vdd 0 hi hi 0 0 hi 0 0 0 0 hi iu3 ia3 c3 zarin_cp
xd16 vdd 0 hi 0 hi hi 0 0 0 0 0 hi iu4 ia4 c4 zarin_cp
* en low, by operating points: its inner nodes float, so a transient would show
* their slow charging, not the leakage
v5 c5 0 0.9
xoff vdd 0 0 hi 0 hi 0 hi hi hi hi hi iu5 ia5 c5 zarin_cp
vmp vdd vddp 0
xidle vddp 0 hi 0 hi 0 hi hi hi hi hi hi iu6 ia6 c6 zarin_cp
iu1 iu1 0 3u
iu2 iu2 0 3u
iu3 iu3 0 3u
iu4 iu4 0 3u
iu5 iu5 0 3u
iu6 iu6 0 3u
ia1 ia1 0 10u
ia2 ia2 0 10u
ia3 ia3 0 10u
ia4 ia4 0 10u
ia5 ia5 0 10u
ia6 ia6 0 10u
* filter: R and Cx from vctr, R and C from vc
va fa 0 dc 0.9 ac 1
vb fb 0 dc 0.9 ac 0
xf1 fa fb 0 zarin_lpf
va2 ga 0 dc 0.9 ac 0
vb2 gb 0 dc 0.9 ac 1
xf2 ga gb 0 zarin_lpf
.control
set num_threads=1
* the ramp stands in for a DC sweep (doc/failures/cp-bench-dc-sweep-slow.md)
tran 10n 20u 0 50n
linearize
let vs = v(vdd)[0]
let vtop = vs - 0.1
let vlm = 0.35*vs - 0.1
let vmid = 0.48*vs
let vhp = 0.62*vs + 0.1
let iup31 = -i(vm1)*1e6
let idn31 = i(vm2)*1e6
let iup16 = -i(vm3)*1e6
let idn16 = i(vm4)*1e6
let vsw = v(vx)
let win = (vsw ge (vlm - 1e-6)) * (vsw le (vhp + 1e-6))
let mm31 = 200*abs(iup31 - idn31)/(iup31 + idn31)
let mm16 = 200*abs(iup16 - idn16)/(iup16 + idn16)
let m31 = vecmax(win*mm31)
let m16 = vecmax(win*mm16)
let mmax = m31
if m16 > mmax
  let mmax = m16
end
echo "mismatch_max_pct = $&mmax"
echo "mismatch_n31_max_pct = $&m31"
echo "mismatch_n16_max_pct = $&m16"
let e1 = vecmax(win*abs(v(xidle.dum) - vsw))*1e3
let e2 = vecmax(win*abs(v(xu31.dum) - vsw))*1e3
let e3 = vecmax(win*abs(v(xd31.dum) - vsw))*1e3
echo "dum_err_idle_mv = $&e1"
echo "dum_err_up_mv = $&e2"
echo "dum_err_dn_mv = $&e3"
let k = floor(vmid/vs*2000 + 0.5)
let pw = i(vmp)[k]*vs*1e3
echo "cp_power_mw = $&pw"
let k = floor(vlm/vs*2000 + 0.5)
let a = iup31[k]
echo "iup_n31_vlm_ua = $&a"
let a = idn31[k]
echo "idn_n31_vlm_ua = $&a"
let a = iup16[k]
echo "iup_n16_vlm_ua = $&a"
let a = idn16[k]
echo "idn_n16_vlm_ua = $&a"
let k = floor(vmid/vs*2000 + 0.5)
let a = iup31[k]
echo "iup_n31_vm_ua = $&a"
let a = idn31[k]
echo "idn_n31_vm_ua = $&a"
let a = iup16[k]
echo "iup_n16_vm_ua = $&a"
let a = idn16[k]
echo "idn_n16_vm_ua = $&a"
let k = floor(vhp/vs*2000 + 0.5)
let a = iup31[k]
echo "iup_n31_vhp_ua = $&a"
let a = idn31[k]
echo "idn_n31_vhp_ua = $&a"
let a = iup16[k]
echo "iup_n16_vhp_ua = $&a"
let a = idn16[k]
echo "idn_n16_vhp_ua = $&a"
let k = floor(0.1/vs*2000 + 0.5)
let a = iup31[k]
echo "iup_n31_v01_ua = $&a"
let a = idn31[k]
echo "idn_n31_v01_ua = $&a"
let a = iup16[k]
echo "iup_n16_v01_ua = $&a"
let a = idn16[k]
echo "idn_n16_v01_ua = $&a"
let k = floor(0.3/vs*2000 + 0.5)
let a = iup31[k]
echo "iup_n31_v03_ua = $&a"
let a = idn31[k]
echo "idn_n31_v03_ua = $&a"
let a = iup16[k]
echo "iup_n16_v03_ua = $&a"
let a = idn16[k]
echo "idn_n16_v03_ua = $&a"
let k = floor(0.5/vs*2000 + 0.5)
let a = iup31[k]
echo "iup_n31_v05_ua = $&a"
let a = idn31[k]
echo "idn_n31_v05_ua = $&a"
let a = iup16[k]
echo "iup_n16_v05_ua = $&a"
let a = idn16[k]
echo "idn_n16_v05_ua = $&a"
let k = floor(0.7/vs*2000 + 0.5)
let a = iup31[k]
echo "iup_n31_v07_ua = $&a"
let a = idn31[k]
echo "idn_n31_v07_ua = $&a"
let a = iup16[k]
echo "iup_n16_v07_ua = $&a"
let a = idn16[k]
echo "idn_n16_v07_ua = $&a"
let k = floor(0.9/vs*2000 + 0.5)
let a = iup31[k]
echo "iup_n31_v09_ua = $&a"
let a = idn31[k]
echo "idn_n31_v09_ua = $&a"
let a = iup16[k]
echo "iup_n16_v09_ua = $&a"
let a = idn16[k]
echo "idn_n16_v09_ua = $&a"
let k = floor(1.1/vs*2000 + 0.5)
let a = iup31[k]
echo "iup_n31_v11_ua = $&a"
let a = idn31[k]
echo "idn_n31_v11_ua = $&a"
let a = iup16[k]
echo "iup_n16_v11_ua = $&a"
let a = idn16[k]
echo "idn_n16_v11_ua = $&a"
let k = floor(1.3/vs*2000 + 0.5)
let a = iup31[k]
echo "iup_n31_v13_ua = $&a"
let a = idn31[k]
echo "idn_n31_v13_ua = $&a"
let a = iup16[k]
echo "iup_n16_v13_ua = $&a"
let a = idn16[k]
echo "idn_n16_v13_ua = $&a"
let k = floor(1.5/vs*2000 + 0.5)
let a = iup31[k]
echo "iup_n31_v15_ua = $&a"
let a = idn31[k]
echo "idn_n31_v15_ua = $&a"
let a = iup16[k]
echo "iup_n16_v15_ua = $&a"
let a = idn16[k]
echo "idn_n16_v15_ua = $&a"
let k = floor(vtop/vs*2000 + 0.5)
let a = iup31[k]
echo "iup_n31_vtop_ua = $&a"
let a = idn31[k]
echo "idn_n31_vtop_ua = $&a"
let a = iup16[k]
echo "iup_n16_vtop_ua = $&a"
let a = idn16[k]
echo "idn_n16_vtop_ua = $&a"
* leakage, en low
set vt = "$&vtop"
set vmv = "$&vmid"
alter v5 dc = 0.1
op
let a = abs(i(v5))*1e9
echo "leak_v01_na = $&a"
set lk1 = "$&a"
alter v5 dc = $vmv
op
let a = abs(i(v5))*1e9
echo "leak_vm_na = $&a"
set lk2 = "$&a"
alter v5 dc = $vt
op
let a = abs(i(v5))*1e9
echo "leak_vtop_na = $&a"
let lk = a
if $lk1 > lk
  let lk = $lk1
end
if $lk2 > lk
  let lk = $lk2
end
echo "leak_na = $&lk"
* filter
ac lin 1 1meg 1meg
let ya = -i(va)
let yb = -i(vb2)
let r1 = 1/real(ya)/1e3
let cx = imag(ya)/(2*pi*1e6)*1e12
let c1 = imag(yb)/(2*pi*1e6)*1e12
echo "lpf_r_kohm = $&r1"
echo "lpf_c_pf = $&c1"
echo "lpf_cx_pf = $&cx"
.endc
.end
