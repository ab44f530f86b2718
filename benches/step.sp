caulkrail load step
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
.param t_step = 30n
.param t_stop = {t_step + 25.5*period}
.csparam t_stop = {t_stop}
.csparam t_step = {t_step}

* supply and controls
Vsupply supply 0 {vdd}
Vband band 0 {band_v}
Ven0 en0 0 {en0_v}
Ven1 en1 0 {en1_v}
Ven2 en2 0 {en2_v}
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

* 60 mA step with a 1 ns edge
Istep rail 0 pwl(0 0 {t_step} 0 {t_step+1n} 60m)
Istep_twin twin 0 pwl(0 0 {t_step} 0 {t_step+1n} 60m)

.control
save v(rail) v(twin) v(band) v(xswitched.xdut.sn0)
tran 20p $&t_stop 0 50p
let sn = v(xswitched.xdut.sn0)
set wr_singlescale
set wr_vecnames
wrdata step.txt v(rail) v(twin) sn v(band)
echo "step $&t_step" > step.marks
.endc
.end
