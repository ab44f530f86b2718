caulkrail setting change through the control sequence, pairs firing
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

* The pairs fire on the settled ring, then the pins follow the control
* logic: en to 000, 200 ns (20 cycles at 100 MHz), the new band or trim,
* 200 ns more, and the new en. The cases of change:
*   0  band 1 to 0, en 011 to 001, high-band network
*   1  band 0 to 1, en 001 to 011, low-band network
*   2  trim from the selected code to code 0, high band
*   3  trim from the selected code to code 7, high band
* band is redefined here as the band left, so settings.sp gives its
* network, load and en. The pairs must be firing at their own band centre
* when en clears, or the first wait would not be exercised.
.param change = 0
.param phase = 0
.param band = {change == 1 ? 0 : 1}
.param band_to = {change == 0 ? 0 : (change == 1 ? 1 : band)}
.param en_to = {band_to > 0.5 ? 3 : 1}
.param trim_to = {change == 2 ? 0 : (change == 3 ? 7 : trim_code)}

* sequence
.param t_load = 20n
.param t_wait = 200n
.param t_edge = 200p
.param t_clear = {t_load + 16*period + phase*period/10}
.param t_change = {t_clear + t_wait}
.param t_return = {t_change + t_wait}
.param t_stop = {t_return + 10*period}
.param f_to = {band_to > 0.5 ? 1/(2*3.14159265*sqrt(1.5e-9*1.69e-9)) : 1/(2*3.14159265*sqrt(9e-9*1.69e-9))}
.csparam t_stop = {t_stop}
.csparam t_clear = {t_clear}
.csparam t_change = {t_change}
.csparam t_return = {t_return}
.csparam f_ring = {f0}
.csparam f_to = {f_to}
.csparam vddv = {vdd}

* levels after the change
.param band_to_v = {vdd*band_to}
.param en0_to_v = {vdd*(en_to - 2*floor(en_to/2))}
.param en1_to_v = {vdd*(floor(en_to/2) - 2*floor(en_to/4))}
.param en2_to_v = {vdd*floor(en_to/4)}
.param trim0_to_v = {vdd*(trim_to - 2*floor(trim_to/2))}
.param trim1_to_v = {vdd*(floor(trim_to/2) - 2*floor(trim_to/4))}
.param trim2_to_v = {vdd*floor(trim_to/4)}

* supply and the pins the logic drives
Vsupply supply 0 {vdd}
Ven0 en0 0 pwl(0 {en0_v} {t_clear} {en0_v} {t_clear+t_edge} 0 {t_return} 0 {t_return+t_edge} {en0_to_v})
Ven1 en1 0 pwl(0 {en1_v} {t_clear} {en1_v} {t_clear+t_edge} 0 {t_return} 0 {t_return+t_edge} {en1_to_v})
Ven2 en2 0 pwl(0 {en2_v} {t_clear} {en2_v} {t_clear+t_edge} 0 {t_return} 0 {t_return+t_edge} {en2_to_v})
Vband band 0 pwl(0 {band_v} {t_change} {band_v} {t_change+t_edge} {band_to_v})
Vtrim0 trim0 0 pwl(0 {trim0_v} {t_change} {trim0_v} {t_change+t_edge} {trim0_to_v})
Vtrim1 trim1 0 pwl(0 {trim1_v} {t_change} {trim1_v} {t_change+t_edge} {trim1_to_v})
Vtrim2 trim2 0 pwl(0 {trim2_v} {t_change} {trim2_v} {t_change+t_edge} {trim2_to_v})
Vdtrim0 dtrim0 0 {dtrim0_v}
Vdtrim1 dtrim1 0 {dtrim1_v}
Vdtrim2 dtrim2 0 {dtrim2_v}
Vrtrim0 rtrim0 0 {rtrim0_v}
Vrtrim1 rtrim1 0 {rtrim1_v}

* The twin holds the new setting from the start with en = 000, on its own
* copy of the network and load. While en is 000 both rails ring alike, so
* at en's return the twin's nodes are the settled values of the new setting
* under the same ring.
Vband_twin band_twin 0 {band_to_v}
Vtrim0_twin trim0_twin 0 {trim0_to_v}
Vtrim1_twin trim1_twin 0 {trim1_to_v}
Vtrim2_twin trim2_twin 0 {trim2_to_v}
Voff off 0 0

Xswitched supply rail supply band en0 en1 en2 trim0 trim1 trim2 dtrim0 dtrim1 dtrim2 rtrim0 rtrim1 fire damped_rail l_pkg={l_pkg}
Xtwin supply twin supply band_twin off off off trim0_twin trim1_twin trim2_twin dtrim0 dtrim1 dtrim2 rtrim0 rtrim1 fire_twin damped_rail l_pkg={l_pkg}

* band-centre ring on both networks
Iload rail 0 sin(0 {i_ring} {f0} {t_load})
Iload_twin twin 0 sin(0 {i_ring} {f0} {t_load})

