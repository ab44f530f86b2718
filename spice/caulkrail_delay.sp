* caulkrail delay line

* band_cap_side is the low-band tuning size, the side in um of the square MIM band
* load on each stage. 9.7 um (188 fF) gives 2.3 ns at tt, and the delay grows by
* about 10 ps per fF of band load near there.
.subckt caulkrail_delay vdd vss band vbp vbn det fire band_cap_side=9.7

* band inverse for the load switches, static
XMbn bandn band vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp bandn band vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* starved stage 1
* header and footer are 15 copies of the bias's own diodes (pfet W=4 L=1 and nfet
* W=2 L=1 at 10 uA), so each edge is driven by about 150 uA at every corner
XMh1 h1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* inner pfet 6/0.35: wide enough to pass 150 uA, and sets the switching point so that
* rising and falling delays match within 8 % from ss_cold to ff_cold
XMp1 s1 det h1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* inner nfet 2/0.15: several times stronger than the footer, so the footer sets the current
XMn1 s1 det f1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMf1 f1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band load 1
* lvt gate 2/0.15 with 4/0.35: 1.9 kohm or less over the swing at tt (6 kohm at
* ss_cold near mid-rail), and only its junctions load the stage in the high band
XTn1 s1 bandn c1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTp1 s1 band c1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bottom plate on vss, so it never moves
XC1 c1 vss sky130_fd_pr__cap_mim_m3_1 w={band_cap_side} l={band_cap_side}

* starved stage 2, same sizes as stage 1
XMh2 h2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2 s2 s1 h2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMn2 s2 s1 f2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMf2 f2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band load 2
XTn2 s2 bandn c2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTp2 s2 band c2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2 c2 vss sky130_fd_pr__cap_mim_m3_1 w={band_cap_side} l={band_cap_side}

* output buffer
* first inverter 1.5/5 puts its trip point near mid-rail, because stage 2 gives a
* ramp of up to 1 ns in the low band and an offset trip point skews the two edges
XMb1n b1 s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMb1p b1 s2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
* second inverter 3/8: 55 fF of driver inputs and wiring in about 70 ps at tt
XMb2n fire b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb2p fire b1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
