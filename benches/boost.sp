caulkrail charge boost, restacked pair against the same pair held in H
.include ../spice/caulkrail_driver.sp
.include ../spice/caulkrail_switch.sp

.param tdroop=20n droop=0.05 tedge=0.5n tfire=150p

* rail sources, one per pair so the pairs do not trade charge
Vrs rs 0 PWL(0 {vdd} {tdroop} {vdd} {tdroop+tedge} {vdd-droop})
Rrs rs rails 0.05
Vrr rr 0 PWL(0 {vdd} {tdroop} {vdd} {tdroop+tedge} {vdd-droop})
Rrr rr railr 0.05

* ammeters, each pair with its driver behind its own
Vms rails vdds 0
Vmr railr vddr 0

* fire from the delay line, shared by three drivers
Vfire fsrc 0 PWL(0 0 {tdroop-tfire/2} 0 {tdroop+tfire/2} {vdd})
Rfire fsrc fire 200

* enables through the control logic's output resistance
Vens ensrc 0 {vdd}
Rens ensrc ens 1k
Rend 0 enr 1k

* restacked pair
Xds vdds 0 fire ens 0 sns sps pns pps hns hps caulkrail_driver
Xss vdds 0 as bs sns sps pns pps hns hps 0 0 0 0 caulkrail_switch
XC1s vdds as sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XC2s bs 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
* estimated bottom-plate and wiring load where C1's bottom plate moves
Cpas as 0 1p

* held-passive reference pair, en = 0
Xdr vddr 0 fire enr 0 snr spr pnr ppr hnr hpr caulkrail_driver
Xsr vddr 0 ar br snr spr pnr ppr hnr hpr 0 0 0 0 caulkrail_switch
XC1r vddr ar sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XC2r br 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
* estimated bottom-plate and wiring load, as on the restacked pair
Cpar ar 0 1p

* third driver on fire, as in the top level
Xdx vddr 0 fire enr 0 snx spx pnx ppx hnx hpx caulkrail_driver

.save fire sns sps as bs i(Vms) i(Vmr) v(rails)
.tran 5p 50n

.control
run
let vfull = v(rails)[0]
let vhalf = vfull/2
let v90 = 0.9*vfull
let v10 = 0.1*vfull
let tstart = 20e-9
let twindow = 25e-9
let tend = 50e-9

* charge into the rail over the dump window and at the end
meas tran qs_window integ i(Vms) from=$&tstart to=$&twindow
meas tran qr_window integ i(Vmr) from=$&tstart to=$&twindow
meas tran qs_final integ i(Vms) from=$&tstart to=$&tend
let ratio = qs_window/qr_window
let settled_fraction = qs_window/qs_final
let dump_pc = -qs_window*1e12
let held_pc = -qr_window*1e12
echo "ratio = $&ratio"
echo "settled_fraction = $&settled_fraction"
echo "dump_pc = $&dump_pc"
echo "held_pc = $&held_pc"

* fire at the driver pins to both joining-gate nodes at 90 percent
meas tran tfire_half when v(fire)=$&vhalf rise=1
meas tran tsn90 when v(sns)=$&v90 rise=1
meas tran tsp10 when v(sps)=$&v10 fall=1
let chain_ns = (max(tsn90, tsp10) - tfire_half)*1e9
echo "chain_ns = $&chain_ns"

* idle current of the restacked pair before the droop
meas tran idle_avg avg i(Vms) from=15e-9 to=19.9e-9
let idle_ua = idle_avg*1e6
echo "idle_ua = $&idle_ua"
.endc
.end
