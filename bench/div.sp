ZARIN div bench: zarin_mmd at 775 MHz and 1.5 GHz, N = 31 and 16; restart; power
* Four dividers in one transient, each from its own rail-to-rail fin (50 ps edges):
*   xa 775 MHz N = 31 (own supply ammeter: power_mw)   xb 775 MHz N = 16
*   xc 1.5 GHz N = 31                                   xd 1.5 GHz N = 16
* 1.5 GHz stands for 1.1 x band 31 at Vctr = VDD (the architecture, section Blocks).
* Each fo carries 20 fF: the PFD input and its wire (estimate).
* rst (shared): high until 2 ns (start from reset), low while the dividers run, high
* again 180..190.3 ns (reset in the middle of a count), then low: the restart test.
* Ratios are fo period / fin period over three fo periods (rises 2 to 5), so one
* miscount anywhere prints a non-integer or wrong ratio. A measurement that fails
* prints nothing; helper measurements go to /dev/null, only figures are printed.
* Figures: div_n31_at775_ratio, div_n16_at775_ratio, div_n31_at1500_ratio,
*   div_n16_at1500_ratio; power_mw (775 MHz, N = 31, two whole fo periods);
*   fo_rise_ps (10-90 %, 775 MHz, N = 31); fin_cin_ff (one divider's load on fin);
*   restart_cycles, div_delay_ps (775 MHz) and their _at1500 twins: fin rising
*   edges from rst falling to the first fo rising edge, that edge included, and the
*   delay from that fin edge to fo (50 % points); div_n31_at775_restart_ratio and
*   div_n31_at1500_restart_ratio: the first fo period after the restart.
.include analog/zarin_mmd.spice

.param t775 = 1.290323n
.param t1500 = 0.666667n

vdd vdd 0 {vdd}
vma vdd vdda 0
xa vdda 0 fina pa pa pa pa rst foa zarin_mmd
xb vdd  0 fina pb pb pb pb rst fob zarin_mmd
xc vdd  0 finc pa pa pa pa rst foc zarin_mmd
xd vdd  0 finc pb pb pb pb rst fod zarin_mmd
cfoa foa 0 20f
cfob fob 0 20f
cfoc foc 0 20f
cfod fod 0 20f

vpa pa 0 {vdd}
vpb pb 0 0
vfa fina 0 pulse(0 {vdd} 0 50p 50p {t775/2-50p} {t775})
vfc finc 0 pulse(0 {vdd} 0 50p 50p {t1500/2-50p} {t1500})
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 180n 0 180.05n {vdd} 190.3n {vdd} 190.35n 0)

.options method=trap
.control
set num_threads=1
save v(foa) v(fob) v(foc) v(fod) v(fina) v(finc) v(rst) v(vdd) i(vma) i(vfa)
* max step 10 ps: 67 points a cycle at 1.5 GHz
tran 10p 250n 0 10p
let vd = v(vdd)[0]
let v10 = 0.1*vd
let v50 = 0.5*vd
let v90 = 0.9*vd
let ta = 1.290323e-9
let tc = 0.666667e-9

* ---- division ratios, three fo periods after the first ----
let a2 = -1
let a5 = -1
let b2 = -1
let b5 = -1
let c2 = -1
let c5 = -1
let d2 = -1
let d5 = -1
meas tran a2 when v(foa)=$&v50 rise=2 > /dev/null
meas tran a5 when v(foa)=$&v50 rise=5 > /dev/null
meas tran b2 when v(fob)=$&v50 rise=2 > /dev/null
meas tran b5 when v(fob)=$&v50 rise=5 > /dev/null
meas tran c2 when v(foc)=$&v50 rise=2 > /dev/null
meas tran c5 when v(foc)=$&v50 rise=5 > /dev/null
meas tran d2 when v(fod)=$&v50 rise=2 > /dev/null
meas tran d5 when v(fod)=$&v50 rise=5 > /dev/null
if a2 > 0 & a5 > a2
  let div_n31_at775_ratio = (a5-a2)/3/ta
  print div_n31_at775_ratio
