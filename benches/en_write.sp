caulkrail enable write during firing, high band
.include ../spice/caulkrail_bias.sp
.include ../spice/caulkrail_detector.sp
.include ../spice/caulkrail_delay.sp
.include ../spice/caulkrail_driver.sp
.include ../spice/caulkrail_switch.sp
.include ../spice/caulkrail_floor.sp
.include ../spice/caulkrail_sink.sp
.include ../spice/caulkrail.sp
.include rail.sp
.include settings.sp

* The pairs fire on the settled ring with en = 011; en1 then falls (en = 001)
* at one of ten phases of the firing period. The driver latches en only
* while fire and S are low, so pair 1 must finish the S pulse it is in and
* then stay in P and H, and no pair's S may overlap its own P or H.
.param band=1
.param phase=0
.param t_load = 20n
.param write_phase = {phase}
.param t_write = {t_load + 16*period + write_phase*period/10}
.param t_stop = {t_write + 6*period}
.csparam t_stop = {t_stop}
.csparam t_write = {t_write}
.csparam vddv = {vdd}

* supply and controls; en1 falls through the controls' own 1 kohm with a 200 ps edge
Vsupply supply 0 {vdd}
Vband band 0 {band_v}
Ven0 en0 0 {en0_v}
Ven1 en1 0 pwl(0 {en1_v} {t_write} {en1_v} {t_write+200p} 0)
Ven2 en2 0 {en2_v}
Vtrim0 trim0 0 {trim0_v}
Vtrim1 trim1 0 {trim1_v}
Vtrim2 trim2 0 {trim2_v}
Vdtrim0 dtrim0 0 {dtrim0_v}
Vdtrim1 dtrim1 0 {dtrim1_v}
Vdtrim2 dtrim2 0 {dtrim2_v}
Vrtrim0 rtrim0 0 {rtrim0_v}
Vrtrim1 rtrim1 0 {rtrim1_v}

Xswitched supply rail supply band en0 en1 en2 trim0 trim1 trim2 dtrim0 dtrim1 dtrim2 rtrim0 rtrim1 fire damped_rail l_pkg={l_pkg}
Iload rail 0 sin(0 {i_ring} {f0} {t_load})

.control
save v(rail) v(fire) v(xswitched.xdut.sn0) v(xswitched.xdut.sp0) v(xswitched.xdut.sn1) v(xswitched.xdut.sp1) v(xswitched.xdut.pn1) v(xswitched.xdut.pp1) v(xswitched.xdut.hn1) v(xswitched.xdut.hp1) v(xswitched.xdut.pn0) v(xswitched.xdut.pp0) v(xswitched.xdut.hn0) v(xswitched.xdut.hp0)
tran 10p $&t_stop 0 25p
let sn0 = v(xswitched.xdut.sn0)
let sp0 = v(xswitched.xdut.sp0)
let pn0 = v(xswitched.xdut.pn0)
let pp0 = v(xswitched.xdut.pp0)
let hn0 = v(xswitched.xdut.hn0)
let hp0 = v(xswitched.xdut.hp0)
let sn1 = v(xswitched.xdut.sn1)
let sp1 = v(xswitched.xdut.sp1)
let pn1 = v(xswitched.xdut.pn1)
let pp1 = v(xswitched.xdut.pp1)
let hn1 = v(xswitched.xdut.hn1)
let hp1 = v(xswitched.xdut.hp1)
set wr_singlescale
set wr_vecnames
wrdata en_write.txt v(rail) sn0 sp0 pn0 pp0 hn0 hp0 sn1 sp1 pn1 pp1 hn1 hp1
echo "write $&t_write" > en_write.marks
echo "supply $&vddv" >> en_write.marks
.endc
.end
