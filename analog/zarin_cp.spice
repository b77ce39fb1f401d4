* zarin_cp: current-steering charge pump, N x Iu, its dummy branch held at vctr by a
* replica amplifier. Every leg is m unit devices, the same instance as its reference, so
* the kit's width-dependent terms cancel (doc/failures/cp-width-scaled-legs.md). Unit
* source 12/4 and sink 6/4, three and four times the area of 8/2 and 3/2, and the NMOS
* reference 16 units at 16 Iu: up-down match under mismatch (row pump_match) 8.78 ->
* 1.65 % at 3sigma (failure note: up-down match under mismatch). Both
* mirrors are cascoded; up and down stay within 1 % of each other for vctr from about
* 0.35 V to vdd - 0.45 V at tt.
* ad/as/pd/ps: nf strips of 0.29 um, drain ceil(nf/2), source floor(nf/2)+1;
* ad = nd 0.29 w/nf, pd = nd 2 (w/nf + 0.29).
.subckt zarin_cp vdd vss en up upb dn dnb n0 n1 n2 n3 n4 iu ib_amp vctr
* enable
XMe1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ enb for the pull-downs
XMe1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMe2p eni enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMe2n eni enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* unit reference: XMP0's own spread moves up and down alike; XMP1 and XMNr are the
* down side's alone, so each is 16 units, as many as the 16-unit leg
XMP0 iu iu vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ unit source 12/4, 3 x the area of 8/2: gm/Id 10.4 /V against 11.6, so half the current spread; L = 4 for output resistance; Vsg ~ 1.18 V at 3 uA
XMP1 p1 iu vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=16 mult=16  $ 16 unit copies: 16 Iu into the NMOS reference, at a quarter of one unit's spread
XMP1c vbn vpc p1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=16 mult=16  $ cascoded like every output leg, so the copies see their Vsd; 16 as XMP1
XMNr nr1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 m=16 mult=16  $ NMOS reference, 16 unit sinks 6/4 (4 x the area of 3/2 at the same W/L: half the spread): gate from the cascode drain (low-voltage cascode)
XMNrc vbn vnc nr1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16  $ holds nr1 at the drain voltage of every NMOS output leg; 16 as XMNr
* cascode bias: both diodes at 4 Iu, so that vnc and vpc return within about 50 ns of en;
* the vpc branch has its own diode vbd: fed from vbn, the two branches held each other
* off after en rose (doc/failures/cp-no-start-after-enable.md)
XMP2 vnc iu vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=4 mult=4  $ 4 Iu into the vnc diode
XMNbc vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ vnc = Vgs at W/L 1/2 against the cascode's 6: Vds(sink) ~ 0.11 V at tt
XMP3 vbd iu vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ Iu into the vbd diode
XMNd vbd vbd vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ the unit sink as a diode: vbd = vbn at Iu
XMN2 nr2 vbd vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 m=4 mult=4  $ 4 Iu out of the vpc diode
XMN2c vpc vnc nr2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4
XMPbc vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4  $ vpc = vdd - Vsg at W/L 1 against the cascode's 16: Vsd(source) ~ 0.23 V at tt
* en low: cascodes off, the mirror gates kept biased (no charge onto iu or vbn at en)
XMNoff2 vnc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ en low: NMOS cascodes off
XMPoff1 vpc eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ en low: PMOS cascodes off
* binary legs
XMb0pa onb0 n0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ bit 0 on = n0 (en acts on the cascodes and the amplifier)
XMb0na onb0 n0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb0ip on0 onb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb0in on0 onb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgp0n iu on0 gp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on: source gate to the iu diode
XMgp0p iu onb0 gp0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPu0 gp0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ off: source gate to vdd
XMgn0n vbn on0 gn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on: sink gate to vbn
XMgn0p vbn onb0 gn0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNd0 gn0 onb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: sink gate to vss
XMPs0 ps0 gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ 1 x unit source
XMPc0 pc vpc ps0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 1 x unit cascode
XMNs0 ns0 gn0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16  $ 1 x unit sink
XMNc0 nc vnc ns0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 1 x unit cascode
XMb1pa onb1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ bit 1 on = n1 (en acts on the cascodes and the amplifier)
XMb1na onb1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb1ip on1 onb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb1in on1 onb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgp1n iu on1 gp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on: source gate to the iu diode
XMgp1p iu onb1 gp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPu1 gp1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ off: source gate to vdd
XMgn1n vbn on1 gn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on: sink gate to vbn
XMgn1p vbn onb1 gn1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNd1 gn1 onb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: sink gate to vss
XMPs1 ps1 gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=2 mult=2  $ 2 x unit source
XMPc1 pc vpc ps1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=2 mult=2  $ 2 x unit cascode
XMNs1 ns1 gn1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 m=2 mult=2  $ 2 x unit sink
XMNc1 nc vnc ns1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2  $ 2 x unit cascode
XMb2pa onb2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ bit 2 on = n2 (en acts on the cascodes and the amplifier)
XMb2na onb2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb2ip on2 onb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb2in on2 onb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgp2n iu on2 gp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on: source gate to the iu diode
XMgp2p iu onb2 gp2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPu2 gp2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ off: source gate to vdd
XMgn2n vbn on2 gn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on: sink gate to vbn
XMgn2p vbn onb2 gn2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNd2 gn2 onb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: sink gate to vss
XMPs2 ps2 gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=4 mult=4  $ 4 x unit source
XMPc2 pc vpc ps2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=4 mult=4  $ 4 x unit cascode
XMNs2 ns2 gn2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 m=4 mult=4  $ 4 x unit sink
XMNc2 nc vnc ns2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=4 mult=4  $ 4 x unit cascode
XMb3pa onb3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ bit 3 on = n3 (en acts on the cascodes and the amplifier)
XMb3na onb3 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb3ip on3 onb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb3in on3 onb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgp3n iu on3 gp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on: source gate to the iu diode
XMgp3p iu onb3 gp3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPu3 gp3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ off: source gate to vdd
XMgn3n vbn on3 gn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on: sink gate to vbn
XMgn3p vbn onb3 gn3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNd3 gn3 onb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: sink gate to vss
XMPs3 ps3 gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=8 mult=8  $ 8 x unit source
XMPc3 pc vpc ps3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=8 mult=8  $ 8 x unit cascode
XMNs3 ns3 gn3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 m=8 mult=8  $ 8 x unit sink
XMNc3 nc vnc ns3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8 mult=8  $ 8 x unit cascode
XMb4pa onb4 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ bit 4 on = n4 (en acts on the cascodes and the amplifier)
XMb4na onb4 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb4ip on4 onb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb4in on4 onb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgp4n iu on4 gp4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on: source gate to the iu diode
XMgp4p iu onb4 gp4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPu4 gp4 on4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ off: source gate to vdd
XMgn4n vbn on4 gn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on: sink gate to vbn
XMgn4p vbn onb4 gn4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNd4 gn4 onb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: sink gate to vss
XMPs4 ps4 gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 m=16 mult=16  $ 16 x unit source
XMPc4 pc vpc ps4 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=16 mult=16  $ 16 x unit cascode
XMNs4 ns4 gn4 vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 m=16 mult=16  $ 16 x unit sink
XMNc4 nc vnc ns4 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=16 mult=16  $ 16 x unit cascode
* steering
XMSu vctr upb pc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ on while up is high; W = 4: pc sits ~0.3 V above vctr at 90 uA
XMSud dum up pc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ on while up is low
XMSd vctr dn nc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ on while dn is high; W = 1 (W = 2 gave -2.6 fC a cycle at lock, W = 1 -1.6 fC): nc ~0.3 V below vctr
XMSdd dum dnb nc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ on while dn is low
* replica amplifier: NMOS pair for vctr above ~0.75 V, PMOS pair below ~0.9 V at ss,
* -40 C (doc/failures/cp-replica-cold.md); each PMOS input drains into its own NMOS
* diode, whose copies sink from the NMOS pair's drains, so both pairs drive the one
* PMOS load and output o1; the 140 uA sink lets it source or sink N x Iu
XMA0 ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA sunk by the bias
XMgan ib_amp eni vga vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ en: amplifier bias on
XMgap ib_amp enb vga vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAoff vga eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ en low: amplifier bias to vdd
XMAc vgn vga vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA copy into the NMOS bias diode
XMAd vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ NMOS bias diode, W/L 8: small Vdsat for the tail
XMAoff3 vgn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ en low: tail and sink off
XMAt tail vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail 10 uA
XMAi1 o1d dum tail tail sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ inverting input (feedback); body at source
XMAi2 o1 vctr tail tail sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ non-inverting input
XMAl1 o1d o1d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ load, lvt: Vsg 0.84 V at 5 uA at ss, -40 C (1.28 V standard), so the pair's drains stay above its tail at vctr = VH + 0.1
XMAl2 o1 o1d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAtp ptail vga vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS pair tail 10 uA
XMAj1 o1pd dum ptail ptail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ PMOS pair, lvt: Vsg 0.63 V at 5 uA at ss, -40 C (1.11 V standard) leaves its tail 0.19 V at vctr 0.9 V; inverting input
XMAj2 o2pd vctr ptail ptail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ non-inverting input
XMAm1 o1pd o1pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ PMOS pair's diodes, 5 uA: its drains sit at one Vgs, below its tail
XMAm2 o1 o1pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAm3 o2pd o2pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAm4 o1d o2pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAe aos enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ en low: output off; standard at L = 0.5, so the lvt output's leakage does not lift dum; 35 mV at 140 uA
XMAo dum o1 aos vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=1 nf=28 ad=16.24 as=17.4 pd=120.12 ps=128.7  $ 28 x load, lvt like it: o1 sits at o1d at 140 uA with one pair on
XMAn dum vgn vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64  $ 14 x tail: 140 uA sink, above the largest N x Iu = 93 uA
XMAoff2 o1 eni vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ en low: output stage off
XCc o1 cz sky130_fd_pr__cap_mim_m3_1 w=17 l=17  $ Miller cap ~0.58 pF: GBW ~ gm1/Cc
XRz cz dum vss sky130_fd_pr__res_high_po w=0.35 l=1.0  $ nulling resistor, ~1.7 kohm
.ends zarin_cp
