* caulkrail restore floor level
.subckt caulkrail_floor vdd vss vbn rtrim0 vin vbpf

* The high band's restore pulls each pair's a plate to a floor at the supply
* less about 1.6 V, so that a pair's kick holds over the supply. The floor is
* vin less the sink follower's V_GS, and vin is the supply less 10 uA through
* res_high_po. The resistor's drop rises with temperature and the lvt
* follower's V_GS falls, so the level moves 14 mV from -40 to 125 C at tt
* (1.637, 1.623 and 1.624 V below a 1.8 V supply at -40, 27 and 125 C).

* restore code inverse for the tap
XMi0n rtrim0n rtrim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMi0p rtrim0n rtrim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level resistor, 285 um (0.93 V at -40 C to 0.99 V at 125 C, tt)
* res_high_po sits at its low corner with the ff process, where restore code 0
* is trimmed, so the 48 um tap is in series only at code 0: 333 um puts the
* level at 1.582 V at ff, 27 C, against 1.477 V on 285 um
XRtap vdd ltap vss sky130_fd_pr__res_high_po w=1 l=48
XMtap ltap rtrim0n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRlev ltap vin vss sky130_fd_pr__res_high_po w=1 l=285
* 10 uA copy of the reference, as the bias block's diode
XMlev vin vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.8 pF holds vin against the three followers' gate kick
XClev vin vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* pull-up bias of the sinks, a pfet diode on a second 10 uA copy
XMpd vbpf vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpc vbpf vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
