caulkrail detector comparator delay
.include ../spice/caulkrail_detector.sp
.include ../spice/caulkrail_bias.sp

* Delays to det and the phase path's lead over the rail's trough. The rail
* carries a sine at band centre whose slope where it crosses -30 mV is the
* given one (54 mV/ns high band, 22 mV/ns low band), about the 100 mV ring.
* The level crossing is the first stage's output crossing its own input (no
* current in the feedback resistor, so both matched stages sit at the shared
* trip point). The zero crossing is the phase path's input z falling through
* its rest value. Each delay runs to det rising through half the rail in the
* 15th cycle. For the level delay the phase path's output is held asserted.
.param band=1
.param code=4
.param slope={band > 0.5 ? 54e6 : 22e6}
.param f0={band > 0.5 ? 100e6 : 40.8e6}
.param amp={sqrt((slope/(6.283185307*f0))**2 + 0.03**2)}
.param ring=0
.param ringamp={ring > 0 ? ring : amp}
.param tlead={5/f0}
.param tstop={16/f0}
.param rforce=1e12
.csparam f0={f0}
.csparam vddv={vdd}
.csparam amp={amp}

* rail sine starting at its peak and growing over five cycles, through the package resistance
Bsup supply 0 v = {vdd} + ringamp*min(time/tlead, 1)*cos(6.283185307*f0*time)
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

Xdet rail 0 band trim0 trim1 trim2 ioff det ph caulkrail_detector
* delay-line input estimate
Cload det 0 15f
* holds the phase path asserted for the level delay
Rforce xdet.xcore.s4 0 {rforce}

.control
save v(det) v(xdet.x) v(xdet.xcore.y) v(xdet.xcore.z) v(xdet.xcore.s4)
let tmax = 0.005/f0
let tstop = 16/f0
let tstart = 14/f0
let half = vddv/2
let amp_mv = amp*1e3
echo "rail_amplitude_mv = $&amp_mv"

* ring at the given slope, det timed by the phase path
tran $&tmax $&tstop 0 $&tmax
let zrest = v(xdet.xcore.z)[0]
meas tran tzc when v(xdet.xcore.z)=$&zrest fall=1 td=$&tstart
meas tran tcross when v(xdet.xcore.y)=v(xdet.x) rise=1 td=$&tstart
meas tran tdet when v(det)=$&half rise=1 td=$&tstart
meas tran tdetfall when v(det)=$&half fall=1 td=$&tdet
meas tran trise trig v(det) val=$&vddv*0.1 rise=1 td=$&tstart targ v(det) val=$&vddv*0.9 rise=1 td=$&tstart
* the rail's trough nearest the zero crossing, from the source's own phase
let trough = (floor(tzc*f0) + 0.5)/f0
let phase_delay_ns = (tdet - tzc)*1e9
let zc_lead_ns = (trough - tzc)*1e9
let level_lead_ns = (trough - tcross)*1e9
let det_lead_ns = (trough - tdet)*1e9
let width_ns = (tdetfall - tdet)*1e9
let rise_ps = trise*1e12
echo "phase_delay_ns = $&phase_delay_ns"
echo "zero_crossing_lead_ns = $&zc_lead_ns"
echo "level_crossing_lead_ns = $&level_lead_ns"
echo "det_lead_ns = $&det_lead_ns"
echo "det_width_ns = $&width_ns"
echo "det_rise_ps = $&rise_ps"

* the same ring with the phase path held asserted, det timed by the level crossing
alterparam rforce=1
reset
tran $&tmax $&tstop 0 $&tmax
meas tran tcross2 when v(xdet.xcore.y)=v(xdet.x) rise=1 td=$&tstart
meas tran tdet2 when v(det)=$&half rise=1 td=$&tstart
let level_delay_ns = (tdet2 - tcross2)*1e9
echo "level_delay_ns = $&level_delay_ns"
alterparam rforce=1e12

* phase event (s4 falling) against the trough, at 20 and 100 mV rings
alterparam ring=0.02
reset
tran $&tmax $&tstop 0 $&tmax
meas tran tev20 when v(xdet.xcore.s4)=$&half fall=1 td=$&tstart
let lead20 = ((floor(tev20*f0) + 0.5)/f0 - tev20)*1e9
echo "phase_event_lead_20mv_ns = $&lead20"
alterparam ring=0.1
reset
tran $&tmax $&tstop 0 $&tmax
meas tran tev100 when v(xdet.xcore.s4)=$&half fall=1 td=$&tstart
let lead100 = ((floor(tev100*f0) + 0.5)/f0 - tev100)*1e9
echo "phase_event_lead_100mv_ns = $&lead100"
.endc
.end
