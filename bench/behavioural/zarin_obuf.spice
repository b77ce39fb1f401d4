* Behavioural stand-in for zarin_obuf: an ideal buffer with 50 ohm output.
.subckt zarin_obuf vdd vss in out
bo o vss v = v(in,vss)
ro o out 50
.ends zarin_obuf
