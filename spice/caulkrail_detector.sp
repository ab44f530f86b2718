* caulkrail resonant detector
.subckt caulkrail_detector vdd vss band trim0 trim1 trim2 ioff det ph
* the first stage's loop closes here, gate xg on the input resistor and feedback
* node x (the stability bench opens it). The quiet supply comes out of the core
* as xcore_vquiet, the name that the flat extraction gives it, so a bench that
* holds the detector inside the top level probes it alike on both netlists
Xcore vdd vss band trim0 trim1 trim2 ioff det ph x x xcore_vquiet caulkrail_detector_core
.ends caulkrail_detector

.subckt caulkrail_detector_core vdd vss band trim0 trim1 trim2 ioff det ph xg x vquiet

* band control inverter on the rail, static level only
XMbn bandb band vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp bandb band vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* quiet supply for the matched pair and the phase inverters
* 205 ohm (180 ohm at low res) against 270 uA at ff_cold: 51 mV of drop there
* (det_op), 61 mV at ff with high res and cap (doc/crossings.rst)
XRq vdd vquiet vss sky130_fd_pr__res_high_po w=4 l=1.2
* 72 x 3.3 pF of gate oxide, corner 3.2 MHz with RQ (3.7 MHz at low res)
XCq vss vquiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=72 ad=5.8 as=5.8 pd=40.58 ps=40.58

