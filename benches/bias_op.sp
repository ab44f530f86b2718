caulkrail bias operating point
.include ../spice/caulkrail_bias.sp

* supply and 10 uA reference with its own output resistance
Vdd vdd 0 {vdd}
Iref vdd ibias 10u
Rref vdd ibias 10meg

* the offset branch sees the trim node near mid-rail
Vtrim trimnode 0 0.9
Vsense trimnode ioff 0
Xbias vdd 0 ibias vbp vbn ioff caulkrail_bias

.control
op
let ioff_ua = i(Vsense)*1e6
let vgs_ref = v(vbn)
let vsg_head = v(vdd)-v(vbp)
echo "ioff_ua = $&ioff_ua"
echo "vbn_v = $&vgs_ref"
echo "vsg_head_v = $&vsg_head"
.endc
.end
