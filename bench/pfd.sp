ZARIN phase-frequency detector bench (zarin_pfd)
* 25 MHz inputs, 80 ps edges. The zero-error instance drives a pump at N = 31, its real
* load (q_net_fc: net charge a cycle into vctr, positive in); the others drive 20 fF. The
* short tests stop after six cycles, so that the window ramps run alone; their lead grows
* 30 ps a cycle from 1.3 ns, so each window is known to within 30 ps.
.options method=trap
.param tp=40n dl=30p d0=1.3n
vdd vdd 0 {vdd}
vh hi 0 {vdd}
* zero error
vr0 r0 0 pwl(0 0 2000p 0 2080p {vdd} 22000p {vdd} 22080p 0 42000p 0 42080p {vdd} 62000p {vdd} 62080p 0 82000p 0 82080p {vdd} 102000p {vdd} 102080p 0 122000p 0 122080p {vdd} 142000p {vdd} 142080p 0 162000p 0 162080p {vdd} 182000p {vdd} 182080p 0 202000p 0 202080p {vdd} 222000p {vdd} 222080p 0)
vmp vdd vddp 0
x0 vddp 0 r0 r0 up upb dn dnb ul dl zarin_pfd
xc vdd 0 hi up upb dn dnb hi hi hi hi hi iu ia vcp zarin_cp
vcp vcp 0 {0.48*vdd}
iu iu 0 3u
ia ia 0 10u
* small errors: REF leads by 10, 30, 100 ps
vf10 f10 0 pwl(0 0 2010p 0 2090p {vdd} 22010p {vdd} 22090p 0 42010p 0 42090p {vdd} 62010p {vdd} 62090p 0 82010p 0 82090p {vdd} 102010p {vdd} 102090p 0 122010p 0 122090p {vdd} 142010p {vdd} 142090p 0 162010p 0 162090p {vdd} 182010p {vdd} 182090p 0 202010p 0 202090p {vdd} 222010p {vdd} 222090p 0)
vf30 f30 0 pwl(0 0 2030p 0 2110p {vdd} 22030p {vdd} 22110p 0 42030p 0 42110p {vdd} 62030p {vdd} 62110p 0 82030p 0 82110p {vdd} 102030p {vdd} 102110p 0 122030p 0 122110p {vdd} 142030p {vdd} 142110p 0 162030p 0 162110p {vdd} 182030p {vdd} 182110p 0 202030p 0 202110p {vdd} 222030p {vdd} 222110p 0)
vf100 f100 0 pwl(0 0 2100p 0 2180p {vdd} 22100p {vdd} 22180p 0 42100p 0 42180p {vdd} 62100p {vdd} 62180p 0 82100p 0 82180p {vdd} 102100p {vdd} 102180p 0 122100p 0 122180p {vdd} 142100p {vdd} 142180p 0 162100p 0 162180p {vdd} 182100p {vdd} 182180p 0 202100p 0 202180p {vdd} 222100p {vdd} 222180p 0)
x10 vdd 0 r0 f10 u10 ub10 d10 db10 ul10 dl10 zarin_pfd
x30 vdd 0 r0 f30 u30 ub30 d30 db30 ul30 dl30 zarin_pfd
x100 vdd 0 r0 f100 u100 ub100 d100 db100 ul100 dl100 zarin_pfd
cu10 u10 0 20f
cd10 d10 0 20f
cu30 u30 0 20f
cd30 d30 0 20f
cu100 u100 0 20f
cd100 d100 0 20f
* lock window: REF leads (xa) and FB leads (xb) by d0 + k dl in cycle k
vr ref 0 pulse(0 {vdd} 2n 80p 80p {tp/2-80p} {tp})
vfa fa 0 pulse(0 {vdd} {2n+d0} 80p 80p {tp/2-80p} {tp+dl})
xa vdd 0 ref fa upa upba dna dnba ula dla zarin_pfd
vrb rb 0 pulse(0 {vdd} {2n+d0} 80p 80p {tp/2-80p} {tp+dl})
xb vdd 0 rb ref upb2 upbb dnb2 dnbb ulb dlb zarin_pfd
.control
set num_threads=1
tran 20p 3.1u 0 1n
let vs = v(vdd)[0]
let vh = vs/2
* zero error, fourth REF edge
meas tran tur when v(up)=$&vh rise=4 > /dev/null
meas tran tuf when v(up)=$&vh fall=4 > /dev/null
meas tran tdr when v(dn)=$&vh rise=4 > /dev/null
meas tran tdf when v(dn)=$&vh fall=4 > /dev/null
meas tran tubf when v(upb)=$&vh fall=4 > /dev/null
meas tran tdbf when v(dnb)=$&vh fall=4 > /dev/null
let rst = (tuf - tur)*1e12
let rstd = (tdf - tdr)*1e12
let sk = (tdr - tur)*1e12
let skb = (tdbf - tubf)*1e12
let uub = (tubf - tur)*1e12
let ddb = (tdbf - tdr)*1e12
echo "reset_ps = $&rst"
echo "reset_dn_ps = $&rstd"
echo "skew_ps = $&sk"
echo "skew_b_ps = $&skb"
echo "up_upb_ps = $&uub"
echo "dn_dnb_ps = $&ddb"
meas tran ip avg i(vmp) from=82n to=162n > /dev/null
let pw = ip*vs*1e3
echo "pfd_power_mw = $&pw"
meas tran qc integ i(vcp) from=81n to=201n > /dev/null
let qn = qc/3*1e15
echo "q_net_fc = $&qn"
let de = abs(v(xc.dum) - v(vcp))
meas tran dem max de from=81n to=121n > /dev/null
let dmv = dem*1e3
echo "dum_err_mv = $&dmv"
* dead zone: UP minus DN width, fourth cycle
meas tran a1 when v(u10)=$&vh rise=4 > /dev/null
meas tran a2 when v(u10)=$&vh fall=4 > /dev/null
meas tran a3 when v(d10)=$&vh rise=4 > /dev/null
meas tran a4 when v(d10)=$&vh fall=4 > /dev/null
let n10 = ((a2 - a1) - (a4 - a3))*1e12
echo "net_e10_ps = $&n10"
meas tran b1 when v(u30)=$&vh rise=4 > /dev/null
meas tran b2 when v(u30)=$&vh fall=4 > /dev/null
meas tran b3 when v(d30)=$&vh rise=4 > /dev/null
meas tran b4 when v(d30)=$&vh fall=4 > /dev/null
let n30 = ((b2 - b1) - (b4 - b3))*1e12
echo "net_e30_ps = $&n30"
meas tran c1 when v(u100)=$&vh rise=4 > /dev/null
meas tran c2 when v(u100)=$&vh fall=4 > /dev/null
meas tran c3 when v(d100)=$&vh rise=4 > /dev/null
meas tran c4 when v(d100)=$&vh fall=4 > /dev/null
let n100 = ((c2 - c1) - (c4 - c3))*1e12
echo "net_e100_ps = $&n100"
* windows: a sampler's last rise is the first cycle past it
let twu = -1
let twd = -1
meas tran twu when v(ula)=$&vh rise=last > /dev/null
meas tran twd when v(dlb)=$&vh rise=last > /dev/null
if twu > 0
  let ku = floor((twu - 2n)/40n)
  let wu = 1.3 + ku*0.03
  echo "window_up_ns = $&wu"
end
if twd > 0
  let kd = floor((twd - 2n)/40n)
  let wd = 1.3 + kd*0.03
  echo "window_dn_ns = $&wd"
end
.endc
.end
