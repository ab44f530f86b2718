caulkrail detector first-stage loop stability
.include ../spice/caulkrail_detector.sp
.include ../spice/caulkrail_bias.sp

.param band=1
.param code=4
.param vinj=0
.param iinj=0

* quiet rail through the package resistance
Vsup supply 0 {vdd}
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

* Break the loop at the first stage's gate with a series voltage probe and a
* shunt current probe (Middlebrook), so both sides keep their own loading.
Xcore rail 0 band trim0 trim1 trim2 ioff det ph xg xf vquiet caulkrail_detector_core
Vprobe xf xg dc 0 ac {vinj}
Iprobe 0 xf dc 0 ac {iinj}
Cload det 0 15f

.control
let pm_worst = 1000
let ugf_worst = 0
foreach bandval 1 0
  let vband = $bandval*1.0
  alter @vband[dc] = $&vband
  * voltage injection
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1e4 2e10
  let tv = -v(xf)/v(xg)
  set vplot = $curplot
  * current injection
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1e4 2e10
  let ix = i(vprobe)
  let ti = (1 - ix)/ix
  let tv2 = {$vplot}.tv
  let loop = (tv2*ti - 1)/(tv2 + ti + 2)
  let loop_mag = abs(loop)
  let loop_phase = cph(loop)*180/pi
  meas ac ugf when loop_mag=1 fall=last
  meas ac phase_at_ugf find loop_phase at=ugf
  let pm = 180 + phase_at_ugf
  let ugf_mhz = ugf/1e6
  let dc_loop = loop_mag[0]
  echo "band $bandval: loop gain at 10 kHz $&dc_loop, unity at $&ugf_mhz MHz, margin $&pm deg"
  if pm < pm_worst
    let pm_worst = pm
    let ugf_worst = ugf_mhz
  end
end
echo "phase_margin_deg = $&pm_worst"
echo "unity_gain_mhz = $&ugf_worst"
.endc
.end
