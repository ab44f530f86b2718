caulkrail joining gate conductance against common-mode voltage
.include ../spice/caulkrail_switch.sp

.param dv=0.025

Vdd vdd 0 {vdd}

* gates held with S on and P, H off, each through its driver's output resistance
Vgon gon 0 {vdd}
Rsn gon sn 100
Rsp 0 sp 100
Rpn 0 pn 100
Rpp gon pp 100
Rhn 0 hn 100
Rhp gon hp 100

* a and b at the common mode plus and minus half of dv
Vx x 0 0
Ecm cm 0 x 0 {vdd}
Va a cm {dv/2}
Vb cm b {dv/2}

Xs vdd 0 a b sn sp pn pp hn hp 0 0 0 0 caulkrail_switch

.control
dc Vx 0 1 0.01

* average the a and b currents so leakage of the off P and H devices cancels
let vcm_v = v(cm)
let itg = (-i(Va) - i(Vb))/2
let r_ohm = (v(a) - v(b))/itg
let g_ms = 1e3/r_ohm
set wr_singlescale
set wr_vecnames
wrdata tg_curve.txt vcm_v r_ohm g_ms

* figures at 0, vdd/4 and vdd/2, and the worst over 0 to vdd/2 and over the sweep
let r_zero_ohm = r_ohm[0]
let r_quarter_ohm = r_ohm[25]
let r_mid_ohm = r_ohm[50]
let g_mid_ms = g_ms[50]
let r_worst_ohm = vecmax(r_ohm[0,50])
let g_worst_ms = 1e3/r_worst_ohm
let r_worst_full_ohm = vecmax(r_ohm)
echo "r_zero_ohm = $&r_zero_ohm"
echo "r_quarter_ohm = $&r_quarter_ohm"
echo "r_mid_ohm = $&r_mid_ohm"
echo "g_mid_ms = $&g_mid_ms"
echo "r_worst_ohm = $&r_worst_ohm"
echo "g_worst_ms = $&g_worst_ms"
echo "r_worst_full_ohm = $&r_worst_full_ohm"
.endc
.end
