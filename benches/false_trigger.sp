caulkrail false triggers on a 1 GHz rail sine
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
* 60 mV peak on 1.69 nF at 1 GHz takes 0.637 A peak
.param i_sine = {0.06*2*3.14159265*1e9*1.69e-9}
.param t_sine = 30n
.param t_length = 200n
.param t_burst = {t_sine + t_length + 10n}
.param burst_cycles = {band > 0.5 ? 8 : 6}
.param t_stop = {t_burst + burst_cycles*period + 20n}
.csparam t_stop = {t_stop}
.csparam t_sine = {t_sine}
.csparam t_length = {t_length}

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

* 1 GHz current from its cosine peak for a whole number of periods, so it
* leaves no charge step on the die (a SIN source with a phase holds its
* starting value as DC before its delay, so the window is written out)
.param t_sine_end = {t_sine + t_length}
Bsine rail 0 i = (time >= t_sine && time < t_sine_end) ? i_sine*cos(6.283185307e9*(time - t_sine)) : 0
Bsine_twin twin 0 i = (time >= t_sine && time < t_sine_end) ? i_sine*cos(6.283185307e9*(time - t_sine)) : 0
* band-centre burst that must fire afterwards
Iburst rail 0 sin(0 {i_ring} {f0} {t_burst})
Iburst_twin twin 0 sin(0 {i_ring} {f0} {t_burst})

.control
save v(rail) v(twin) v(band) v(xswitched.xdut.sn0)
tran 20p $&t_stop 0 40p
let sn = v(xswitched.xdut.sn0)
set wr_singlescale
set wr_vecnames
wrdata false_trigger.txt v(rail) v(twin) sn v(band)
echo "sine_start $&t_sine" > false_trigger.marks
echo "sine_length $&t_length" >> false_trigger.marks
.endc
.end
