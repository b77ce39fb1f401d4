ZARIN div bench: zarin_mmd at 775 MHz, 1.5 and 2.2 GHz, N = 31 and 16; restart; power
* Six dividers in one transient, N = 31 and 16 at 775 MHz, 1.5 and 2.2 GHz, 20 fF on each
* fo (the PFD input and its wire, estimate). 2.2 GHz stands for 1.1 x band 31 at Vctr =
* VDD at ff (architecture, section Blocks) and is judged there; at ss, where N = 31
* divides right only to 1.9-2.0 GHz, xe counts 32 (datasheet, section The divider).
* The 2.2 GHz fin starts 72.7 ps late, so that rst falls half a fin period before a fin
* rising edge at every frequency. Ratios over three fo periods: one miscount prints a
* non-integer or a wrong ratio.
.include analog/zarin_mmd.spice

.param t775 = 1.290323n
.param t1500 = 0.666667n
.param t2200 = 0.454545n

vdd vdd 0 {vdd}
vma vdd vdda 0
xa vdda 0 fina pa pa pa pa rst foa zarin_mmd
xb vdd  0 fina pb pb pb pb rst fob zarin_mmd
xc vdd  0 finc pa pa pa pa rst foc zarin_mmd
xd vdd  0 finc pb pb pb pb rst fod zarin_mmd
vme vdd vdde 0
xe vdde 0 fine pa pa pa pa rst foe zarin_mmd
xf vdd  0 fine pb pb pb pb rst fof zarin_mmd
cfoa foa 0 20f
cfob fob 0 20f
cfoc foc 0 20f
cfod fod 0 20f
cfoe foe 0 20f
cfof fof 0 20f

vpa pa 0 {vdd}
vpb pb 0 0
vfa fina 0 pulse(0 {vdd} 0 50p 50p {t775/2-50p} {t775})
vfc finc 0 pulse(0 {vdd} 0 50p 50p {t1500/2-50p} {t1500})
vfe fine 0 pulse(0 {vdd} 72.7p 50p 50p {t2200/2-50p} {t2200})
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 180n 0 180.05n {vdd} 190.3n {vdd} 190.35n 0)

.options method=trap
.control
set num_threads=1
save v(foa) v(fob) v(foc) v(fod) v(foe) v(fof) v(fina) v(finc) v(fine) v(rst) v(vdd) i(vma) i(vme) i(vfa)
* max step 10 ps: 67 points a cycle at 1.5 GHz, 45 at 2.2 GHz (a scratch sweep at
* T/60 and T/120 found the same counts and restart figures near the limit at ff)
tran 10p 250n 0 10p
let vd = v(vdd)[0]
let v10 = 0.1*vd
let v50 = 0.5*vd
let v90 = 0.9*vd
let ta = 1.290323e-9
let tc = 0.666667e-9
let te = 0.454545e-9

* ---- division ratios, three fo periods after the first ----
let a2 = -1
let a5 = -1
let b2 = -1
let b5 = -1
let c2 = -1
let c5 = -1
let d2 = -1
let d5 = -1
let e2 = -1
let e5 = -1
let f2 = -1
let f5 = -1
meas tran a2 when v(foa)=$&v50 rise=2 > /dev/null
meas tran a5 when v(foa)=$&v50 rise=5 > /dev/null
meas tran b2 when v(fob)=$&v50 rise=2 > /dev/null
meas tran b5 when v(fob)=$&v50 rise=5 > /dev/null
meas tran c2 when v(foc)=$&v50 rise=2 > /dev/null
meas tran c5 when v(foc)=$&v50 rise=5 > /dev/null
meas tran d2 when v(fod)=$&v50 rise=2 > /dev/null
meas tran d5 when v(fod)=$&v50 rise=5 > /dev/null
meas tran e2 when v(foe)=$&v50 rise=2 > /dev/null
meas tran e5 when v(foe)=$&v50 rise=5 > /dev/null
meas tran f2 when v(fof)=$&v50 rise=2 > /dev/null
meas tran f5 when v(fof)=$&v50 rise=5 > /dev/null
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
if e2 > 0 & e5 > e2
  let div_n31_at2200_ratio = (e5-e2)/3/te
  print div_n31_at2200_ratio
end
if f2 > 0 & f5 > f2
  let div_n16_at2200_ratio = (f5-f2)/3/te
  print div_n16_at2200_ratio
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

