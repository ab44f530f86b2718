* caulkrail floor sink
.subckt caulkrail_sink vdd vss fl vin vbpf band hn

* band inverse and the enable, act = band and not hn
* The sink runs only while its pair fires in the high band, so it draws
* nothing on a quiet rail or in the low band
XMbn bandb band vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp bandb band vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa1 an bandb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa2 act hn an vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa3 act bandb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMa4 act hn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMa5 actb act vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa6 actb act vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* flipped-voltage follower
* The follower carries the fixed 1 mA, so fl sits one V_GS below vin whatever
* the restore sinks, and the 300 um nfet takes the restore's current, up to
* about 12 mA at the start of P, within 60 mV of its level (tt, 1.98 V, -40 C)
XMsink fl x vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=30 ad=87 as=87 pd=600.6 ps=600.6
* lvt, 100 fingers of 2 um: V_GS about 0.67 V at 1 mA (5 uA/um) at tt
XMfol xd vin fl vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=100 ad=58 as=58 pd=400.6 ps=400.6
XMfs x act xd vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 1 mA pull-up, 100 times the bias diode
XMpu xu vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=100 ad=58 as=58 pd=400.6 ps=400.6
XMps x actb xu vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* idle, x rises slowly through a weak pfet, so fl falls to vss gently after H closes
XMidle x act vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4

* low band, fl held at vss
* Its gate is driven weakly on purpose. A 3 pF gate switched by a small
* inverter from the die rail damps the rail's ring by about 1 % and moves the
* held-passive twin's peak-to-peak with it
XMlow fl lg vss vss sky130_fd_pr__nfet_01v8 w=1500 l=0.15 nf=150 ad=435 as=435 pd=3000 ps=3000
XMlgp lg band vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMlgn lg band vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends
