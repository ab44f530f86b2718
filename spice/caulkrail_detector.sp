* caulkrail resonant detector
.subckt caulkrail_detector vdd vss band trim0 trim1 trim2 ioff det
* the first stage's loop closes here, gate xg on the array and feedback node x
* (the stability bench opens it)
Xcore vdd vss band trim0 trim1 trim2 ioff det x x caulkrail_detector_core
.ends caulkrail_detector

.subckt caulkrail_detector_core vdd vss band trim0 trim1 trim2 ioff det xg x

* control inverters on the rail, static levels only
XMbn bandb band vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp bandb band vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt0n trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt0p trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1n trim1b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt1p trim1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2n trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMt2p trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* quiet supply for the matched pair only
* 205 ohm (180 ohm at low res) against 250 uA at ff_cold, drop under 50 mV
XRq vdd vquiet vss sky130_fd_pr__res_high_po w=4 l=1.2
* 72 x 3.3 pF of gate oxide, corner 3.2 MHz with RQ (3.7 MHz at low res)
XCq vss vquiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=72 ad=5.8 as=5.8 pd=40.58 ps=40.58

* first low-pass pole, on the rail side of the high-pass
* 600 ohm with 0.25 pF puts it near 1 GHz in the high band, where it only
* trims gigahertz noise, because the chain needs the lag it would add at 100 MHz.
* The band switch adds 2.03 pF for 116 MHz in the low band
XR1 vdd filt vss sky130_fd_pr__res_high_po w=2 l=2.46
XC1 filt vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1b filt c1low sky130_fd_pr__cap_mim_m3_1 w=31.9 l=31.9
* 80 ohm at tt, 130 ohm at ss_hot, against 890 ohm of C1b at 122 MHz
XMc1 c1low bandb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* high-pass, 6.2 pF against about 5.1 k, corner near 5 MHz
XChp filt node_a sky130_fd_pr__cap_mim_m3_1 w=55.5 l=55.5

* offset source: the bias sinks 10 uA from the diode, half of it is sourced into the array
* 5 uA halves the stage-input term (I_off/gm) of V_SW against 10 uA
* lvt W/L = 1 per unit, L = 2 um for matching; at ss_cold ioff sits at 0.59 V
* and the output has 0.87 V of drain headroom
XMoffd ioff ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoffo node_a ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim array, unit 680 ohm (4 mV of V_SW at 5 uA), bit k is 2^k units in series
* each segment is shorted by an lvt transmission gate while its bit is 0
XRt2a node_a t2a vss sky130_fd_pr__res_high_po w=2 l=2.95
XRt2b t2a t2b vss sky130_fd_pr__res_high_po w=2 l=2.95
XRt2c t2b t2c vss sky130_fd_pr__res_high_po w=2 l=2.95
XRt2d t2c node_t2 vss sky130_fd_pr__res_high_po w=2 l=2.95
XRt1a node_t2 t1a vss sky130_fd_pr__res_high_po w=2 l=2.95
XRt1b t1a node_t1 vss sky130_fd_pr__res_high_po w=2 l=2.95
XRt0a node_t1 x vss sky130_fd_pr__res_high_po w=2 l=2.95
* gates near mid-rail: 220 ohm at tt, 1.1 k at ss_cold. Wider gates load x and
* widened the V_SW spread, so they stay at this size
XMs2n node_a trim2b node_t2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMs2p node_a trim2 node_t2 vquiet sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMs1n node_t2 trim1b node_t1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMs1p node_t2 trim1 node_t1 vquiet sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMs0n node_t1 trim0b x vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMs0p node_t1 trim0 x vquiet sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* first stage, resistive-feedback inverter
* lvt, 88 uA and gm 0.83 mS at tt, 29 uA at ss_cold, 150 uA at ff_cold
* L = 0.7 um for trip-point matching and gain (about 20 open loop)
XM1n y xg vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1p y xg vquiet vquiet sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 20 k feedback, transimpedance about 11 k at band centre
XRf x y vss sky130_fd_pr__res_high_po w=1 l=60
* 4.5 fF across RF with the stage's own Cgd, second pole near 500 MHz in the
* high band, the band gate adds 50 fF for about 130 MHz in the low band
XCf x y sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCfb x cflow sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMcfn cflow bandb y vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcfp cflow band y vquiet sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gain stage, same devices as the first stage, trips at the shared point
XM2n g y vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2p g y vquiet vquiet sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output buffer on the rail, three inversions so det is high on a droop
* lvt first stage switches near mid-rail on the slow gain-stage edge
XMb1n d1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1p d1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 100 ps edges into 15 fF
XMb3n det d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb3p det d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends caulkrail_detector_core
