caulkrail delay line, det to fire
.include ../spice/caulkrail_bias.sp
.include ../spice/caulkrail_delay.sp

.param band=1
.param width={band > 0.5 ? 5n : 6n}
* a second det pulse that comes too early, held until the minimum period
.param second={band > 0.5 ? 9n : 11n}
.param second_end={band > 0.5 ? 24n : 40n}
.param t_stop={band > 0.5 ? 30n : 50n}
.csparam t_stop={t_stop}

* supply, the delay line on its own meter
Vdd vdd 0 {vdd}
Vline vdd vline 0

* 10 uA reference with its own output resistance
Iref vdd ibias 10u
Rref vdd ibias 10meg

* offset branch parked near mid-rail
Vtrim ioff 0 0.9

Xbias vdd 0 ibias vbp vbn ioff caulkrail_bias

* band level and det edge from the detector buffer
Vband bandsource 0 {band*vdd}
Rband bandsource band 1k
Vdet detsource 0 PWL(0 0 2n 0 {2n+100p} {vdd} {2n+100p+width} {vdd} {2n+200p+width} 0
+ {second} 0 {second+100p} {vdd} {second_end} {vdd} {second_end+100p} 0)
Rdet detsource det 200

Xdelay vline 0 band vbp vbn det fire caulkrail_delay

* three driver inputs (about 65 fF each) and wiring
Cfire fire 0 200f

.save v(det) v(fire) v(band) v(vdd) i(Vline)

.control
tran 2p $&t_stop
let half = v(vdd)[0]/2
meas tran det_rise_s when v(det)=$&half rise=1
meas tran fire_rise_s when v(fire)=$&half rise=1
meas tran det_fall_s when v(det)=$&half fall=1
meas tran fire_fall_s when v(fire)=$&half fall=1
meas tran fire_second_s when v(fire)=$&half rise=2
meas tran low_current_a avg i(Vline) from=0.2n to=1.8n
let delay_rise_ns = (fire_rise_s - det_rise_s)*1e9
let delay_fall_ns = (fire_fall_s - det_fall_s)*1e9
let band_state = v(band)[0]/v(vdd)[0]
let static_current_ua = low_current_a*1e6
echo "band = $&band_state"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
let min_period_ns = (fire_second_s - fire_rise_s)*1e9
echo "static_current_ua = $&static_current_ua"
echo "min_period_ns = $&min_period_ns"
.endc
.end
