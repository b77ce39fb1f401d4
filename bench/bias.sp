zarin_bias bench: start-up, output currents, own power, off current, iu against vdd, iDAC line filter
* Each output into a kit PMOS diode as its consumer holds it; idac, a voltage, into one
* ring mirror finger, whose current stands for the line in start_us. idac_tau_us: the
* line's 63 % time after en with park low less that of the filter's input xdut.dg, so
* that the bias's own start is taken out.

vdd vdd 0 {vdd}
vmb vdd vddb 0
ven en 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
* park high: filter bypassed
vpark park 0 {vdd}

xdut vddb 0 en park nv2i namp ncmp nd2s niu nidac zarin_bias

* consumer diodes
xpv2i pv2i pv2i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vmv2i pv2i nv2i 0
xpamp pamp pamp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vmamp pamp namp 0
* ib_cmp: two comparator diodes
xpcmp1 pcmp pcmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpcmp2 pcmp pcmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vmcmp pcmp ncmp 0
xpd2s pd2s pd2s vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
vmd2s pd2s nd2s 0
xpiu piu piu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmiu piu niu 0
xfidac fidac nidac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
vmidac fidac fdrain 0
vfd fdrain 0 1.0

.options method=trap reltol=1e-5
.tran 1n 3u

.control
set num_threads=1
run
* off current
meas tran ioff find i(vdd) at=90n > /dev/null
let off_ua = -1e6*ioff
echo "off_ua = $&off_ua"
* final values at 2.9 us
foreach nm v2i amp cmp d2s iu
  meas tran fin_{$nm} find i(vm{$nm}) at=2.9u > /dev/null
end
meas tran fin_idac find i(vmidac) at=2.9u > /dev/null
let ib_v2i_ua = 1e6*fin_v2i
let ib_amp_ua = 1e6*fin_amp
let ib_cmp_ua = 1e6*fin_cmp
let ib_d2s_ua = 1e6*fin_d2s
let iu_ua = 1e6*fin_iu
let idac_unit_ua = 1e6*fin_idac
echo "ib_v2i_ua = $&ib_v2i_ua"
echo "ib_amp_ua = $&ib_amp_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "ib_d2s_ua = $&ib_d2s_ua"
echo "iu_ua = $&iu_ua"
echo "idac_unit_ua = $&idac_unit_ua"
* start: last exit from +-2 %
let outb = abs(i(vmidac)/fin_idac - 1) ge 0.02
let tstart = vecmax(time*outb)
foreach nm v2i amp cmp d2s iu
  let outb = abs(i(vm{$nm})/fin_{$nm} - 1) ge 0.02
  let tx = vecmax(time*outb)
  if tx > tstart
    let tstart = tx
  end
end
let start_us = 1e6*(tstart - 100n)
echo "start_us = $&start_us"
* line bypassed: en to within 1 mV
meas tran vidf find v(nidac) at=2.9u > /dev/null
let outl = abs(v(nidac) - vidf) ge 1m
let tlb = vecmax(time*outl)
let idac_settle_bypass_us = 1e6*(tlb - 100n)
echo "idac_settle_bypass_us = $&idac_settle_bypass_us"
set vline0 = "$&vidf"
* own power
meas tran iown avg i(vmb) from=2.5u to=2.9u > /dev/null
meas tran vsup find v(vdd) at=2.9u > /dev/null
let power_mw = 1e3*vsup*iown
echo "power_mw = $&power_mw"
set vsp = "$&vsup"
set iu0 = "$&fin_iu"
set ia0 = "$&fin_amp"
set vs0 = "$&vsup"
* line filtered (park low)
alter vpark dc = 0
alter @ven[pulse] = [ 0 $vsp 100n 1n 1n 1m 2m ]
tran 20n 150u
meas tran vidl find v(nidac) at=149.9u > /dev/null
meas tran vdl find v(vdd) at=149.9u > /dev/null
let dvl = vdl - vidl
let v63 = vdl - 0.632*dvl
let t63 = -1
meas tran t63 when v(nidac)=$&v63 fall=last td=100n > /dev/null
* the filter's input at its own 63 % point
meas tran vgl find v(xdut.dg) at=149.9u > /dev/null
let vg63 = vdl - 0.632*(vdl - vgl)
let tg63 = -1
meas tran tg63 when v(xdut.dg)=$&vg63 fall=last td=100n > /dev/null
let outl = abs(v(nidac) - vidl) ge 1m
let tlf = vecmax(time*outl)
let idac_settle_filtered_us = 1e6*(tlf - 100n)
echo "idac_settle_filtered_us = $&idac_settle_filtered_us"
if t63 > 100n and tg63 > 100n
  let tau = t63 - tg63
  let idac_tau_us = 1e6*tau
  let idac_pole_khz = 1e-3/(2*3.14159265*tau)
  echo "idac_tau_us = $&idac_tau_us"
  echo "idac_pole_khz = $&idac_pole_khz"
end
* iu and ib_amp against vdd: a VDD/R current gives a slope near 1
alter vdd dc=1.71
alter vpark dc=1.71
alter @ven[pulse] = [ 0 1.71 100n 1n 1n 10u 20u ]
tran 1n 1u
meas tran iulo find i(vmiu) at=0.95u > /dev/null
meas tran ialo find i(vmamp) at=0.95u > /dev/null
set iulo = "$&iulo"
set ialo = "$&ialo"
alter vdd dc=1.89
alter vpark dc=1.89
alter @ven[pulse] = [ 0 1.89 100n 1n 1n 10u 20u ]
tran 1n 1u
meas tran iuhi find i(vmiu) at=0.95u > /dev/null
meas tran iahi find i(vmamp) at=0.95u > /dev/null
let iu_vdd_slope = ((iuhi - $iulo)/$iu0)/(0.18/$vs0)
let ibamp_vdd_slope = ((iahi - $ialo)/$ia0)/(0.18/$vs0)
echo "iu_vdd_slope = $&iu_vdd_slope"
echo "ibamp_vdd_slope = $&ibamp_vdd_slope"
.endc
.end
