caulkrail detector operating point and first-stage AC
.include ../spice/caulkrail_detector.sp
.include ../spice/caulkrail_bias.sp

.param band=1
.param code=4
.param iref=10u
.param f0={band > 0.5 ? 100e6 : 40.8e6}
.csparam f0={f0}

* rail through the package resistance, AC drive for the band-pass
Vsup supply 0 dc {vdd} ac {acrail}
Rpkg supply rail 0.28
.param acrail=1
.param acinj=0

* 10 uA reference with its own output resistance
Iref rail ibias {iref}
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

* sense the detector's own rail current
Vsense rail railx 0
Xdet railx 0 band trim0 trim1 trim2 ioff det ph caulkrail_detector
* delay-line input estimate
Cload det 0 15f

* AC current into the first-stage input for its transimpedance
Iinj 0 xdet.x dc 0 ac {acinj}

.control
op
* stage currents
let i_first = @m.xdet.xcore.xm1n.msky130_fd_pr__nfet_01v8_lvt[id]
let i_gain = @m.xdet.xcore.xm2n.msky130_fd_pr__nfet_01v8_lvt[id]
let i_buf = @m.xdet.xcore.xmb1n.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdet.xcore.xmb2n.msky130_fd_pr__nfet_01v8[id] + @m.xdet.xcore.xmndl.msky130_fd_pr__nfet_01v8[id] + @m.xdet.xcore.xmndp.msky130_fd_pr__nfet_01v8[id]
let i_phase = @m.xdet.xcore.xmp1n.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdet.xcore.xmp2n.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdet.xcore.xmp3n.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdet.xcore.xmp4n.msky130_fd_pr__nfet_01v8[id]
let first_stage_ua = i_first*1e6
let gain_stage_ua = i_gain*1e6
let buffer_ua = i_buf*1e6
let phase_path_ua = i_phase*1e6
let detector_ua = (i_first + i_gain + i_buf + i_phase)*1e6
let rail_ua = i(vsense)*1e6
echo "first_stage_ua = $&first_stage_ua"
echo "gain_stage_ua = $&gain_stage_ua"
echo "buffer_ua = $&buffer_ua"
echo "phase_path_ua = $&phase_path_ua"
echo "detector_ua = $&detector_ua"
echo "rail_ua = $&rail_ua"

* overdrive of the first stage
let vov_n = v(xdet.x) - @m.xdet.xcore.xm1n.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov_p = v(xdet.xcore_vquiet) - v(xdet.x) - abs(@m.xdet.xcore.xm1p.msky130_fd_pr__pfet_01v8_lvt[vth])
let quiet_drop_mv = (v(railx) - v(xdet.xcore_vquiet))*1e3
echo "first_vov_n_v = $&vov_n"
echo "first_vov_p_v = $&vov_p"
echo "quiet_drop_mv = $&quiet_drop_mv"

* rest points: array end, first-stage input and output, gain-stage output
let node_a_v = v(xdet.xcore.node_a)
let x_v = v(xdet.x)
let y_v = v(xdet.xcore.y)
let g_v = v(xdet.xcore.g)
echo "node_a_v = $&node_a_v"
echo "x_v = $&x_v"
echo "y_v = $&y_v"
echo "g_v = $&g_v"

* DC gain from the array end to y, from a 5 % step of the offset current
let a0 = v(xdet.xcore.node_a)
let y0 = v(xdet.xcore.y)
set a0 = $&a0
set y0 = $&y0
alterparam iref=10.5u
reset
op
let dc_gain = (v(xdet.xcore.y) - $y0)/(v(xdet.xcore.node_a) - $a0)
let dc_gain_abs = abs(dc_gain)
echo "dc_gain_a_to_y = $&dc_gain_abs"
set dc_gain = $&dc_gain_abs
alterparam iref=10u
reset

* band-pass from the rail to the gain stage's input, normalised by the DC gain of the offset path
ac dec 40 1e5 3e9
let h = abs(v(xdet.xcore.y)/v(railx))/$dc_gain
meas ac h_f0 find h at=$&f0
meas ac h_1g find h at=1e9
echo "bandpass_f0 = $&h_f0"
echo "bandpass_1ghz = $&h_1g"

* 1 GHz margin of the level path, 60 mV at 1 GHz against 18 mV at f0
let margin = 20*log10(18*h_f0/(60*h_1g))
echo "immunity_1ghz_db = $&margin"

* phase at f0: the level path leads the droop (the rail inverted); the phase path's
* second stage s2, still linear on a quiet rail, lags the rail
let droop = -v(railx)
let ph_level = 180/pi*cph(v(xdet.xcore.y)/droop)
let ph_phase = 180/pi*cph(v(xdet.xcore.s2)/v(railx))
meas ac level_ph_f0 find ph_level at=$&f0
meas ac phase_ph_f0 find ph_phase at=$&f0
let level_lead = level_ph_f0
let phase_lag = -phase_ph_f0
echo "level_lead_deg = $&level_lead"
echo "phase_lag_deg = $&phase_lag"

* first-stage transimpedance with the array in place
alter @vsup[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1e6 1e10
let zt = abs(v(xdet.xcore.y))
meas ac zt_f0 find zt at=$&f0
let zt_kohm = zt_f0/1e3
let zt_ref = zt_f0/sqrt(2)
meas ac zt_bw when zt=zt_ref fall=last
let zt_bw_mhz = zt_bw/1e6
echo "tia_gain_f0_kohm = $&zt_kohm"
echo "tia_bw_mhz = $&zt_bw_mhz"
.endc
.end
