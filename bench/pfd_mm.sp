ZARIN phase-frequency detector skew, one detector (zarin_pfd) under mismatch
* REF and FB from one 25 MHz source with 80 ps edges (zero error), the detector
* driving a pump at N = 31, its real load. Skew at the fourth REF edge (122 ns), its
* edges counted from 110 ns: a sample may start with DN high at the operating point,
* which would shift a count from zero by one cycle. Five cycles.
.options method=trap reltol=1e-4
vdd vdd 0 {vdd}
vh hi 0 {vdd}
vr r0 0 pulse(0 {vdd} 2n 80p 80p {20n-80p} 40n)
x0 vdd 0 r0 r0 up upb dn dnb ul dl zarin_pfd
xc vdd 0 hi up upb dn dnb hi hi hi hi hi iu ia vcp zarin_cp
vcp vcp 0 {0.48*vdd}
iu iu 0 3u
ia ia 0 10u
.control
set num_threads=1
* skew at reltol 1e-4: -5.1 ps at a 1 ns step limit, -5.2 at 20 ps, -5.4 at 5 ps (tt);
* at the default reltol it read -2.6 ps at 1 ns and -19.5 at 100 ps
tran 20p 170n 0 1n
let vs = v(vdd)[0]
let vh = vs/2
meas tran tur when v(up)=$&vh rise=1 td=110n > /dev/null
meas tran tuf when v(up)=$&vh fall=1 td=110n > /dev/null
meas tran tdr when v(dn)=$&vh rise=1 td=110n > /dev/null
meas tran tdf when v(dn)=$&vh fall=1 td=110n > /dev/null
meas tran tubf when v(upb)=$&vh fall=1 td=110n > /dev/null
meas tran tdbf when v(dnb)=$&vh fall=1 td=110n > /dev/null
* each edge within 2 ns after the REF edge, else no figure (a misread crossing)
let ok = (tur gt 121.9n) * (tur lt 124n) * (tdr gt 121.9n) * (tdr lt 124n)
let ok = ok * (tuf gt tur) * (tuf lt 124n) * (tdf gt tdr) * (tdf lt 124n)
let ok = ok * (tubf gt 121.9n) * (tubf lt 124n) * (tdbf gt 121.9n) * (tdbf lt 124n)
if ok = 0
  echo "pfd_mm: an edge lies outside 121.9 to 124 ns"
  quit 1
end
let rst = (tuf - tur)*1e12
let rstd = (tdf - tdr)*1e12
let sk = (tdr - tur)*1e12
let skb = (tdbf - tubf)*1e12
let wd = ((tuf - tur) - (tdf - tdr))*1e12
echo "reset_ps = $&rst"
echo "reset_dn_ps = $&rstd"
echo "skew_ps = $&sk"
echo "skew_b_ps = $&skb"
echo "width_diff_ps = $&wd"
.endc
.end
