ZARIN ring core alone: the top frequency, band 31 with the tail's V-to-I current at VH
* zarin_ring alone on its own bias, for its kind-analog configuration (signoff/zarin_ring.toml),
* which holds the drawn ring to the band plan's need f_31(VH) >= 850 MHz (architecture, Loop
* plan; review R6, R7) on the extracted netlist (layout/zarin_ring.py's GDS, Magic's
* extraction folded by layout/fold.py), at each corner and at -40, 27 and 85 C.
* The ring's two bias lines come from ideal currents into diode-connected kit-device replicas
* of the diodes that make them in the chip, so that the ring copies them as it copies its own
* bias blocks; the currents are the real blocks' at the corner, measured by other runs and
* given as corner params (see signoff/zarin_ring.toml):
*   ivh   the V-to-I's output current at VH = 0.62 x vdd, one tail's V2I part: the tuning
*         bench's v2i_iout_vh_ua (bench/tuning.sp, its V-to-I alone part);
*   iref  the band iDAC's reference current in zarin_bias (20 uA of VDD/R current nominal,
*         XMdac's drain current at the corner with park low, the loop closed).
* Band 31: every band bit high, the whole iDAC in the tails.
* Figures: f_top_mhz, the ring's frequency over the window's whole periods, read from the
* rising zero crossings of the differential output op - on (as bench/osc.py reads it: the
* crossings of op - on scatter far less than a CMOS edge's); period_spread_pct, the
* largest less the smallest period of the window over their mean; f_drift_pct, the second
* half of the window's frequency over the first's, less one (settling, should be near 0);
* window_periods and steps_per_period, what the window held. v_idac and v_vbp_vi: the two
* gate lines' operating points, to compare with zarin_bias's and zarin_v2i's own.
* Not in this deck: the D2S's input pair on op/on (zarin_vco), a few % of the last
* stage's load, so the ring alone runs a little faster than the tuning bench's VCO.

.options method=trap
vdd vdd 0 {vdd}

* ---- vbp_vi: the V-to-I's output diode XPD (zarin_v2i), 24/0.3 in 12 fingers of 2 um,
* carrying ivh; each ring tail's V2I part XTkV is the same device and copies it 1:1
* (review M3). In zarin_v2i the diode's current comes from XN2's drain, a high
* impedance like this ideal source, so the line's own impedance is the diode's, as here.
XPD vbp_vi vbp_vi vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=12 ad=3.48 as=4.06 pd=3.48 ps=8.06  $ replica of zarin_v2i's XPD
ivh vbp_vi 0 {ivh}

* ---- idac: the band iDAC's gate line. In zarin_bias the reference diode XPR (10/0.3,
* 5 fingers of 2 um, 4 uA a finger) sits behind its cascode XPRC (the ring's band-leg
* switch at the same density, 1.5 um a finger at L = 0.15) on its own copy of vcas
* (XCMB, the ring's XCB diode at 4 uA a 4 um finger of L = 1, fed by XMcb with 4/20 of
* the reference current), so the ring's legs copy it at their own Vsd. Copied here,
* device for device, with iref and iref/5 from ideal sinks.
XPR sr dg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74  $ reference diode, 5 x 2 um, 4 uA a finger
XPRC dg vcasb sr vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=5 ad=1.305 as=1.305 pd=10.74 ps=10.74  $ its cascode, the legs' switch at the same density
XCMB vcasb vcasb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ vcasb diode, the ring's XCB at 4 uA a 4 um finger
iref dg 0 {iref}
icb vcasb 0 {iref/5}
* zarin_bias's filter Rf (800 kohm) carries no DC current, so the settled line sits at the
* diode's gate: idac is dg here. Its Cf (20 pF to vdd, pole about 10 kHz) keeps the
* line from following the ring; chold (to vdd, the mirrors' source rail, as Cf) stands
* for it: open in the operating point, so the line starts at the diode's value, and
* with the diode's 1/gm (a few kohm) its time constant is tens of us, so the ring's
* start-up kick through the mirrors' gate-drain capacitance does not move the line
* within the run (bench/osc.py holds the line the same way)
vline dg idac 0
chold idac vdd 10n

* ---- the ring, band 31 (every bit high)
xring vdd 0 vbp_vi idac vdd vdd vdd vdd vdd op on zarin_ring

* the operating point is a symmetric balance: a kick starts the ring (as bench/tuning.sp)
.ic v(op)=0.8 v(on)=0

.control
set num_threads=1
* 90 ns at a 5 ps step at most: 50 or more time points a cycle up to 4 GHz (tool notes:
* 50 a cycle for frequency); the window is 30 to 90 ns, 30 ns after the start (the tails,
* vbp_vi and the ring's own vcas settle within it: f_drift_pct shows what is left)
tran 5p 90n 0 5p
let vdif = v(op) - v(on)
let tw0 = 30n
* rising zero crossings of op - on after the window's start, counted on the waveform
* first (as bench/tuning.sp counts ck's edges), so that every measure below finds its own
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
