ZARIN VCO tuning curves: every band at Vctr = VL, VM, VH, and band 0 at Vctr = 0
* zarin_vco fed by zarin_bias (park high), so that the band current follows VDD/R as in
* the loop; 15 fF on ck. Each point: ck's period over two cycles after 6 ns; a point with
* fewer than three edges is run again for 45 ns, so that slow low bands count, and one
* that does not oscillate is counted in failed_points and left out of every figure.
* The V-to-I alone (xv2t) drives four copies of a tail's V2I device, its current read by
* a replica of XPD with the drain held at vbp_vi; v2i_t90_ns leaves out the ring's own
* response.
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
* V2I alone
vdv vddv 0 {vdd}
vent ent 0 {vdd}
vctt vctt 0 pwl(0 0.8 10n 0.8 10.01n 0.82)
iv2t ibt 0 20u
xv2t vddv 0 ent vctt ibt vbpt zarin_v2i
XTL1 tl vbpt vddl vddl sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=12 ad=3.48 as=4.06 pd=3.48 ps=8.06
XTL2 tl vbpt vddl vddl sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=12 ad=3.48 as=4.06 pd=3.48 ps=8.06
XTL3 tl vbpt vddl vddl sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=12 ad=3.48 as=4.06 pd=3.48 ps=8.06
XTL4 tl vbpt vddl vddl sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=12 ad=3.48 as=4.06 pd=3.48 ps=8.06
vtl tl 0 1.3
vdl vddl 0 {vdd}
* replica of XPD (review M3): v2i_iout_* read one tail's V2I current, three times what
* they read with the first cut's 8/0.3 diode
XRP vrd vbpt vddl vddl sky130_fd_pr__pfet_01v8 w=24 l=0.3 nf=12 ad=3.48 as=4.06 pd=3.48 ps=8.06
vrp vrd vrd0 0
erp vrd0 0 vbpt 0 1
.ic v(xvco.op)=0.8 v(xvco.on)=0
.control
set num_threads=1
save ck vdd vdd#branch vrp#branch vdv#branch
setplot const
let vd = 0
let vlw = 0
let vmw = 0
let vhw = 0
let g1 = 0
let g2 = 0
let va = 0
let vb = 0
op
let const.vd = v(vdd)
setplot const
let vw = vector(3)
let vw[0] = 0.35*vd
let vw[1] = 0.48*vd
let vw[2] = 0.62*vd
let vlw = vw[0]
let vmw = vw[1]
let vhw = vw[2]
let fr = vector(96)
let pw = vector(96)
let nfail = 0
let kk = 0
while kk < 32
  let bit = kk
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
  let ii = 0
  while ii < 3
    let vc = vw[ii]
    alter vctr dc = $&vc
    let tstop = 19n
    tran 15p 19n 0 15p
    let ncr = 0
    let ckx = v(ck) gt 0.9
    let tw = time gt 6n
    let npt = length(ckx)
    let ncr = mean(ckx[1,npt-1]*(1 - ckx[0,npt-2])*tw[1,npt-1])*(npt - 1)
    if ncr < 3
      destroy all
      let tstop = 45n
      tran 15p 45n 0 15p
      let ckx = v(ck) gt 0.9
      let tw = time gt 6n
      let npt = length(ckx)
      let ncr = mean(ckx[1,npt-1]*(1 - ckx[0,npt-2])*tw[1,npt-1])*(npt - 1)
    end
    let ta = -1
    let tb = -1
    if ncr >= 3
      meas tran ta when v(ck)=0.9 rise=1 td=6n > /dev/null
      meas tran tb when v(ck)=0.9 rise=3 td=6n > /dev/null
      meas tran ia avg i(vdd) from=6n to=$&tstop > /dev/null
    end
    let idx = 3*kk + ii
    if ta > 0 and tb > ta
      let fr[idx] = 2/(tb - ta)/1e6
      let pw[idx] = -ia*vd*1e3
    else
      let fr[idx] = 0
      let nfail = nfail + 1
    end
    destroy all
    let ii = ii + 1
  end
  let kk = kk + 1
end
* band 0 at Vctr = 0 (the floor, review R9)
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
alter vctr dc = 0
tran 15p 45n 0 15p
let ckx = v(ck) gt 0.9
let tw = time gt 6n
let npt = length(ckx)
let ncr = mean(ckx[1,npt-1]*(1 - ckx[0,npt-2])*tw[1,npt-1])*(npt - 1)
let ta = -1
let tb = -1
if ncr >= 3
  meas tran ta when v(ck)=0.9 rise=1 td=6n > /dev/null
  meas tran tb when v(ck)=0.9 rise=3 td=6n > /dev/null
