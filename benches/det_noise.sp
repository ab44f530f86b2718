caulkrail detector output noise
.include ../spice/caulkrail_detector.sp
.include ../spice/caulkrail_bias.sp

* Small-signal noise at the first stage's output y about the quiet rail's
* operating point. ngspice has no periodic noise analysis and its devices are
* silent in transient, so this stands in for the running detector, and any
* false-trigger rate taken from it is an estimate.
.param band=1
.param code=4
.param f0={band > 0.5 ? 100e6 : 40.8e6}
.csparam f0={f0}

* quiet rail through the package resistance, the noise input in series
Vsup supply 0 {vdd}
Vin supin supply dc 0 ac 1
Rpkg supin rail 0.28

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

.control
set num_threads=1

* gain from the rail input to y at band centre
ac lin 1 $&f0 $&f0
let gain = abs(v(xdet.xcore.y)/v(supin))
let gain_y_db = 20*log10(gain)
echo "gain_y_db = $&gain_y_db"

* output noise at y, 1 MHz to 10 GHz, with each device's share
noise v(xdet.xcore.y) vin dec 40 1e6 1e10 1
setplot noise2
let onoise_total_uv = onoise_total*1e6
echo "onoise_total_uv = $&onoise_total_uv"

* share of the input and feedback resistors' bodies, zero if the poly makes no noise
let rt = onoise_total_r.xdet.xcore.xrt.rbody
let rf = onoise_total_r.xdet.xcore.xrf.rbody
let resistor_noise_uv = sqrt(rt^2 + rf^2)*1e6
echo "resistor_noise_uv = $&resistor_noise_uv"

* half-power limits of the output density
setplot noise1
let density = onoise_spectrum
let f = real(frequency)
let peak = vecmax(density)
let inside = density ge peak/sqrt(2)
let upper = vecmax(f*inside)
let lower = vecmin(f*inside + 1e12*(1 - inside))
let noise_low_mhz = lower/1e6
let noise_high_mhz = upper/1e6
echo "noise_low_mhz = $&noise_low_mhz"
echo "noise_high_mhz = $&noise_high_mhz"

* rms frequency from the density's moments over the same span
let power = integ(density^2)
let moment = integ(f*f*density^2)
let last = length(f) - 1
let spectral_frms_mhz = sqrt(moment[last]/power[last])/1e6
echo "spectral_frms_mhz = $&spectral_frms_mhz"
.endc
.end
