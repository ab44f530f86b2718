* caulkrail restack driver
.subckt caulkrail_driver vdd vss fire en ph sn sp pn pp hn hp

* enable latch, transparent while fire and sn are low
* minimum static CMOS throughout, so no idle current
XMo1 o1 fire vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2 open sn o1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3 open fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo4 open sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo5 openb open vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo6 openb open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl1 l1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMl2 enlb openb l1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMl3 enlb open l2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMl4 l2 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper, L = 0.5 so the open latch always overrides it
XMk1 k1 enl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2 enlb open k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk3 enlb openb k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk4 k2 enl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* latched enable, drives the first-stage gates (about 50 fF)
XMe1 enl enlb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMe2 enl enlb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first stage, S request gob = nand(fire, enl)
* 6 um series nfets pull gob down into go (20 um) at a fanout near 4
XMg1 gob fire vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMg2 gob enl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMg3 gob fire g1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMg4 g1 enl vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* first stage, P and H allowed, ph1 = not(fire.enl + sn)
* 20 um series nfets turn ph1 off fast into 150 fF (the hp pull-up, pp, ph1b, the delay RC)
* the sn nfet holds P and H off until the joining gate is off, so restore waits for S
XMa1 ph1 fire a1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMa2 a1 enl vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMa3 ph1 sn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMa4 a2 fire vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa5 a2 enl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa6 ph1 sn a2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* phase copy of the ring from the detector, ph high while the lagged ring is
* below its mean; P waits while it is high, so the restore draws its charge on
* the rising half and around the crest. phn is its local inverse for pp
XMi1 phn ph vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2 phn ph vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* first-stage copy on the P nfet gate (15 fF), so pn falls one gate after fire,
* pn = not(fire.enl + sn + ph); the pull-up's pfets are 3 um (2 um before the
* phase input), to keep its strength with a third device in series
XMb1 pn fire b1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb2 b1 enl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb3 pn sn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb7 pn ph vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb4 b2 fire vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb5 b2 enl vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb6 b3 sn b2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb8 pn ph b3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* second stage
* go and ph1b, 4:1 pull-up, feed the S request and the H nfet gate
XMc1 go gob vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMc2 go gob vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc3 ph1b ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMc4 ph1b ph1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* P pfet gate pp = nand(ph1, phn), 16 um pull-ups turn P off fast on either
* input, 4 um series pull-downs (2 um alone before the phase input) turn it on slowly
XMc5 pp ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMc11 pp phn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMc6 pp ph1 c2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc12 c2 phn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* H pfet gate hp = nand(ph1, dd), 1.1 pF
* 96 um pull-up turns H off in about 100 ps at tt, 8 um series pull-down turns it on in about 1 ns
XMc7 hp ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=8 ad=27.84 as=27.84 pd=192.58 ps=192.58
XMc8 hp dd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc9 hp ph1 c1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc10 c1 dd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* third stage
* H nfet gate hn = nor(ph1b, db), 0.3 pF
* 16 um pull-down turns H off fast, 8 um series pull-up turns it on in 1 to 1.5 ns
XMd1 hn ph1b vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMd2 hn db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd3 hn ph1b d1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMd4 d1 db vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* TG pfet gate sp = nand(go, hp, pp), 0.25 pF, so S waits for both P and H pfet gates
* 30 um per series nfet gives a 10 um effective pull-down
* the hp and pp pull-ups are wide to hold sp high until those gates are well up, which raises the sense threshold
XMd5 sp go vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMd13 sp hp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMd14 sp pp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMd6 sp hp d2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMd7 d2 pp d3 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMd8 d3 go vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
* S request for the nfet side, s1b = nand(go, ph1b), drives the 160 um sn pull-up
XMd9 s1b go vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd10 s1b ph1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd11 s1b go d4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMd12 d4 ph1b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fourth stage, TG nfet gate sn = nor(s1b, hn), 0.3 pF, so S waits for the H nfet gate
* 80 um series pfets give a 40 um effective pull-up, the 40 um hn nfet holds sn low until hn is well down
XMf1 f1 s1b vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMf2 sn hn f1 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMf3 sn s1b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMf4 sn hn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* H turn-on delay, about 41 ns at tt
* H must wait longer than a low-band period (24.5 ns) at ff_cold, so that a
* pair firing every cycle restores through P alone and H never makes a step
* inside the ring. 130 um of res_high_po (135 kohm at tt) in five segments
* into 0.4 pF of MIM gives about 41 ns from fire to hp at tt and 28 ns at ff_cold.
* The ph1b nfet empties d at once, so each firing restarts the delay
XRd1 ph1 d1r vss sky130_fd_pr__res_high_po_0p35 l=26
XRd2 d1r d2r vss sky130_fd_pr__res_high_po_0p35 l=26
XRd3 d2r d3r vss sky130_fd_pr__res_high_po_0p35 l=26
XRd4 d3r d4r vss sky130_fd_pr__res_high_po_0p35 l=26
XRd5 d4r d vss sky130_fd_pr__res_high_po_0p35 l=26
XCd d vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XMr1 d ph1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2 db d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr3 db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr4 dd db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr5 dd db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
