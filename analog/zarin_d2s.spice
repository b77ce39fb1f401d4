* zarin_d2s: the VCO's differential-to-CMOS converter. A PMOS pair, since the ring's
* outputs sit low (about 0..0.85 V); the 160 uA tail slews o fast enough for 1.1 x
* band 31, and the first inverter's P/N ratio sets the duty.
* ad/as/pd/ps: zarin_ring's rule (0.29 um strips).
.subckt zarin_d2s vdd vss inp inn ib_d2s out
XPB ib_d2s ib_d2s vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16  $ bias diode, 40 uA
XPT t ib_d2s vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3 nf=8 ad=2.32 as=2.9 pd=2.32 ps=6.9  $ tail, 160 uA
XPA m inp t t sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74  $ input pair, bulk = tail well
XPC o inn t t sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
XNA m m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=3.16  $ mirror load
XNC o m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=3.16
XI1N ob o vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58  $ first inverter: ratio sets the duty
XI1P ob o vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XI2N out ob vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=3.16  $ output inverter, drives about 25 fF
XI2P out ob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16
.ends zarin_d2s
