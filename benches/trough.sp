caulkrail trough timing, high band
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
.param band=1
.param t_load = 20n
* pairs held in H while the passive ring settles, then enabled at a rail peak
.param t_enable = {t_load + 10.75*period}
.param t_stop = 300n
.csparam t_stop = {t_stop}
.csparam t_enable = {t_enable}

* supply and controls
Vsupply supply 0 {vdd}
Vband band 0 {band_v}
Ven0 en0 0 pwl(0 0 {t_enable} 0 {t_enable+200p} {en0_v})
Ven1 en1 0 pwl(0 0 {t_enable} 0 {t_enable+200p} {en1_v})
Ven2 en2 0 pwl(0 0 {t_enable} 0 {t_enable+200p} {en2_v})
Vtrim0 trim0 0 {trim0_v}
Vtrim1 trim1 0 {trim1_v}
Vtrim2 trim2 0 {trim2_v}
Vdtrim0 dtrim0 0 {dtrim0_v}
Vdtrim1 dtrim1 0 {dtrim1_v}
Vdtrim2 dtrim2 0 {dtrim2_v}
Vrtrim0 rtrim0 0 {rtrim0_v}
Vrtrim1 rtrim1 0 {rtrim1_v}
Voff off 0 0

* switched damper and held-passive twin
Xswitched supply rail supply band en0 en1 en2 trim0 trim1 trim2 dtrim0 dtrim1 dtrim2 rtrim0 rtrim1 fire damped_rail l_pkg={l_pkg}
Xtwin supply twin supply band off off off trim0 trim1 trim2 dtrim0 dtrim1 dtrim2 rtrim0 rtrim1 fire_twin damped_rail l_pkg={l_pkg}

* resonant load
Iload rail 0 sin(0 {i_ring} {f0} {t_load})
Iload_twin twin 0 sin(0 {i_ring} {f0} {t_load})

.control
save v(rail) v(twin) v(band) v(xswitched.xdut.sn0) v(xswitched.xdut.sp0)
tran 10p $&t_stop 0 25p
let sn = v(xswitched.xdut.sn0)
let sp = v(xswitched.xdut.sp0)
set wr_singlescale
set wr_vecnames
wrdata trough.txt v(rail) v(twin) sn sp v(band)
echo "enable $&t_enable" > trough.marks
.endc
.end
