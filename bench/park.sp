zarin_ladder bench: taps, current, park time from 0 V and from vdd, off leakage
* Three ladders, each with the loop plan's filter as ideal parts: a starts at 0 V, b at
* vdd, c holds park low for the off leakage.

vdd vdd 0 {vdd}
ven en 0 {vdd}
vpk park 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
vpkb parkb 0 pulse({vdd} 0 100n 1n 1n 10u 20u)

vmla vdd vdda 0
xla vdda 0 en park parkb vctra vca vla vma vha zarin_ladder
rfa vctra vca 16k
cfa vca 0 45p
cxa vctra 0 3p

xlb vdd 0 en park parkb vctrb vcb vlb vmb vhb zarin_ladder
rfb vctrb vcb 16k
cfb vcb 0 45p
cxb vctrb 0 3p

* c: park low always
vpkc parkc 0 0
xlc vdd 0 en parkc vdd vctrc vcc vlc vmc vhc zarin_ladder
rfc vctrc vcc 16k
cfc vcc 0 45p
cxc vctrc 0 3p
vlk vctrc 0 0.5

.ic v(vctra)=0 v(vca)=0 v(vctrb)={vdd} v(vcb)={vdd}
.options method=trap reltol=1e-4
.tran 2n 4u

.control
set num_threads=1
* taps and current, en high, park low
op
let vl_v = v(vla)
let vm_v = v(vma)
let vh_v = v(vha)
let i_ua = 1e6*i(vmla)
echo "vl_v = $&vl_v"
echo "vm_v = $&vm_v"
echo "vh_v = $&vh_v"
echo "i_ua = $&i_ua"
* off leakage at VL-0.1 and VH+0.1
let vlow = v(vla) - 0.1
let vhigh = v(vha) + 0.1
set vlow = "$&vlow"
set vhigh = "$&vhigh"
alter vlk dc=$vlow
op
let leak1 = abs(i(vlk))
set leak1 = "$&leak1"
alter vlk dc=$vhigh
op
let leak2 = abs(i(vlk))
let park_leak_na = 1e9*leak2
if $leak1 > leak2
  let park_leak_na = 1e9*$leak1
end
echo "park_leak_na = $&park_leak_na"
* park transients
alter vlk dc=0.5
tran 2n 4u
let dca = abs(v(vca) - v(vma)) ge 0.01
let dta = abs(v(vctra) - v(vma)) ge 0.01
let dcb = abs(v(vcb) - v(vmb)) ge 0.01
let dtb = abs(v(vctrb) - v(vmb)) ge 0.01
* last exit from +-10 mV of vm
let tvc = vecmax(time*dca)
if vecmax(time*dcb) > tvc
  let tvc = vecmax(time*dcb)
end
let tvctr = vecmax(time*dta)
if vecmax(time*dtb) > tvctr
  let tvctr = vecmax(time*dtb)
end
let park_vc_us = 1e6*(tvc - 100n)
let park_vctr_us = 1e6*(tvctr - 100n)
echo "park_vc_us = $&park_vc_us"
echo "park_vctr_us = $&park_vctr_us"
.endc
.end
