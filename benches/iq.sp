caulkrail quiescent current on a quiet rail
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

* supply and controls; the reference current is drawn from the supply too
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
Xquiet supply rail supply band en0 en1 en2 trim0 trim1 trim2 dtrim0 dtrim1 dtrim2 rtrim0 rtrim1 fire damped_rail l_pkg={l_pkg}

.control
save i(Vsupply) v(fire)
* an operating point can leave the latches undecided, so settle in a transient
tran 1n 1.2u 0 5n
meas tran iq_a avg i(Vsupply) from=1u to=1.2u
meas tran fire_max max v(fire) from=1u to=1.2u
let iq_ua = -iq_a*1e6
echo "iq_ua = $&iq_ua"
echo "fire_max_v = $&fire_max"
.endc
.end
