caulkrail detector comparator delay
.include ../spice/caulkrail_detector.sp
.include ../spice/caulkrail_bias.sp

* Delay of the gain stage and buffer. The rail carries a sine at band centre
* whose slope where it crosses -30 mV is the given one (54 mV/ns high band,
* 22 mV/ns low band), about the 100 mV ring. The delay runs from the first
* stage's output crossing its own input (no current in the feedback resistor,
* so both matched stages sit at the shared trip point) to det rising through
* half the rail, in the 15th cycle once the high-pass has settled.
.param band=1
.param code=4
.param slope={band > 0.5 ? 54e6 : 22e6}
.param f0={band > 0.5 ? 100e6 : 40.8e6}
.param amp={sqrt((slope/(6.283185307*f0))**2 + 0.03**2)}
.param tlead={5/f0}
.param tstop={16/f0}
.csparam f0={f0}
.csparam vddv={vdd}
.csparam amp={amp}

* rail sine starting at its peak and growing over five cycles, through the package resistance
Bsup supply 0 v = {vdd} + amp*min(time/tlead, 1)*cos(6.283185307*f0*time)
Rpkg supply rail 0.28

* 10 uA reference with its own output resistance
Iref rail ibias 10u
Rref rail ibias 10meg
Xbias rail 0 ibias vbp vbn ioff caulkrail_bias

* static controls through gate-input resistances
Vband bandin 0 {band*vdd}
Rband bandin band 1k
Vt0 t0in 0 {vdd*(code - 2*floor(code/2))}
Vt1 t1in 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vt2 t2in 0 {vdd*floor(code/4)}
Rt0 t0in trim0 1k
Rt1 t1in trim1 1k
Rt2 t2in trim2 1k

Xdet rail 0 band trim0 trim1 trim2 ioff det caulkrail_detector
* delay-line input estimate
Cload det 0 15f

.control
save v(det) v(xdet.x) v(xdet.xcore.y) v(xdet.xcore.g) v(rail)
let tmax = 0.005/f0
let tstop = 16/f0
tran $&tmax $&tstop 0 $&tmax
let tstart = 14/f0
let half = vddv/2
meas tran tcross when v(xdet.xcore.y)=v(xdet.x) rise=1 td=$&tstart
meas tran tdet when v(det)=$&half rise=1 td=$&tstart
meas tran tdetfall when v(det)=$&half fall=1 td=$&tdet
meas tran trise trig v(det) val=$&vddv*0.1 rise=1 td=$&tstart targ v(det) val=$&vddv*0.9 rise=1 td=$&tstart
let delay_ns = (tdet - tcross)*1e9
let width_ns = (tdetfall - tdet)*1e9
let rise_ps = trise*1e12
let amp_mv = amp*1e3
echo "rail_amplitude_mv = $&amp_mv"
echo "delay_ns = $&delay_ns"
echo "det_width_ns = $&width_ns"
echo "det_rise_ps = $&rise_ps"
.endc
.end
