zarin_cmp_lo and zarin_cmp_hi bench: trip points, hysteresis, offset, delay, ripple
* Ideal taps, and an ideal 20 uA sink on each pair's ib_cmp. The delay steps go 50 mV
* past the tap, 35 mV past the trip point at 30 mV of hysteresis; the ripple pair sits
* 15 mV inside with 20 mV, 2 ns spikes toward the threshold, and must not move.

vdd vdd 0 {vdd}
vvl vl 0 {0.35*vdd}
vvh vh 0 {0.62*vdd}

* ---- pair 1: ramps and steps
iref1 ib1 0 20u
vmlo vdd vddlo 0
vmhi vdd vddhi 0
xlo vddlo 0 vl vctrl ib1 lo zarin_cmp_lo
xhi vddhi 0 vctrh vh ib1 hi zarin_cmp_hi
* ramp down and up at 12 mV/us, then steps at 21 and 22.5 us
vctl vctrl 0 pwl(0 {0.35*vdd+0.06} 10u {0.35*vdd-0.06} 20u {0.35*vdd+0.06}
+ 20.01u {0.35*vdd+0.05} 21u {0.35*vdd+0.05} 21.0001u {0.35*vdd-0.05}
+ 22.5u {0.35*vdd-0.05} 22.5001u {0.35*vdd+0.05} 24u {0.35*vdd+0.05})
vcth vctrh 0 pwl(0 {0.62*vdd-0.06} 10u {0.62*vdd+0.06} 20u {0.62*vdd-0.06}
+ 20.01u {0.62*vdd-0.05} 21u {0.62*vdd-0.05} 21.0001u {0.62*vdd+0.05}
+ 22.5u {0.62*vdd+0.05} 22.5001u {0.62*vdd-0.05} 24u {0.62*vdd-0.05})

* ---- pair 2: ripple
iref2 ib2 0 20u
xlo2 vdd 0 vl vrl ib2 lo2 zarin_cmp_lo
xhi2 vdd 0 vrh vh ib2 hi2 zarin_cmp_hi
vrl0 vrl0 0 pwl(0 {0.35*vdd+0.1} 100n {0.35*vdd+0.015})
vrlp vrl vrl0 pulse(0 -0.02 200n 0.5n 0.5n 1n 40n)
vrh0 vrh0 0 pwl(0 {0.62*vdd-0.1} 100n {0.62*vdd-0.015})
vrhp vrh vrh0 pulse(0 0.02 200n 0.5n 0.5n 1n 40n)

.options method=trap reltol=1e-4

.control
set num_threads=1
* ---- run 2 first: ripple, 40 steps a spike
tran 0.05n 2.2u
meas tran vs2 find v(vdd) at=100n > /dev/null
let vth = 0.5*vs2
let n = length(time)
let bl = v(lo2) gt vth
let bh = v(hi2) gt vth
let tl = abs(bl[1,n-1] - bl[0,n-2])
let th = abs(bh[1,n-1] - bh[0,n-2])
let ripple_toggles = mean(tl)*length(tl) + mean(th)*length(th)
echo "ripple_toggles = $&ripple_toggles"
set rip = "$&ripple_toggles"
* ---- run 1: trip points, delays, power
tran 2n 24u
meas tran vsup find v(vdd) at=1u > /dev/null
let vth = 0.5*vsup
meas tran lo_trip_fall_v find v(vctrl) when v(lo)=$&vth rise=1 > /dev/null
meas tran lo_trip_rise_v find v(vctrl) when v(lo)=$&vth fall=1 > /dev/null
meas tran hi_trip_rise_v find v(vctrh) when v(hi)=$&vth rise=1 > /dev/null
meas tran hi_trip_fall_v find v(vctrh) when v(hi)=$&vth fall=1 > /dev/null
let lo_hyst_mv = 1e3*(lo_trip_rise_v - lo_trip_fall_v)
let hi_hyst_mv = 1e3*(hi_trip_rise_v - hi_trip_fall_v)
let lo_offset_mv = 1e3*((lo_trip_rise_v + lo_trip_fall_v)/2 - 0.35*vsup)
let hi_offset_mv = 1e3*((hi_trip_rise_v + hi_trip_fall_v)/2 - 0.62*vsup)
echo "lo_trip_fall_v = $&lo_trip_fall_v"
echo "lo_trip_rise_v = $&lo_trip_rise_v"
echo "lo_hyst_mv = $&lo_hyst_mv"
echo "lo_offset_mv = $&lo_offset_mv"
echo "hi_trip_rise_v = $&hi_trip_rise_v"
echo "hi_trip_fall_v = $&hi_trip_fall_v"
echo "hi_hyst_mv = $&hi_hyst_mv"
echo "hi_offset_mv = $&hi_offset_mv"
* delays
meas tran dlr when v(lo)=$&vth rise=2 > /dev/null
meas tran dlf when v(lo)=$&vth fall=2 > /dev/null
meas tran dhr when v(hi)=$&vth rise=2 > /dev/null
meas tran dhf when v(hi)=$&vth fall=2 > /dev/null
let lo_delay_rise_ns = 1e9*(dlr - 21u)
let lo_delay_fall_ns = 1e9*(dlf - 22.5u)
let hi_delay_rise_ns = 1e9*(dhr - 21u)
let hi_delay_fall_ns = 1e9*(dhf - 22.5u)
let delay_ns = vecmax(vector(4)*0 + lo_delay_rise_ns)
if lo_delay_fall_ns > delay_ns
  let delay_ns = lo_delay_fall_ns
end
if hi_delay_rise_ns > delay_ns
  let delay_ns = hi_delay_rise_ns
end
if hi_delay_fall_ns > delay_ns
  let delay_ns = hi_delay_fall_ns
end
echo "lo_delay_rise_ns = $&lo_delay_rise_ns"
echo "lo_delay_fall_ns = $&lo_delay_fall_ns"
echo "hi_delay_rise_ns = $&hi_delay_rise_ns"
echo "hi_delay_fall_ns = $&hi_delay_fall_ns"
echo "delay_ns = $&delay_ns"
* own power, outputs static
meas tran ilo avg i(vmlo) from=4u to=6u > /dev/null
meas tran ihi avg i(vmhi) from=4u to=6u > /dev/null
let lo_power_mw = 1e3*vsup*ilo
let hi_power_mw = 1e3*vsup*ihi
echo "lo_power_mw = $&lo_power_mw"
echo "hi_power_mw = $&hi_power_mw"
.endc
.end