* first low-pass pole, on the rail side of the high-pass
* 600 ohm with 0.25 pF near 1 GHz in the high band. The band switch adds
* C1B for about 0.4 GHz in the low band, the same fraction of f0
XR1 vdd filt vss sky130_fd_pr__res_high_po w=2 l=2.46
XC1 filt vss sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
XC1b filt c1low sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XMc1 c1low bandb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* high-pass at f0, CHP against the whole input resistance (R1, RT and the
* first stage's own input, about 3.2 k). The low band adds CHPB through a
* pfet on the filt side, where its gate has the whole supply. node_a is the
* top plate of both: the bottom plate's parasitic then loads the stiff side
XChp node_a filt sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XChpb node_a hplow sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XMhp hplow band filt vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* offset current, trimmed in 0.625 uA units (4 units at code 0, 8 at code 4)
* The input resistance sets the high-pass, so the code moves the current
* instead of the resistor. lvt W/L = 1/8 per unit, L = 8 um for matching; at
* ss_cold ioff sits near 0.59 V and the outputs keep 0.6 V of headroom
* diode, 16 units carry the bias's 10 uA
XMoffd1 ioff ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffd2 ioff ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffd3 ioff ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffd4 ioff ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffd5 ioff ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffd6 ioff ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffd7 ioff ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffd8 ioff ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffd9 ioff ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffd10 ioff ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffd11 ioff ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffd12 ioff ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffd13 ioff ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffd14 ioff ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffd15 ioff ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffd16 ioff ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 units always on, then 1, 2 and 4 units switched by the code
XMoffo1 node_a ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffo2 node_a ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffo3 node_a ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoffo4 node_a ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff0a i0 ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff1a i1 ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff1b i1 ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff2a i2 ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff2b i2 ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff2c i2 ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff2d i2 ioff vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* code switches pass the unit currents into node_a, gate on the full rail
XMs0 i0 trim0 node_a vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs1 i1 trim1 node_a vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMs2 i2 trim2 node_a vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input resistor, carries the offset current and the signal alike
XRt node_a x vss sky130_fd_pr__res_high_po w=2 l=12.3

* first stage, resistive-feedback inverter
* lvt, 88 uA and gm 0.83 mS at tt, 29 uA at ss_cold, 150 uA at ff_cold
* L = 0.7 um for trip-point matching and gain (44 open loop)
XM1n y xg vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1p y xg vquiet vquiet sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 20 k feedback, 100 mV of offset at y from 5 uA
XRf x y vss sky130_fd_pr__res_high_po w=1 l=60
* 4.5 fF across RF with the stage's own Cgd, second pole near 500 MHz in the
* high band. The band gate adds CFB in the low band, sized so that both bands
* keep about the same |H(f0)|
XCf x y sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCfb x cflow sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XMcfn cflow bandb y vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcfp cflow band y vquiet sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gain stage, same devices as the first stage, trips at the shared point
XM2n g y vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2p g y vquiet vquiet sky130_fd_pr__pfet_01v8_lvt w=8 l=0.7 ad=2.32 as=2.32 pd=16.58 ps=16.58

* level buffer on the rail, d2 low while the rail is below -V_SW
* lvt first stage switches near mid-rail on the slow gain-stage edge
XMb1n d1 g vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1p d1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase path: a copy of the rail, lagged by the inverter chain after it
* (about 44 degrees at 100 MHz at tt, det_op). The band switch adds one pole of about
* 20 degrees at 41 MHz in the low band, where the chain lags less. It taps
* the rail itself, which stays stiff under RP, so y carries no extra load
XRp vdd p vss sky130_fd_pr__res_high_po w=2 l=12.3
XCpb p cplow sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMcp cplow bandb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* AC coupling into the self-biased inverter
XCc p z sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* self-biased inverter on the quiet supply, rests at its own trip point
* lvt, 17 uA, gm 0.13 mS and a gain of about 8 at 100 MHz with the next stage as
* its load, so s1 is still a sine and the next stage must trip at its centre
XMp1n s1 z vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMp1p s1 z vquiet vquiet sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.25 as=0.25 pd=2.4 ps=2.4
* 200 k, so z's input resistance and CC put the coupling corner near 6 MHz
XRfb s1 z vss sky130_fd_pr__res_high_po w=0.35 l=200

* second stage matched to the first, so it trips at s1's rest, which is the
* zero crossing of z. A skewed stage here tripped 0.3 V up s1's swing, about
* 40 mV up z, and moved the event with the ring's amplitude
XMp2n s2 s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMp2p s2 s1 vquiet vquiet sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.25 as=0.25 pd=2.4 ps=2.4

* third stage, the same devices on the rail: after a gain of about 60 the
* rail's own ring moves its trip point by under 1 mV referred to z
XMp3n s3 s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMp3p s3 s2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.25 as=0.25 pd=2.4 ps=2.4

* skewed fourth stage: the weak, long nfet keeps s4 high at rest for about
* 10 uA, and s3's full swing still pulls s4 down in about 0.2 ns. s4 is low
* from about 90 degrees before the lagged rail's trough to 90 after
XMp4n s4 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp4p s4 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* det is the AND of the level and phase paths, a NOR of their low-active copies
* series pfets twice the old output stage's width, 100 ps edges into 15 fF
XMndl det d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMndp det s4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* s4's pfet sits at the rail end, so det's own edges do not kick the weak s4 node
XMnpl nor s4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnpp det d2 nor vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* phase copy for the drivers: ph high while the lagged ring is below its mean,
* from s2, the phase path's second stage, which lags the rail least after z.
* The first inverter is minimum size, to load s2 with about 1 fF of gate, and
* skewed by its equal widths (trip near 0.75 V at tt against s2's rest at 0.90
* to 1.00 V over the corners), so ph rests low on a quiet rail and P restores
* freely there; on a ring s2 swings near rail to rail, and the skew moves ph's
* edges by about 3 mV referred to z. The last stage, ph = nor(phb, bandb),
* drives the three drivers' phase inputs (about 15 fF with their wiring) in
* about 0.1 ns, and holds ph low in the low band, where the restore as it was
* kept 6 dB at every corner and the gated one fell to 4.2 dB at ss_hot
XMq1n phr s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMq1p phr s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMq2n phb phr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMq2p phb phr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq3n ph phb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMq4n ph bandb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMq4p q4 bandb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMq3p ph phb q4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends caulkrail_detector_core
