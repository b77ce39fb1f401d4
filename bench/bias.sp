zarin_bias bench: start-up, output currents, own power, off current, iu against vdd
* Each output is loaded by a diode-connected kit PMOS from vdd, as its
* consumer holds it; a 0 V source in series reads the current the bias sinks.
* The bias's own supply current is read by vmb in series with its vdd pin.
* en rises at 100 ns.

vdd vdd 0 {vdd}
vmb vdd vddb 0
ven en 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
* park high: the band iDAC gate-line filter bypassed (start-up)
vpark park 0 {vdd}

xdut vddb 0 en park nv2i namp ncmp nd2s niu nidac zarin_bias

* consumer diodes (sizes of the kind each consumer uses)
xpv2i pv2i pv2i vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vmv2i pv2i nv2i 0
xpamp pamp pamp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vmamp pamp namp 0
* ib_cmp: one node, two identical comparator diodes on it
xpcmp1 pcmp pcmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpcmp2 pcmp pcmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vmcmp pcmp ncmp 0
xpd2s pd2s pd2s vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
vmd2s pd2s nd2s 0
xpiu piu piu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmiu piu niu 0
xpidac pidac pidac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vmidac pidac nidac 0

.options method=trap reltol=1e-5
.tran 1n 3u

.control
set num_threads=1
run
* off: total supply current with en low, just before en rises
meas tran ioff find i(vdd) at=90n > /dev/null
let off_ua = -1e6*ioff
echo "off_ua = $&off_ua"
* final values at 2.9 us
foreach nm v2i amp cmp d2s iu idac
  meas tran fin_{$nm} find i(vm{$nm}) at=2.9u > /dev/null
end
let ib_v2i_ua = 1e6*fin_v2i
let ib_amp_ua = 1e6*fin_amp
let ib_cmp_ua = 1e6*fin_cmp
let ib_d2s_ua = 1e6*fin_d2s
let iu_ua = 1e6*fin_iu
let idac_ua = 1e6*fin_idac
echo "ib_v2i_ua = $&ib_v2i_ua"
echo "ib_amp_ua = $&ib_amp_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "ib_d2s_ua = $&ib_d2s_ua"
echo "iu_ua = $&iu_ua"
echo "idac_ua = $&idac_ua"
* start: the last time each current leaves its +-2 % band, from en rising
let tstart = 0
foreach nm v2i amp cmp d2s iu idac
  let outb = abs(i(vm{$nm})/fin_{$nm} - 1) ge 0.02
  let tx = vecmax(time*outb)
  if tx > tstart
    let tstart = tx
  end
end
let start_us = 1e6*(tstart - 100n)
echo "start_us = $&start_us"
* bias's own power, en high
meas tran iown avg i(vmb) from=2.5u to=2.9u > /dev/null
meas tran vsup find v(vdd) at=2.9u > /dev/null
let power_mw = 1e3*vsup*iown
echo "power_mw = $&power_mw"
* iu and ib_amp against vdd (en high): a VDD/R current moves 1:1 with vdd,
* so iu_vdd_slope = (diu/iu)/(dvdd/vdd) should be near 1
set iu0 = "$&fin_iu"
set ia0 = "$&fin_amp"
set vs0 = "$&vsup"
alter vdd dc=1.71
alter @ven[pulse] = [ 0 1.71 100n 1n 1n 10u 20u ]
tran 1n 1u
meas tran iulo find i(vmiu) at=0.95u > /dev/null
meas tran ialo find i(vmamp) at=0.95u > /dev/null
set iulo = "$&iulo"
set ialo = "$&ialo"
alter vdd dc=1.89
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
