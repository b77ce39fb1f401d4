ZARIN obuf bench: zarin_obuf into 100 fF at 775 MHz
* in: an ideal 50 % clock with 50 ps edges for the D2S's output. Figures on the 10th to
* 12th cycles; power_mw includes the load's CV^2f, not in's source.
.include analog/zarin_obuf.spice

.param t775 = 1.290323n

vdd vdd 0 {vdd}
vmo vdd vddo 0
vin in 0 pulse(0 {vdd} 0 50p 50p {t775/2-50p} {t775})
xo vddo 0 in out zarin_obuf
cl out 0 100f

.options method=trap
.control
set num_threads=1
* max step 5 ps: 258 points a cycle
tran 2p 20n 0 5p
let vd = v(vdd)[0]
let v10 = 0.1*vd
let v50 = 0.5*vd
let v90 = 0.9*vd
let t = 1.290323e-9
let r1 = -1
let r2 = -1
let f1 = -1
let f2 = -1
let u1 = -1
let d1 = -1
let u2 = -1
let u3 = -1
let i1 = -1
meas tran r1 when v(out)=$&v10 rise=10 > /dev/null
meas tran r2 when v(out)=$&v90 rise=10 > /dev/null
meas tran f1 when v(out)=$&v90 fall=10 > /dev/null
meas tran f2 when v(out)=$&v10 fall=10 > /dev/null
meas tran u1 when v(out)=$&v50 rise=10 > /dev/null
meas tran d1 when v(out)=$&v50 fall=10 > /dev/null
meas tran u2 when v(out)=$&v50 rise=11 > /dev/null
meas tran u3 when v(out)=$&v50 rise=12 > /dev/null
meas tran i1 when v(in)=$&v50 rise=10 > /dev/null
if r1 > 0 & r2 > r1
  let rise_ps = (r2-r1)*1e12
  print rise_ps
end
if f1 > 0 & f2 > f1
  let fall_ps = (f2-f1)*1e12
  print fall_ps
end
if u1 > 0 & d1 > u1 & u2 > d1
  let duty_pct = 100*(d1-u1)/(u2-u1)
  print duty_pct
end
if i1 > 0 & u1 > i1
  let delay_ps = (u1-i1)*1e12
  print delay_ps
end
if u1 > 0 & u3 > u1
  let iav = 0
  meas tran iav avg i(vmo) from=$&u1 to=$&u3 > /dev/null
  let power_mw = 1000*vd*iav
  print power_mw
end
* rising half-period of in from its 10th rising edge start (9 t)
let q0 = 9*t
let q1 = 9.5*t
let qin = 0
meas tran qin integ i(vin) from=$&q0 to=$&q1 > /dev/null
let cin_ff = -1e15*qin/vd
if cin_ff > 0
  print cin_ff
end
.endc
.end
