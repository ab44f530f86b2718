* caulkrail bias
* Three mirror branches off the 10 uA reference. Each branch needs one V_GS
* (at most 0.92 V, the header diode at ss_cold), so every branch works on 1.62 V.
.subckt caulkrail_bias vdd vss ibias vbp vbn ioff

* reference diode, also the footer gate (vbn) of the delay line
* lvt, L = 1 um: gm/ID about 10 at 10 uA (5 uA/um), V_GS 0.68 V at tt, 0.72 V at ss_cold
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRvbn ibias vbn vss sky130_fd_pr__res_high_po_0p35 l=3.5

* header branch: 10 uA into the pfet diode that sets vbp
XMnp xhead ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhead xhead xhead vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRvbp xhead vbp vss sky130_fd_pr__res_high_po_0p35 l=3.5

* offset branch: 10 uA sunk from the detector's offset mirror
* same size as the reference, so the copy follows it over corners
XMoff ioff ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold caps on the delay-line gates against switching kick-back
* lvt, because a regular pfet sits near V_T at ss, -40 C and gives a third of the
* capacitance there. 2.5 pF or more each, so an edge of the delay line moves vbn or
* vbp by about 5 mV. Four 10 x 10 gates each, drawn as four fingers
XCvbn1 vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCvbn2 vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCvbn3 vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCvbn4 vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCvbp1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCvbp2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCvbp3 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCvbp4 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
