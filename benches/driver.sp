caulkrail driver, fire to the switch gates
.include ../spice/caulkrail_driver.sp
.include ../spice/caulkrail_switch.sp

.param tedge=150p trise=5n tfall=25n

* die rail
Vdd vdd 0 {vdd}

* fire from the delay line through its output resistance
Vfire fsrc 0 PWL(0 0 {trise-tedge/2} 0 {trise+tedge/2} {vdd} {tfall-tedge/2} {vdd} {tfall+tedge/2} 0)
Rfire fsrc fire 200

* enable through the control logic's output resistance
Ven ensrc 0 {vdd}
Ren ensrc en 1k

* driver with its switch and MIM pair as the load
Xdrv vdd 0 fire en 0 sn sp pn pp hn hp caulkrail_driver
Xsw vdd 0 a b sn sp pn pp hn hp 0 0 0 0 caulkrail_switch
XC1 vdd a sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XC2 b 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
* estimated bottom-plate and wiring load where C1's bottom plate moves
Cpa a 0 1p

.save v(vdd) v(fire) v(sn) v(sp) v(pn) v(pp) v(hn) v(hp)
.tran 5p 150n

.control
run
let vfull = v(vdd)[0]
let vhalf = vfull/2
let v90 = 0.9*vfull
let v10 = 0.1*vfull
let tdown = 20e-9

* fire to both joining gates at 90 percent
meas tran fire_rise when v(fire)=$&vhalf rise=1
meas tran sn_rise90 when v(sn)=$&v90 rise=1
meas tran sp_fall10 when v(sp)=$&v10 fall=1
let gates_ns = (max(sn_rise90, sp_fall10) - fire_rise)*1e9
echo "gates_ns = $&gates_ns"

* fire rising: P and H off before S on, at half swing
meas tran sn_rise when v(sn)=$&vhalf rise=1
meas tran sp_fall when v(sp)=$&vhalf fall=1
meas tran pn_fall when v(pn)=$&vhalf fall=1
meas tran pp_rise when v(pp)=$&vhalf rise=1
meas tran hn_fall when v(hn)=$&vhalf fall=1
meas tran hp_rise when v(hp)=$&vhalf rise=1
let s_on = min(sn_rise, sp_fall)
let bbm_p_rise_ns = (s_on - max(pn_fall, pp_rise))*1e9
let bbm_h_rise_ns = (s_on - max(hn_fall, hp_rise))*1e9
echo "bbm_p_rise_ns = $&bbm_p_rise_ns"
echo "bbm_h_rise_ns = $&bbm_h_rise_ns"

* fire falling: S off before P and H on, at half swing
meas tran fire_fall when v(fire)=$&vhalf fall=1 td=$&tdown
meas tran sn_fall when v(sn)=$&vhalf fall=1 td=$&tdown
meas tran sp_rise when v(sp)=$&vhalf rise=1 td=$&tdown
meas tran pn_rise when v(pn)=$&vhalf rise=1 td=$&tdown
meas tran pp_fall when v(pp)=$&vhalf fall=1 td=$&tdown
meas tran hn_rise when v(hn)=$&vhalf rise=1 td=$&tdown
meas tran hp_fall when v(hp)=$&vhalf fall=1 td=$&tdown
let s_off = max(sn_fall, sp_rise)
let bbm_p_fall_ns = (min(pn_rise, pp_fall) - s_off)*1e9
let bbm_h_fall_ns = (min(hn_rise, hp_fall) - s_off)*1e9
echo "bbm_p_fall_ns = $&bbm_p_fall_ns"
echo "bbm_h_fall_ns = $&bbm_h_fall_ns"

* H returns after the restore delay
let h_delay_ns = (hp_fall - fire_fall)*1e9
echo "h_delay_ns = $&h_delay_ns"
.endc
.end
