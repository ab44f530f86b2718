caulkrail delay line, det to fire
.include ../spice/caulkrail_bias.sp
.include ../spice/caulkrail_delay.sp

.param band=1
.param dcode=0
.param width={band > 0.5 ? 5n : 8n}
.param t_stop={band > 0.5 ? 20n : 30n}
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
Vdet detsource 0 PWL(0 0 2n 0 {2n+100p} {vdd} {2n+100p+width} {vdd} {2n+200p+width} 0)
Rdet detsource det 200

* delay trim code
Vd0 dtrim0 0 {vdd*(dcode - 2*floor(dcode/2))}
Vd1 dtrim1 0 {vdd*(floor(dcode/2) - 2*floor(dcode/4))}
Vd2 dtrim2 0 {vdd*floor(dcode/4)}

Xdelay vline 0 band dtrim0 dtrim1 dtrim2 vbp vbn det fire caulkrail_delay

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
meas tran low_current_a avg i(Vline) from=0.2n to=1.8n
let delay_rise_ns = (fire_rise_s - det_rise_s)*1e9
let delay_fall_ns = (fire_fall_s - det_fall_s)*1e9
let band_state = v(band)[0]/v(vdd)[0]
let static_current_ua = low_current_a*1e6
echo "band = $&band_state"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "static_current_ua = $&static_current_ua"
.endc
.end
