ZARIN D2S: duty of ck at 775 MHz (real ring) and at 1.1 x band 31 at Vctr = VDD (ring levels)
* Part 1: zarin_vco fed by zarin_bias (park high), 15 fF on ck for the divider's first
* cell and the output buffer. Part 2: a second zarin_d2s alone, on a differential sine
* at band 31's ring levels. Duty at vdd/2 over three whole cycles.
.include analog/zarin_vco.spice
.options method=trap
vdd vdd 0 {vdd}
ven en 0 {vdd}
vctr vctr 0 0.8
vdb vdb 0 {vdd}
vpk park 0 {vdd}
xbias vdb 0 en park ib_v2i ib_amp ib_cmp ib_d2s iu idac zarin_bias
* the bias's other outputs into diodes
xlamp ib_amp ib_amp vdb vdb sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlcmp ib_cmp ib_cmp vdb vdb sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xliu iu iu vdb vdb sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
xvco vdd 0 en vctr ib_v2i idac ib_d2s b0 b1 b2 b3 b4 ck zarin_vco
cck ck 0 15f
* part 2: D2S alone
id2s2 ibx 0 40u
vip inp 0 sin(0.4 0.4 1e9)
vin inn 0 sin(0.4 -0.4 1e9)
vdx vddx 0 {vdd}
xd2s vddx 0 inp inn ibx ckx zarin_d2s
cckx ckx 0 15f
.ic v(xvco.op)=0.8 v(xvco.on)=0
.control
set num_threads=1
save ck ckx xvco.op xvco.on inp vdd vdx#branch
setplot const
let vd = 0
let vc = 0
let f = 0
let nit = 0
let duty = 0
let vh = 0
let f31 = 0
let nq = 0
let fx = 0
let vcm = 0
let va = 0
let van = 0
let f2 = 0
let code = 0
let bw = 0
let tc = 0
let bit = 0
let jj = 0
let bv = 0
let nit = 0
let fo = 0
let vo = 0
let kv = 0
op
let vd = v(vdd)
let vh = vd/2
* ---- part 1a: band for 775 MHz by binary search at VM, then Vctr to within 1 %
let vc = 0.48*vd
alter vctr dc = $&vc
let code = 0
let bw = 16
while bw >= 1
  let tc = code + bw
  let bit = tc
  let jj = 0
  while jj < 5
    let bv = vd*(floor(bit/2) ne bit/2)
    let bit = floor(bit/2)
    if jj = 0
      alter vb0 dc = $&bv
    end
    if jj = 1
      alter vb1 dc = $&bv
    end
    if jj = 2
      alter vb2 dc = $&bv
    end
    if jj = 3
      alter vb3 dc = $&bv
    end
    if jj = 4
      alter vb4 dc = $&bv
    end
    let jj = jj + 1
  end
  tran 10p 14n 0 10p
  let r1 = -1
  let r4 = -1
  meas tran r1 when v(ck)=$&vh rise=1 td=6n > /dev/null
  meas tran r4 when v(ck)=$&vh rise=4 td=6n > /dev/null
  let f = 0
  if r1 > 0 and r4 > r1
    let f = 3/(r4 - r1)/1e6
  end
  if f > 0 and f <= 775
    let code = tc
  end
  let bw = floor(bw/2)
end
let tc = code
  let bit = tc
  let jj = 0
  while jj < 5
    let bv = vd*(floor(bit/2) ne bit/2)
    let bit = floor(bit/2)
    if jj = 0
      alter vb0 dc = $&bv
    end
    if jj = 1
      alter vb1 dc = $&bv
    end
    if jj = 2
      alter vb2 dc = $&bv
    end
    if jj = 3
      alter vb3 dc = $&bv
    end
    if jj = 4
      alter vb4 dc = $&bv
    end
    let jj = jj + 1
  end
let nit = 0
let fo = 0
let vo = 0
let kv = 100
while nit < 6
  alter vctr dc = $&vc
  tran 10p 14n 0 10p
  let r1 = -1
  let r4 = -1
  meas tran r1 when v(ck)=$&vh rise=1 td=6n > /dev/null
  meas tran r4 when v(ck)=$&vh rise=4 td=6n > /dev/null
  let f = 0
  if r1 > 0 and r4 > r1
    let f = 3/(r4 - r1)/1e6
  end
  meas tran vhi7 max xvco.op from=8n to=14n > /dev/null
  meas tran vlo7 min xvco.op from=8n to=14n > /dev/null
  if abs(f - 775) < 7.75
    break
  end
  if nit > 0 and abs(vc - vo) > 1m and f > 0
    let kv = (f - fo)/(vc - vo)
  end
  if kv < 20
    let kv = 20
  end
  let fo = f
  let vo = vc
  let vc = vc + (775 - f)/kv
  if vc > vd
    let vc = vd
  end
  if vc < 0
    let vc = 0
  end
  let nit = nit + 1
