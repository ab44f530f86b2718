* caulkrail restack switch
.subckt caulkrail_switch vdd vss a b sn sp pn pp hn hp

* joining gate TG_m, a to b
* lvt nfet carries the dump near mid-rail, 16 x 10 um gives 68 ohm with the pfet at vdd/2, ss_cold
* and settles 97% of the dump in 5 ns there
XMsn a sn b vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58
* lvt pfet at its 0.35 um minimum covers the upper half, where the gate's worst is 285 ohm (0.57 vdd, ss_cold)
XMsp a sp b vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58

* soft restore P, about 50 ohm near the rails
* 16 um gives 49 ohm at tt, 76 ohm at ss_hot. The nfet saturates at about
* 8 mA with 1 V across it, so the restore is slower than the resistance
* suggests. 100 ohm left the pair half restored at each high-band firing,
* and 30 ohm or less let the loop fire on alternate cycles
XMpn a pn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 64 um gives 52 ohm at tt, 67 ohm at ss_cold
XMpp b pp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58

* hold H, about 5 ohm near the rails (scaled from 10 um devices)
* 160 um gives 4.9 ohm at tt, 7.6 ohm at ss_hot
XMhn a hn vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58
* 640 um gives 5.2 ohm at tt, 6.7 ohm at ss_cold
XMhp b hp vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=0.15 nf=64 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
.ends
