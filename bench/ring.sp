ZARIN ring core alone: the top frequency, band 31 with the tail's V-to-I current at VH
* zarin_ring alone at band 31, for signoff/zarin_ring.toml, which holds the drawn ring to
* f_31(VH) >= 850 MHz (architecture, Loop plan; review R6, R7) on its extraction. Its two
* bias lines come from ideal currents into replicas of the chip's diodes, so that the ring
* copies them as it copies its own bias blocks; ivh (the tuning bench's v2i_iout_vh_ua)
* and iref (XMdac's drain current, park low) are corner params from other runs.
* The frequency is read at op - on's rising zero crossings, which scatter far less than a
* CMOS edge's. The D2S's load is not here, so the ring alone runs a little faster than
* the tuning bench's VCO.

.options method=trap
vdd vdd 0 {vdd}

* ---- vbp_vi: fed in the chip from XN2's drain, a high impedance like this source, so
* the line's impedance is the diode's there too
XPD vbp_vi vbp_vi vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=12 ad=3.48 as=4.06 pd=3.48 ps=8.06  $ replica of zarin_v2i's XPD
ivh vbp_vi 0 {ivh}

* ---- idac: zarin_bias's reference diode, its cascode and vcasb diode, device for device
XPR sr dg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74  $ reference diode, 5 x 2 um, 4 uA a finger
XPRC dg vcasb sr vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=5 ad=1.305 as=1.305 pd=10.74 ps=10.74  $ its cascode, the legs' switch at the same density
XCMB vcasb vcasb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ vcasb diode, the ring's XCB at 4 uA a 4 um finger
iref dg 0 {iref}
icb vcasb 0 {iref/5}
* Rf carries no DC, so idac sits at dg; chold stands for Cf: open in the operating point,
* and with the diode's 1/gm its time constant is tens of us, so that the ring's start-up
* kick does not move the line within the run (bench/osc.py holds it the same way)
vline dg idac 0
chold idac vdd 10n

* ---- the ring, band 31
xring vdd 0 vbp_vi idac vdd vdd vdd vdd vdd op on zarin_ring

* the operating point is a symmetric balance: a kick starts the ring
.ic v(op)=0.8 v(on)=0

.control
set num_threads=1
* 50 points a cycle or more up to 4 GHz; the window starts once the tails, vbp_vi and
* vcas have settled (f_drift_pct shows what is left)
tran 5p 90n 0 5p
let vdif = v(op) - v(on)
let tw0 = 30n
* crossings counted on the waveform first, so that every measure below finds its own
let above = vdif ge 0
let tw = time gt tw0
let npt = length(above)
let ncr = floor(mean(above[1,npt-1]*(1 - above[0,npt-2])*tw[1,npt-1])*(npt - 1) + 0.5)
let te = vector(ncr + 1)
let nc = 0
let kk = 1
while kk <= ncr
  let tk = -1
  meas tran tk when vdif=0 rise=$&kk td=$&tw0 > /dev/null
  if tk > tw0
    let te[nc] = tk
    let nc = nc + 1
  end
  let kk = kk + 1
end
if nc < 11
  echo "too few crossings of op - on in the window ($&nc): the ring does not run"
else
  let np = nc - 1
  let per = vector(np)
  let jj = 0
  while jj < np
    let per[jj] = te[jj+1] - te[jj]
    let jj = jj + 1
  end
  let ftop = np/(te[np] - te[0])/1e6
  let pmean = (te[np] - te[0])/np
  let spread = 100*(vecmax(per) - vecmin(per))/pmean
  let nh = floor(np/2)
  let f1 = nh/(te[nh] - te[0])
  let f2 = nh/(te[np] - te[np-nh])
  let drift = 100*(f2/f1 - 1)
  let inw = (time ge te[0]) * (time le te[np])
  let spp = mean(inw)*length(inw)/np
  meas tran vid find v(idac) at=$&tw0 > /dev/null
  meas tran vbp find v(vbp_vi) at=$&tw0 > /dev/null
  echo "f_top_mhz = $&ftop"
  echo "period_spread_pct = $&spread"
  echo "f_drift_pct = $&drift"
  echo "window_periods = $&np"
  echo "steps_per_period = $&spp"
  echo "v_idac = $&vid"
  echo "v_vbp_vi = $&vbp"
end
.endc
.end