* ---- power at 2.2 GHz, N = 31, over two whole fo periods ----
let e4 = -1
let ie = 0
meas tran e4 when v(foe)=$&v50 rise=4 > /dev/null
if e2 > 0 & e4 > e2
  meas tran ie avg i(vme) from=$&e2 to=$&e4 > /dev/null
  let power_at2200_mw = 1000*vd*ie
  print power_at2200_mw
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

* ---- fin input capacitance: xa and xb share the source, hence 2 VDD ----
let q0 = 99*ta
let q1 = 99.5*ta
let qf = 0
meas tran qf integ i(vfa) from=$&q0 to=$&q1 > /dev/null
let fin_cin_ff = -1e15*qf/vd/2
if fin_cin_ff > 0
  print fin_cin_ff
end

* ---- restart ----
* restart_cycles counts fin rising edges from rst falling to the first fo rising edge,
* that edge included
let ra1 = -1
let ra2 = -1
let fa1 = -1
let rc1 = -1
let rc2 = -1
let fc1 = -1
let re1 = -1
let re2 = -1
let fe1 = -1
let rf1 = -1
let rf2 = -1
meas tran fa1 when v(fina)=$&v50 rise=1 from=190.325n > /dev/null
meas tran ra1 when v(foa)=$&v50 rise=1 from=190.325n > /dev/null
meas tran ra2 when v(foa)=$&v50 rise=2 from=190.325n > /dev/null
meas tran fc1 when v(finc)=$&v50 rise=1 from=190.325n > /dev/null
meas tran rc1 when v(foc)=$&v50 rise=1 from=190.325n > /dev/null
meas tran rc2 when v(foc)=$&v50 rise=2 from=190.325n > /dev/null
meas tran fe1 when v(fine)=$&v50 rise=1 from=190.325n > /dev/null
meas tran re1 when v(foe)=$&v50 rise=1 from=190.325n > /dev/null
meas tran re2 when v(foe)=$&v50 rise=2 from=190.325n > /dev/null
meas tran rf1 when v(fof)=$&v50 rise=1 from=190.325n > /dev/null
meas tran rf2 when v(fof)=$&v50 rise=2 from=190.325n > /dev/null
if fa1 > 0 & ra1 > fa1
  let restart_cycles = floor((ra1-fa1)/ta) + 1
  let div_delay_ps = (ra1 - fa1 - (restart_cycles-1)*ta)*1e12
  print restart_cycles
  print div_delay_ps
end
* At 1.5 and 2.2 GHz the divider's delay may exceed a fin period (about 630 ps at
* ss against 667 and 455 ps), so the edge count there is taken against the 775 MHz
* delay (the same chain, well inside its 1290 ps period): the count is the one that
* leaves a delay nearest it.
if fc1 > 0 & rc1 > fc1 & fa1 > 0 & ra1 > fa1
  let restart_cycles_at1500 = floor((rc1 - fc1 - div_delay_ps*1e-12)/tc + 0.5) + 1
  let div_delay_at1500_ps = (rc1 - fc1 - (restart_cycles_at1500-1)*tc)*1e12
  print restart_cycles_at1500
  print div_delay_at1500_ps
end
if fe1 > 0 & re1 > fe1 & fa1 > 0 & ra1 > fa1
  let restart_cycles_at2200 = floor((re1 - fe1 - div_delay_ps*1e-12)/te + 0.5) + 1
  let div_delay_at2200_ps = (re1 - fe1 - (restart_cycles_at2200-1)*te)*1e12
  print restart_cycles_at2200
  print div_delay_at2200_ps
end
if ra1 > 0 & ra2 > ra1
  let div_n31_at775_restart_ratio = (ra2-ra1)/ta
  print div_n31_at775_restart_ratio
end
if rc1 > 0 & rc2 > rc1
  let div_n31_at1500_restart_ratio = (rc2-rc1)/tc
  print div_n31_at1500_restart_ratio
end
if re1 > 0 & re2 > re1
  let div_n31_at2200_restart_ratio = (re2-re1)/te
  print div_n31_at2200_restart_ratio
end
if rf1 > 0 & rf2 > rf1
  let div_n16_at2200_restart_ratio = (rf2-rf1)/te
  print div_n16_at2200_restart_ratio
end
.endc
.end