end
if abs(f - 775) < 7.75
  let r2 = -1
  let r3 = -1
  let q1 = -1
  let q2 = -1
  let q3 = -1
  meas tran r2 when v(ck)=$&vh rise=2 td=6n > /dev/null
  meas tran r3 when v(ck)=$&vh rise=3 td=6n > /dev/null
  meas tran q1 when v(ck)=$&vh fall=1 td=$&r1 > /dev/null
  meas tran q2 when v(ck)=$&vh fall=2 td=$&r1 > /dev/null
  meas tran q3 when v(ck)=$&vh fall=3 td=$&r1 > /dev/null
  echo "band_775 = $&code"
  echo "f_775_mhz = $&f"
  echo "vctr_775_v = $&vc"
  if q1 > r1 and q2 > r2 and q3 > r3 and r4 > q3
    let duty = 100*((q1 - r1) + (q2 - r2) + (q3 - r3))/(r4 - r1)
    echo "duty_775_pct = $&duty"
  end
  echo "ring_775_vhigh_v = $&vhi7"
  echo "ring_775_vlow_v = $&vlo7"
end
* ---- part 1b: band 31 at Vctr = VDD
alter vb0 dc = $&vd
alter vb1 dc = $&vd
alter vb2 dc = $&vd
alter vb3 dc = $&vd
alter vb4 dc = $&vd
alter vctr dc = $&vd
tran 10p 14n 0 10p
let r1 = -1
let r4 = -1
meas tran r1 when v(ck)=$&vh rise=1 td=6n > /dev/null
meas tran r4 when v(ck)=$&vh rise=4 td=6n > /dev/null
meas tran vhi max xvco.op from=8n to=14n > /dev/null
meas tran vlo min xvco.op from=8n to=14n > /dev/null
let f31 = 0
if r1 > 0 and r4 > r1
  let f31 = 3/(r4 - r1)/1e6
  let r2 = -1
  let r3 = -1
  let q1 = -1
  let q2 = -1
  let q3 = -1
  meas tran r2 when v(ck)=$&vh rise=2 td=6n > /dev/null
  meas tran r3 when v(ck)=$&vh rise=3 td=6n > /dev/null
  meas tran q1 when v(ck)=$&vh fall=1 td=$&r1 > /dev/null
  meas tran q2 when v(ck)=$&vh fall=2 td=$&r1 > /dev/null
  meas tran q3 when v(ck)=$&vh fall=3 td=$&r1 > /dev/null
  let duty = -1
  if q1 > r1 and q2 > r2 and q3 > r3 and r4 > q3
    let duty = 100*((q1 - r1) + (q2 - r2) + (q3 - r3))/(r4 - r1)
  end
  echo "f_b31_vdd_mhz = $&f31"
  if duty > 0
    echo "duty_b31_vdd_pct = $&duty"
  end
  echo "ring_vhigh_v = $&vhi"
  echo "ring_vlow_v = $&vlo"
end
* ---- part 2: D2S alone, at 775 MHz and 1.1 x f_b31_vdd
if f31 > 0
  let vcm = (vhi + vlo)/2
  let va = (vhi - vlo)/2
  let van = -va
  let fx = 0
  let nq = 0
  while nq < 2
    let f2 = 775e6
    if nq = 1
      let f2 = 1.1*f31*1e6
    end
    alter @vip[sin] = [ $&vcm $&va $&f2 ]
    alter @vin[sin] = [ $&vcm $&van $&f2 ]
    tran 10p 12n 0 10p
    let r1 = -1
    let r4 = -1
    meas tran r1 when v(ckx)=$&vh rise=1 td=4n > /dev/null
    meas tran r4 when v(ckx)=$&vh rise=4 td=4n > /dev/null
    meas tran idx avg i(vdx) from=4n to=12n > /dev/null
    let fx = 0
    if r1 > 0 and r4 > r1
      let fx = 3/(r4 - r1)/1e6
    end
    if abs(fx - f2/1e6) < 0.01*f2/1e6
      let r2 = -1
      let r3 = -1
      let q1 = -1
      let q2 = -1
      let q3 = -1
      meas tran r2 when v(ckx)=$&vh rise=2 td=4n > /dev/null
      meas tran r3 when v(ckx)=$&vh rise=3 td=4n > /dev/null
      meas tran q1 when v(ckx)=$&vh fall=1 td=$&r1 > /dev/null
      meas tran q2 when v(ckx)=$&vh fall=2 td=$&r1 > /dev/null
      meas tran q3 when v(ckx)=$&vh fall=3 td=$&r1 > /dev/null
      let duty = -1
      if q1 > r1 and q2 > r2 and q3 > r3 and r4 > q3
        let duty = 100*((q1 - r1) + (q2 - r2) + (q3 - r3))/(r4 - r1)
      end
      let pd2 = -idx*vd*1e3
      if nq = 0
        echo "f_d2s_775_mhz = $&fx"
        if duty > 0
          echo "duty_d2s_775_pct = $&duty"
        end
        echo "d2s_power_775_mw = $&pd2"
      else
        echo "f_1p1_mhz = $&fx"
        if duty > 0
          echo "duty_1p1_pct = $&duty"
        end
      end
    end
    let nq = nq + 1
  end
end
.endc
.end
