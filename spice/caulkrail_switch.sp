* caulkrail restack switch
.subckt caulkrail_switch vdd vss a b sn sp pn pp hn hp

* joining gate TG_m, a to b
* lvt nfet carries the dump near mid-rail, 16 x 10 um gives 68 ohm with the pfet at vdd/2, ss_cold
* and settles 97% of the dump in 5 ns there
XMsn a sn b vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58
* lvt pfet at its 0.35 um minimum covers the upper half, where the gate's worst is 285 ohm (0.57 vdd, ss_cold)
XMsp a sp b vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58

* soft restore P, about 100 ohm near the rails (scaled from 10 um devices)
* 8 um gives 98 ohm at tt, 151 ohm at ss_hot
XMpn a pn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 32 um gives 104 ohm at tt, 133 ohm at ss_cold
XMpp b pp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* hold H, about 5 ohm near the rails (scaled from 10 um devices)
* 160 um gives 4.9 ohm at tt, 7.6 ohm at ss_hot
XMhn a hn vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58
* 640 um gives 5.2 ohm at tt, 6.7 ohm at ss_cold
XMhp b hp vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=0.15 nf=64 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
.ends
