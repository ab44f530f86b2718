* caulkrail delay line

* band_cap_side is the low-band tuning size, the side in um of the square MIM band
* load on each stage. 9.0 um (162 fF) gives 2.3 ns at tt, and the delay grows by
* about 10 ps per fF of band load near there.
.subckt caulkrail_delay vdd vss band vbp vbn det fire band_cap_side=9.0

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

* band select: det straight through in the high band, where the chain has no
* time to spare, and the starved stages in the low band
XSh det band sel vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XShp det bandn sel vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSl s2 bandn sel vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSlp s2 band sel vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first inverter 1.5/5 puts its trip point near mid-rail, because stage 2 gives a
* ramp of up to 1 ns in the low band and an offset trip point skews the two edges
XMb1n b1 sel vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMb1p b1 sel vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* minimum firing period
* A new firing waits until about 9.8 ns (high band) or 19.5 ns (low band)
* after the last one started. The dump and restore of one firing can otherwise move the rail
* past threshold on their own and hold the loop in a 140 MHz relay oscillation
* after the load has gone quiet. A rising edge that comes early is held, not
* lost, and a firing in progress is never cut.
* latch: fire_int = nor(b1, hold), hold = nor(ready, fire_int)
XMl1a l1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl1b fint hold l1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl1c fint b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMl1d fint hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMl2a l2 ready vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl2b hold fint l2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl2c hold ready vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMl2d hold fint vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* start pulse, about 0.3 ns wide, on each rising edge of fire_int
XMd1n fd1 fint vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd1p fd1 fint vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2n fd2 fd1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd2p fd2 fd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd3n fd3 fd2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMd3p fd3 fd2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr1a startb fint vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr1b startb fd3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr1c startb fint r1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr1d r1 fd3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2n start startb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2p start startb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* period timer: a 10 uA copy of the reference charges 89 fF and the node's own
* 16 fF to the trip point of the ready inverter in 9.8 ns at tt (11.6 ns at
* ss_cold, 8.2 ns at ff_cold), the band gate adds 106 fF for 19.5 ns. 70 fF
* (8.1 ns at tt) let the relay oscillation back in at tt.
* The start pulse empties it (8 um nfet, 0.4 pC in about 0.1 ns)
XMtc tm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtr tm start vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCt tm vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7
XTtn tm bandn ct2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTtp tm band ct2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCt2 ct2 vss sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3
* the band gate is too slow to empty the band capacitor in the start pulse,
* so it has a reset of its own
XMtr2 ct2 start vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMq1n readyb tm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMq1p readyb tm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq2n ready readyb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMq2p ready readyb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer into the three drivers, about 200 fF of gates and wiring
XMo1n fintb fint vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo1p fintb fint vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMo2n fire fintb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMo2p fire fintb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
