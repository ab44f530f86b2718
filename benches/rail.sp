* rail network with one caulkrail
* Package R and L from the supply to the die node, the die's own 1.39 nF, and
* the damper, whose six MIM capacitors complete C = 1.69 nF. The reference
* current and the logic levels come from the supply side through their own
* source impedances, so they stay quiet while the die rings.
.subckt damped_rail supply die ibias_in band_in en0_in en1_in en2_in trim0_in trim1_in trim2_in dtrim0_in dtrim1_in dtrim2_in rtrim0_in rtrim1_in fire l_pkg=1.5n
Rpkg supply pkg 0.28
Lpkg pkg die {l_pkg}
Cdie die 0 1.39n

* 10 uA reference with 10 Mohm of output resistance
Iref ibias_in ibias 10u
Rref ibias_in ibias 10meg

* static controls
Rband band_in band 1k
Ren0 en0_in en0 1k
Ren1 en1_in en1 1k
Ren2 en2_in en2 1k
Rtrim0 trim0_in trim0 1k
Rtrim1 trim1_in trim1 1k
Rtrim2 trim2_in trim2 1k
Rdtrim0 dtrim0_in dtrim0 1k
Rdtrim1 dtrim1_in dtrim1 1k
Rdtrim2 dtrim2_in dtrim2 1k
Rrtrim0 rtrim0_in rtrim0 1k
Rrtrim1 rtrim1_in rtrim1 1k

Xdut die 0 ibias band en0 en1 en2 trim0 trim1 trim2 dtrim0 dtrim1 dtrim2 rtrim0 rtrim1 fire caulkrail
.ends

* the same network with plain MIM decap in place of the damper
.subckt plain_rail supply die l_pkg=1.5n
Rpkg supply pkg 0.28
Lpkg pkg die {l_pkg}
Cdie die 0 1.39n
XC0 die 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XC1 die 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XC2 die 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XC3 die 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XC4 die 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XC5 die 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
.ends