end
if b2 > 0 & b5 > b2
  let div_n16_at775_ratio = (b5-b2)/3/ta
  print div_n16_at775_ratio
end
if c2 > 0 & c5 > c2
  let div_n31_at1500_ratio = (c5-c2)/3/tc
  print div_n31_at1500_ratio
end
if d2 > 0 & d5 > d2
  let div_n16_at1500_ratio = (d5-d2)/3/tc
  print div_n16_at1500_ratio
end

* ---- power at 775 MHz, N = 31, over two whole fo periods ----
let a4 = -1
let ia = 0
meas tran a4 when v(foa)=$&v50 rise=4 > /dev/null
if a2 > 0 & a4 > a2
  meas tran ia avg i(vma) from=$&a2 to=$&a4 > /dev/null
  let power_mw = 1000*vd*ia
  print power_mw
end

* ---- fo rise time (10-90 %) at 775 MHz, N = 31 ----
let tr1 = -1
let tr2 = -1
meas tran tr1 when v(foa)=$&v10 rise=3 > /dev/null
meas tran tr2 when v(foa)=$&v90 rise=3 > /dev/null
if tr1 > 0 & tr2 > tr1
  let fo_rise_ps = (tr2-tr1)*1e12
  print fo_rise_ps
end

* ---- fin input capacitance: charge from the 775 MHz source over one rising
* half-period (its 100th), shared by xa and xb, over 2 VDD: one divider's load
* on the D2S (gates, overlap and Miller, as switched)
let q0 = 99*ta
let q1 = 99.5*ta
let qf = 0
meas tran qf integ i(vfa) from=$&q0 to=$&q1 > /dev/null
let fin_cin_ff = -1e15*qf/vd/2
if fin_cin_ff > 0
  print fin_cin_ff
end

* ---- restart: rst falls at 190.3 ns (50 %: 190.325 ns), about half a fin
* period before the next fin rising edge at both frequencies ----
* restart_cycles: fin rising edges from rst falling to the first fo rising edge,
* that edge included; div_delay_ps: from that fin edge to the fo edge (50 % points).
* restart ratios: the first fo period after the restart, in fin periods.
let ra1 = -1
let ra2 = -1
let fa1 = -1
let rc1 = -1
let rc2 = -1
let fc1 = -1
meas tran fa1 when v(fina)=$&v50 rise=1 from=190.325n > /dev/null
meas tran ra1 when v(foa)=$&v50 rise=1 from=190.325n > /dev/null
meas tran ra2 when v(foa)=$&v50 rise=2 from=190.325n > /dev/null
meas tran fc1 when v(finc)=$&v50 rise=1 from=190.325n > /dev/null
meas tran rc1 when v(foc)=$&v50 rise=1 from=190.325n > /dev/null
meas tran rc2 when v(foc)=$&v50 rise=2 from=190.325n > /dev/null
if fa1 > 0 & ra1 > fa1
  let restart_cycles = floor((ra1-fa1)/ta) + 1
  let div_delay_ps = (ra1 - fa1 - (restart_cycles-1)*ta)*1e12
  print restart_cycles
  print div_delay_ps
end
if fc1 > 0 & rc1 > fc1
  let restart_cycles_at1500 = floor((rc1-fc1)/tc) + 1
  let div_delay_at1500_ps = (rc1 - fc1 - (restart_cycles_at1500-1)*tc)*1e12
  print restart_cycles_at1500
  print div_delay_at1500_ps
end
if ra1 > 0 & ra2 > ra1
  let div_n31_at775_restart_ratio = (ra2-ra1)/ta
  print div_n31_at775_restart_ratio
end
if rc1 > 0 & rc2 > rc1
  let div_n31_at1500_restart_ratio = (rc2-rc1)/tc
  print div_n31_at1500_restart_ratio
end
.endc
.end
