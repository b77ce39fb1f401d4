* Behavioural stand-in for zarin_lpf: ideal R, C, Cx of the loop plan.
.subckt zarin_lpf vctr vc vss
r1 vctr vc 16k
c1 vc vss 45p
cx vctr vss 3p
.ends zarin_lpf
