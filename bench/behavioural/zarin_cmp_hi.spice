* Behavioural stand-in for zarin_cmp_hi: out = vdd when v(inp) > v(inn).
.subckt zarin_cmp_hi vdd vss inp inn ib_cmp out
bo out vss v = v(vdd,vss) * 0.5 * (1 + tanh(500*v(inp,inn)))
rb vdd ib_cmp 10k
.ends zarin_cmp_hi
