caulkrail suppression against the held-passive twin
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
.param fire_off = 0
.param t_load = 20n
.param detune = 1
.param t_stop = {band > 0.5 ? 300n : 600n}
.csparam t_stop = {t_stop}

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

* switched damper, held-passive twin (en = 000) and plain decap
Xswitched supply rail supply band en0 en1 en2 trim0 trim1 trim2 dtrim0 dtrim1 dtrim2 rtrim0 rtrim1 fire damped_rail l_pkg={l_pkg}
Xtwin supply twin supply band off off off trim0 trim1 trim2 dtrim0 dtrim1 dtrim2 rtrim0 rtrim1 fire_twin damped_rail l_pkg={l_pkg}
Xplain supply plain plain_rail l_pkg={l_pkg}

* check of the deck itself: with fire_off = 1, fire is held low on both
* networks and the deck must read 0 dB; otherwise these are 1 Tohm leaks
Rforce fire 0 {fire_off > 0.5 ? 1 : 1e12}
Rforce_twin fire_twin 0 {fire_off > 0.5 ? 1 : 1e12}

* resonant load at the passive resonance, or moved off it by detune
Iload rail 0 sin(0 {i_ring} {detune*f0} {t_load})
Iload_twin twin 0 sin(0 {i_ring} {detune*f0} {t_load})
Iload_plain plain 0 sin(0 {i_ring} {detune*f0} {t_load})

.control
set num_threads=1
save v(rail) v(twin) v(plain) v(band)
tran 20p $&t_stop 0 50p
set wr_singlescale
set wr_vecnames
wrdata suppression.txt v(rail) v(twin) v(plain) v(band)
echo "t_stop $&t_stop" > suppression.marks
.endc
.end
