* Behavioural stand-in for zarin_mmd: an XSPICE divide-by-n counter. The ratio
* is the parameter n (31 for the loop bench); p0..p3 and rst are not read.
.subckt zarin_mmd vdd vss fin p0 p1 p2 p3 rst fo n=31
.model mmd_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model mmd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.model mmd_div d_fdiv(div_factor={n} high_cycles={floor(n/2)} i_count=0 rise_delay=100p fall_delay=100p)
aadc [fin] [f] mmd_adc
adiv f o mmd_div
adac [o] [fo] mmd_dac
.ends zarin_mmd