* AC drive of the twin's rail for the rail-to-y gain, zero in the transient
Igain_twin 0 twin dc 0 ac 1

.control
save v(rail) v(twin) v(en0) v(en1) v(band) v(trim0) v(fire)
save v(xswitched.xdut.sn0) v(xswitched.xdut.sp0) v(xswitched.xdut.pn0) v(xswitched.xdut.pp0) v(xswitched.xdut.hn0) v(xswitched.xdut.hp0)
save v(xswitched.xdut.sn1) v(xswitched.xdut.sp1) v(xswitched.xdut.pn1) v(xswitched.xdut.pp1) v(xswitched.xdut.hn1) v(xswitched.xdut.hp1)
save v(xswitched.xdut.sn2) v(xswitched.xdut.hn2) v(xswitched.xdut.hp2)
save v(xswitched.xdut.a0) v(xswitched.xdut.b0) v(xswitched.xdut.a1) v(xswitched.xdut.b1) v(xswitched.xdut.a2) v(xswitched.xdut.b2)
save v(xswitched.xdut.xdet.x) v(xswitched.xdut.xdet.xcore.y) v(xswitched.xdut.xdet.xcore.node_a) v(xswitched.xdut.xdet.xcore.z) v(xswitched.xdut.xdet.xcore_vquiet)
save v(xtwin.xdut.xdet.x) v(xtwin.xdut.xdet.xcore.y) v(xtwin.xdut.xdet.xcore.node_a) v(xtwin.xdut.xdet.xcore.z) v(xtwin.xdut.xdet.xcore_vquiet)
save v(xswitched.xdut.vbn) v(xswitched.xdut.vbp) v(xtwin.xdut.vbn) v(xtwin.xdut.vbp)
tran 10p $&t_stop 0 25p

* short names for the table
let en0 = v(en0)
let en1 = v(en1)
let band = v(band)
let trim0 = v(trim0)
let fire = v(fire)
let sn0 = v(xswitched.xdut.sn0)
let sp0 = v(xswitched.xdut.sp0)
let pn0 = v(xswitched.xdut.pn0)
let pp0 = v(xswitched.xdut.pp0)
let hn0 = v(xswitched.xdut.hn0)
let hp0 = v(xswitched.xdut.hp0)
let sn1 = v(xswitched.xdut.sn1)
let sp1 = v(xswitched.xdut.sp1)
let pn1 = v(xswitched.xdut.pn1)
let pp1 = v(xswitched.xdut.pp1)
let hn1 = v(xswitched.xdut.hn1)
let hp1 = v(xswitched.xdut.hp1)
let sn2 = v(xswitched.xdut.sn2)
let hn2 = v(xswitched.xdut.hn2)
let hp2 = v(xswitched.xdut.hp2)
let a0 = v(xswitched.xdut.a0)
let b0 = v(xswitched.xdut.b0)
let a1 = v(xswitched.xdut.a1)
let b1 = v(xswitched.xdut.b1)
let a2 = v(xswitched.xdut.a2)
let b2 = v(xswitched.xdut.b2)
let x = v(xswitched.xdut.xdet.x)
let y = v(xswitched.xdut.xdet.xcore.y)
let node_a = v(xswitched.xdut.xdet.xcore.node_a)
let z = v(xswitched.xdut.xdet.xcore.z)
let vquiet = v(xswitched.xdut.xdet.xcore_vquiet)
let vbn = v(xswitched.xdut.vbn)
let vbp = v(xswitched.xdut.vbp)
let x_twin = v(xtwin.xdut.xdet.x)
let y_twin = v(xtwin.xdut.xdet.xcore.y)
let node_a_twin = v(xtwin.xdut.xdet.xcore.node_a)
let z_twin = v(xtwin.xdut.xdet.xcore.z)
let vquiet_twin = v(xtwin.xdut.xdet.xcore_vquiet)
let vbn_twin = v(xtwin.xdut.vbn)
let vbp_twin = v(xtwin.xdut.vbp)
set wr_singlescale
set wr_vecnames
wrdata reconfig.txt v(rail) v(twin) en0 en1 band trim0 fire sn0 sp0 pn0 pp0 hn0 hp0 sn1 sp1 pn1 pp1 hn1 hp1 sn2 hn2 hp2 a0 b0 a1 b1 a2 b2 x y node_a z vquiet vbn vbp x_twin y_twin node_a_twin z_twin vquiet_twin vbn_twin vbp_twin
echo "clear $&t_clear" > reconfig.marks
echo "change $&t_change" >> reconfig.marks
echo "return $&t_return" >> reconfig.marks
echo "ring $&f_ring" >> reconfig.marks
echo "supply $&vddv" >> reconfig.marks

* rail-to-y gain of the twin at the new band's centre, to refer y to the rail
ac lin 1 $&f_to $&f_to
let gain_y = abs(v(xtwin.xdut.xdet.xcore.y)/v(twin))
echo "gain_y $&gain_y" >> reconfig.marks
.endc
.end
