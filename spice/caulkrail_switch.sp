* caulkrail restack switch
.subckt caulkrail_switch vdd vss a b sn sp pn pp hn hp rtrim0 rtrim1 band fl

* joining gate TG_m, a to b
* lvt nfet carries the dump near mid-rail, 16 x 10 um gives 68 ohm with the pfet at vdd/2, ss_cold
* and settles 97% of the dump in 5 ns there
XMsn a sn b vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58
* lvt pfet at its 0.35 um minimum covers the upper half, where the gate's worst is 285 ohm (0.57 vdd, ss_cold)
XMsp a sp b vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58

* soft restore P, trimmed per process corner
* The loop wants the restore's time constant R_P·C_d near 5 ns at every corner:
* shorter, the restore's own droop makes an early trough; longer, the pair is
* part-full at the next dump. Poly and MIM move together over corners, so a
* fixed resistor spreads it 0.76 to 1.28 times, and rtrim picks one of four
* resistances for each process corner: 132, 103, 85 and 71 ohm at tt (equal
* conductance steps, 1/461 ohm for bit 0 and twice that for bit 1). Each path is
* res_generic_po in series with its devices. The P devices share the 48 um
* (nfet) and 160 um (pfet) of one restore device, so the driver sees the same gate.
* a's paths and H end on the pair's floor node fl, which the sink holds at vss
* in the low band and at the supply less about 1.6 V while the pair fires in
* the high band
* base path, 108 ohm of poly and 24 ohm of device at tt
XRpa a ra sky130_fd_pr__res_generic_po w=20 l=44.8
XMpn ra pn fl vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
XRpb rb b sky130_fd_pr__res_generic_po w=20 l=44.8
XMpp rb pp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=200.6 ps=200.6
* high band bypass across each base path's poly, 105 ohm of poly and 20 ohm of
* switch, which takes the base path to 82 ohm there (two code steps stronger).
* Poly carries most of it, so the step holds over supply and temperature. It
* loads neither P gate line, where a third select path slowed P's edges and
* cost the low band 0.3 dB at ff, 1.98 V, 125 C
XRpax a rax sky130_fd_pr__res_generic_po w=10 l=21.9
XMsha rax band ra vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMshb rb bandb rbx vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58
XRpbx rbx b sky130_fd_pr__res_generic_po w=10 l=21.9
* bit 0, 461 ohm: 281 ohm of poly, 120 ohm of P device, 60 ohm of select
XRpa0 a ra0 sky130_fd_pr__res_generic_po w=2 l=11.7
XMpn0 ra0 pn qa0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMqa0 qa0 rtrim0 fl vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRpb0 rb0 b sky130_fd_pr__res_generic_po w=2 l=11.7
XMpp0 rb0 pp qb0 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMqb0 qb0 rtrim0n vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* bit 1, 231 ohm: 141 ohm of poly, 60 ohm of P device, 30 ohm of select
XRpa1 a ra1 sky130_fd_pr__res_generic_po w=4 l=11.7
XMpn1 ra1 pn qa1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMqa1 qa1 rtrim1 fl vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRpb1 rb1 b sky130_fd_pr__res_generic_po w=4 l=11.7
XMpp1 rb1 pp qb1 vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMqb1 qb1 rtrim1n vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=23.2 as=23.2 pd=160.6 ps=160.6
* trim and band inverses for the pfet selects, static
XMi0n rtrim0n rtrim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi0p rtrim0n rtrim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1n rtrim1n rtrim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi1p rtrim1n rtrim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbn bandb band vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbp bandb band vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold H, about 5 ohm near the rails (scaled from 10 um devices)
* 160 um gives 4.9 ohm at tt, 7.6 ohm at ss_hot
XMhn a hn fl vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=46.4 as=46.4 pd=320.58 ps=320.58
* 640 um gives 5.2 ohm at tt, 6.7 ohm at ss_cold
XMhp b hp vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=0.15 nf=64 ad=185.6 as=185.6 pd=1280.58 ps=1280.58
.ends
