* caulkrail top level
* The MIM array and the switches sit outside the core, so their wiring is
* estimated here: a met4 strap of about 5 squares (0.25 ohm) from the die rail
* to each pair's top plates and to its switches, and 1 pF of bottom-plate
* capacitance to substrate where a plate moves (25,000 um2 of met3 at about
* 0.03 fF/um2, plus fringe). Every Rw and Cw element is such an estimate.
.subckt caulkrail vdd vss ibias band en0 en1 en2 trim0 trim1 trim2 dtrim0 dtrim1 dtrim2 rtrim0 rtrim1 fire

* core
Xbias vdd vss ibias vbp vbn ioff caulkrail_bias
* ph, the detector's phase copy of the ring, holds each pair's restore P off
* while the ring is below its mean
Xdet vdd vss band trim0 trim1 trim2 ioff det ph caulkrail_detector
Xdelay vdd vss band dtrim0 dtrim1 dtrim2 vbp vbn det fire caulkrail_delay
* restore floor, for the high band
Xfloor vdd vss vbn rtrim0 vin vbpf caulkrail_floor

* pair 0
Xdrv0 vdd vss fire en0 ph sn0 sp0 pn0 pp0 hn0 hp0 caulkrail_driver
Xsw0 vdd vss a0 b0 sn0 sp0 pn0 pp0 hn0 hp0 rtrim0 rtrim1 band fl0 caulkrail_switch
Xsink0 vdd vss fl0 vin vbpf band hn0 caulkrail_sink
Rwt0 vdd top0 0.25
XC10 top0 a0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XC20 b0 vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Cwa0 a0 vss 1p

* pair 1
Xdrv1 vdd vss fire en1 ph sn1 sp1 pn1 pp1 hn1 hp1 caulkrail_driver
Xsw1 vdd vss a1 b1 sn1 sp1 pn1 pp1 hn1 hp1 rtrim0 rtrim1 band fl1 caulkrail_switch
Xsink1 vdd vss fl1 vin vbpf band hn1 caulkrail_sink
Rwt1 vdd top1 0.25
XC11 top1 a1 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XC21 b1 vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Cwa1 a1 vss 1p

* pair 2
Xdrv2 vdd vss fire en2 ph sn2 sp2 pn2 pp2 hn2 hp2 caulkrail_driver
Xsw2 vdd vss a2 b2 sn2 sp2 pn2 pp2 hn2 hp2 rtrim0 rtrim1 band fl2 caulkrail_switch
Xsink2 vdd vss fl2 vin vbpf band hn2 caulkrail_sink
Rwt2 vdd top2 0.25
XC12 top2 a2 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XC22 b2 vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Cwa2 a2 vss 1p
.ends