end
let f0v0 = 0
if ta > 0 and tb > ta
  let f0v0 = 2/(tb - ta)/1e6
  echo "f_b0_v0_mhz = $&f0v0"
else
  let nfail = nfail + 1
end
* per band figures
let kk = 0
let kmin = 1e9
let kmax = 0
let ovmin = 1e9
let stmax = 0
let s5last = -1
let sspan = 0
let best = 0
let bestd = 1e9
while kk < 32
  let fl = fr[3*kk]
  let fm = fr[3*kk+1]
  let fh = fr[3*kk+2]
  set kn = "$&kk"
  if fl > 0
    echo "f_b{$kn}_vl_mhz = $&fl"
  end
  if fm > 0
    echo "f_b{$kn}_vm_mhz = $&fm"
  end
  if fh > 0
    echo "f_b{$kn}_vh_mhz = $&fh"
  end
  if fl > 0 and fh > 0
    let kv = (fh - fl)/(vw[2] - vw[0])
    if kv < kmin
      let kmin = kv
    end
    if kv > kmax
      let kmax = kv
    end
  end
  if abs(fm - 775) < bestd
    let bestd = abs(fm - 775)
    let best = kk
  end
  if kk < 31
    let fl1 = fr[3*kk+3]
    let fh1 = fr[3*kk+5]
    let sp0 = fh - fl
    let sp1 = fh1 - fl1
    let spm = sp0
    if sp1 > sp0
      let spm = sp1
    end
    if fl > 0 and fh > 0 and fl1 > 0 and fh1 > 0
      let ov = 100*(fh - fl1)/spm
      if fl1 <= fl or fh1 <= fh
        let ov = -100
      end
      if ov < ovmin
        let ovmin = ov
      end
    end
    let ii = 0
    while ii < 3
      let st = 0
      if fr[3*kk+ii] > 0 and fr[3*kk+3+ii] > 0
        let st = 100*(fr[3*kk+3+ii] - fr[3*kk+ii])/fr[3*kk+ii]
      end
      if st > stmax
        let stmax = st
      end
      if st > 5
        let s5last = kk
      end
      if fr[3*kk+ii] > 0 and fr[3*kk+3+ii] > 0 and fl > 0 and fh > 0 and fl1 > 0 and fh1 > 0
        let ssp = (fr[3*kk+3+ii] - fr[3*kk+ii])/spm
        if ssp > sspan
          let sspan = ssp
        end
      end
      let ii = ii + 1
    end
  end
  let kk = kk + 1
end
let pbest = pw[3*best+1]
let fbest = fr[3*best+1]
echo "kvco_min_mhz_per_v = $&kmin"
echo "kvco_max_mhz_per_v = $&kmax"
echo "overlap_min_pct = $&ovmin"
echo "step_max_pct = $&stmax"
echo "step_over_5pct_last_band = $&s5last"
echo "step_span_max = $&sspan"
echo "band_775 = $&best"
echo "f_band_775_vm_mhz = $&fbest"
echo "power_mw = $&pbest"
echo "failed_points = $&nfail"
* ---- V2I alone
let g1 = vlw - 0.1
let g2 = vhw + 0.1
alter vctt dc = 0
option reltol=1e-6 abstol=1e-14
dc vctt 0 $&vd 0.01
let gm = deriv(i(vrp))*1e6
let io = i(vrp)*1e6
let pv = -i(vdv)*vd*1e3
meas dc gmx max gm from=$&g1 to=$&g2 > /dev/null
meas dc gmn min gm from=$&g1 to=$&g2 > /dev/null
meas dc iol find io at=$&vlw > /dev/null
meas dc ioh find io at=$&vhw > /dev/null
meas dc pvm find pv at=$&vmw > /dev/null
let gdev = 100*(gmx - gmn)/(gmx + gmn)
echo "v2i_gm_min_us = $&gmn"
echo "v2i_gm_max_us = $&gmx"
echo "v2i_gm_dev_pct = $&gdev"
echo "v2i_iout_vl_ua = $&iol"
echo "v2i_iout_vh_ua = $&ioh"
echo "v2i_power_mw = $&pvm"
let va = vmw
let vb = vmw + 0.02
alter @vctt[pwl] = [ 0 $&va 10n $&va 10.01n $&vb ]
tran 10p 40n 0 10p
meas tran ia0 find i(vrp) at=9.9n > /dev/null
meas tran ia1 find i(vrp) at=40n > /dev/null
let i90 = ia0 + 0.9*(ia1 - ia0)
let t90 = -1
meas tran t90 when i(vrp)=$&i90 td=10n > /dev/null
if t90 > 10n
  let t90ns = (t90 - 10.01n)*1e9
  echo "v2i_t90_ns = $&t90ns"
end
.endc
.end
