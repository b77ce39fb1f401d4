* Behavioural stand-in for zarin_pfd (XSPICE digital): t_rst 0.6 ns and tau 2.6 ns, a
* lock window of 2.0 ns; levels 0 / 1.8 V, tt only.
.subckt zarin_pfd vdd vss ref fb up upb dn dnb up_late dn_late
.model pfd_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
.model pfd_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model pfd_rst d_and(rise_delay=0.6n fall_delay=10p)
.model pfd_tau d_buffer(rise_delay=2.6n fall_delay=2.6n)
aadc [ref fb vdd vss] [r f one zero] pfd_adc
aup one r zero rst u ub pfd_dff
adn one f zero rst d db pfd_dff
arst [u d] rst pfd_rst
artau r rt pfd_tau
aftau f ft pfd_tau
aul u rt zero zero ul ulb pfd_dff
adl d ft zero zero dl dlb pfd_dff
adac [u ub d db ul dl] [up upb dn dnb up_late dn_late] pfd_dac
.ends zarin_pfd
