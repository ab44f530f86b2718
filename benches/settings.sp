* operating settings shared by the whole-circuit benches
* band 1: 1.5 nH, 100 MHz, 32 mA, en = 011. band 0: 9 nH, 40.8 MHz, 5.3 mA, en = 001.
.param band=1
.param l_pkg = {band > 0.5 ? 1.5e-9 : 9e-9}
.param f0 = {1/(2*3.14159265*sqrt(l_pkg*1.69e-9))}
.param period = {1/f0}
.param i_ring = {band > 0.5 ? 0.032 : 0.0053}
.param en_code = {band > 0.5 ? 3 : 1}

* trim code that the trim procedure selects for this process corner, read from
* the kit's oxide-thickness corner parameter (ss thick, ff thin)
.include trim_code.inc
.include dtrim_code.inc
.include rtrim_code.inc
.param trim_selected = {sw_tox_lv_corner > 4.22e-9 ? trim_code_ss : (sw_tox_lv_corner < 4.07e-9 ? trim_code_ff : trim_code_tt)}
.param dtrim_selected = {sw_tox_lv_corner > 4.22e-9 ? dtrim_code_ss : (sw_tox_lv_corner < 4.07e-9 ? dtrim_code_ff : dtrim_code_tt)}
.param rtrim_selected = {sw_tox_lv_corner > 4.22e-9 ? rtrim_code_ss : (sw_tox_lv_corner < 4.07e-9 ? rtrim_code_ff : rtrim_code_tt)}

* a bench may fix any code instead (trim_fixed, dtrim_fixed from 0 to 7, rtrim_fixed from 0 to 3)
.param trim_fixed = -1
.param trim_code = {trim_fixed >= 0 ? trim_fixed : trim_selected}
.param dtrim_fixed = -1
.param dtrim_code = {dtrim_fixed >= 0 ? dtrim_fixed : dtrim_selected}
.param rtrim_fixed = -1
.param rtrim_code = {rtrim_fixed >= 0 ? rtrim_fixed : rtrim_selected}

* logic levels of the codes
.param en0_v = {vdd*(en_code - 2*floor(en_code/2))}
.param en1_v = {vdd*(floor(en_code/2) - 2*floor(en_code/4))}
.param en2_v = {vdd*floor(en_code/4)}
.param trim0_v = {vdd*(trim_code - 2*floor(trim_code/2))}
.param trim1_v = {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
.param trim2_v = {vdd*floor(trim_code/4)}
.param dtrim0_v = {vdd*(dtrim_code - 2*floor(dtrim_code/2))}
.param dtrim1_v = {vdd*(floor(dtrim_code/2) - 2*floor(dtrim_code/4))}
.param dtrim2_v = {vdd*floor(dtrim_code/4)}
.param rtrim0_v = {vdd*(rtrim_code - 2*floor(rtrim_code/2))}
.param rtrim1_v = {vdd*floor(rtrim_code/2)}
.param band_v = {vdd*band}
