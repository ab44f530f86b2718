Design notes
============

Each failure met while building caulkrail is kept here with its cause and
its fix, block by block. Figures name the bench and corner that gave them,
and all come from schematic runs.

Delay line
----------

Unequal edges in the high band
   The high-band delay of ``benches/delay_line.sp`` at tt was 0.22 ns on one
   edge and 0.29 ns on the other. The first buffer inverter (1/2 um) was too
   weak for its load and tripped low. It was resized to 1.5/5 um.

Header and footer copies unequal
   Single wide copies of the bias diodes (pfet 60 um, nfet 30 um) carried
   152 and 175 uA, because of the kit's width-dependent threshold shift.
   The copies are now repeated unit devices (m= on the kit device) of the
   bias diodes' own sizes.

Low-band edges 12 % apart at ss_cold
   The starved inverter has a band of input voltage where neither device
   switches, and at ss_cold it sits off-centre because the lvt pfet's
   threshold rises more than the nfet's. Widening the inner pfet from 4 to
   6 um brings the mismatch to 7.6 %.

Kick-back on vbn and vbp
   Switching stages kicked the bias gates by about 20 mV, which shortened
   the delay by about 10 %. The hold capacitors on vbn and vbp in the bias
   block became lvt devices (a regular pfet capacitor gives only 0.23 pF at
   ss_cold against 0.61 pF for an lvt one of the same size), four of them on
   each node, which cuts the kick to about 5 mV.

Stronger band gate
   A 4/8 um band gate brought the low-band edge mismatch to 4.6 % but
   lengthened the delay to 2.67 ns and raised the ff_cold high-band edge
   mismatch to 48 ps. The 2/4 um gate was kept.

Driver and switch
-----------------

Parameters in control-block measures
   Measures in ``benches/boost.sp`` that used ``{vdd}`` inside ``.control``
   failed, because ngspice does not read deck parameters there. The supply
   is now read from a node into a vector.

False overlap from charge sharing
   With the S request at the top of the three-input NAND that drives the
   TG_m pfet gate, charge sharing dipped sp below 90 % early in the second
   and later firings. The request now drives the bottom of the stack.

H delay out of range
   The RC that delays H gave 2.7 ns with 8 um of res_high_po and 4.3 ns with
   18 um. 26 um gives 5.8 ns at tt, but the spread over corners is 4.0 ns
   (ff_cold) to 8.8 ns (ss_cold), because the resistor and MIM corners add
   to the slow gates after the RC. A plain RC cannot hold 5 to 8 ns at every
   corner.

Break-before-make against chain delay
   Cross-coupling the first stage alone let S overlap H by 80 to 170 ps at
   the 10 and 90 % levels. The S gates now sense the real hp, pp and hn
   nodes through wide hold devices. The gap is positive at 50 % of swing at
   every corner, and S still starts to turn on 10 to 60 ps before the last P
   or H gate is fully off.

TG_m size
   TG_m was cut from 200/100 um to 160/60 um (nfet/pfet) to lower the gate
   load, since the lvt pfet is about 4.7 times weaker per um than the nfet
   at mid-rail at ss_cold. The settled fraction of the dump at 5 ns at
   ss_cold is still 0.966 in ``benches/boost.sp``.

Top level and benches
---------------------

Parameters with unit suffixes
   ``.param f0 = {1/(2*pi*sqrt(l_pkg*1.69n))}`` failed in the kit's
   compatibility mode, which neither reads unit suffixes inside an
   expression nor defines pi. Expressions now use plain exponents and the
   number itself.

Conditional netlist section
   A ``.if`` block that held fire low for the 0 dB check made ngspice lose
   the kit's resistor and capacitor parameters. The check now uses a
   resistor whose value is a parameter (1 ohm when the check runs, 1 Tohm
   otherwise).
