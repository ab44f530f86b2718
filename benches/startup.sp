caulkrail start-up on a supply ramp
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
.param t_ramp = 1u
.param t_stop = 3u
.csparam t_ramp = {t_ramp}
.csparam t_stop = {t_stop}

* supply ramp; the controls follow the supply through their own sources
Vsupply supply 0 pwl(0 0 {t_ramp} {vdd})
Bband band 0 v = {band}*v(supply)
Ben0 en0 0 v = {en0_v/vdd}*v(supply)
Ben1 en1 0 v = {en1_v/vdd}*v(supply)
Ben2 en2 0 v = {en2_v/vdd}*v(supply)
Btrim0 trim0 0 v = {trim0_v/vdd}*v(supply)
Btrim1 trim1 0 v = {trim1_v/vdd}*v(supply)
Btrim2 trim2 0 v = {trim2_v/vdd}*v(supply)
Bdtrim0 dtrim0 0 v = {dtrim0_v/vdd}*v(supply)
Bdtrim1 dtrim1 0 v = {dtrim1_v/vdd}*v(supply)
Bdtrim2 dtrim2 0 v = {dtrim2_v/vdd}*v(supply)
Brtrim0 rtrim0 0 v = {rtrim0_v/vdd}*v(supply)
Brtrim1 rtrim1 0 v = {rtrim1_v/vdd}*v(supply)
Xramp supply rail supply band en0 en1 en2 trim0 trim1 trim2 dtrim0 dtrim1 dtrim2 rtrim0 rtrim1 fire damped_rail l_pkg={l_pkg}

.control
save v(rail) v(xramp.xdut.sn0) v(xramp.xdut.vbn) v(xramp.xdut.vbp) v(xramp.xdut.ioff) v(xramp.xdut.xdet.xcore_vquiet)
tran 1n $&t_stop 0 5n uic
let sn = v(xramp.xdut.sn0)
let vbn = v(xramp.xdut.vbn)
let vbp = v(xramp.xdut.vbp)
let ioff = v(xramp.xdut.ioff)
let vquiet = v(xramp.xdut.xdet.xcore_vquiet)
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(rail) sn vbn vbp ioff vquiet
echo "ramp_end $&t_ramp" > startup.marks
.endc
.end
