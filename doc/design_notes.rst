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

Whole circuit
-------------

Dump one nanosecond after the trough
   The first whole-circuit run (``benches/suppression.sp``, tt, high band)
   gave 1.3 dB. The joining gates rose about 1 ns after the switched rail's
   trough, and the 100 ohm soft restore, which saturates near 4 mA, left
   each pair only half restored when the next firing came. The detector's
   first low-pass pole moved from 300 MHz to about 1 GHz (0.25 pF on 600
   ohm) and the feedback pole from 300 to about 500 MHz, which took about
   0.5 ns out of the chain, and the restore devices doubled to about 50 ohm.
   Runs of the same deck at tt gave 5.4 dB with the restore alone, 6.6 dB
   with the first pole at 600 MHz as well, and 8.3 dB with both poles moved.
   The detector's gain at 1 GHz rose from 0.021 to 0.046 (``det_op``, tt),
   inside the 0.08 that the false-trigger budget allows.

Stronger restore
   A restore of 33 ohm or less (three or more times the first size) gave 3.0
   to 3.4 dB at tt, because the loop then fired on alternate cycles. A hard
   restore at 5 ohm gave -2.4 dB, as the plan's estimate warned.

Relay oscillation after a load step
   After the 60 mA step of ``benches/step.sp`` (tt, high band) the damper
   went on firing every 7 ns with the rail ringing 85 mV peak-to-peak, long
   after the twin had settled (14 late firings, second-cycle ringing 8.5 dB
   worse than passive). One firing's dump and restore moved the rail past
   threshold by themselves: a relay with about 1.6 ns of delay in the loop
   finds -180 degrees near 140 MHz, where the die still presents over 1 ohm.
   A slower restore (100 ohm) did not stop it, and neither did 0.25 ns less
   delay. An exploratory behavioural model of the rail and the damper (ideal
   comparator with a fixed delay and resistive switches, not yet part of
   the project) showed that a minimum firing period of about 8 ns (high band) stops it without costing
   suppression, so the delay line now holds a new firing until 8 ns (19 ns
   in the low band) after the last one started. In the same change the high
   band bypasses the starved stages, and the output buffer was sized for the
   three drivers' 200 fF.

Period timer against the relay oscillation
   The minimum-period timer (89 fF charged by a 10 uA copy) holds firings
   9.8 ns apart at tt, 11.6 ns at ss_cold and 8.2 ns at ff_cold
   (``delay_line``, high band), longer than the 8 ns aimed at, because the
   node carries about 16 fF of its own and the copy falls at ss_cold. At the
   ss corners the whole circuit therefore skips every other firing of the
   100 MHz ring and the gates land 3.5 to 4 ns after the trough (sign-off
   run, ``trough``). Cutting the capacitor to 70 fF (8.1 ns at tt) brought
   the relay oscillation back at tt (12 late firings after the step, high
   band), so 89 fF stays. The window between the oscillation's period and
   the resonance period is too narrow for a C V/I timer over corners, and
   the oscillation at ff_cold (7 late firings) has a period above 8.2 ns.
   The limit cycle needs a fix at its cause (the size and timing of the
   restore) rather than a longer timer.

Low-band oscillation at the lowest trim code
   At trim code 0 (about 20 mV) the low band fires every 36.8 ns after the
   60 mA step, with the rail ringing about 60 mV peak-to-peak, 6 late
   firings at tt (``step`` with ``trim_fixed=0``, sign-off run), as the
   second review of the plan predicted for 18 mV. The exploratory model
   reproduces it and shows that a slower low-band restore makes it worse
   (10 to 12 late firings), while small changes of delay or H timing move it
   either way. It is not fixed.

Band capacitor of the period timer not emptied
   With the low-band capacitor behind its band gate, the 0.3 ns start pulse
   emptied the timer node but not the capacitor (the gate and 166 fF make
   about 1.5 ns), so charge flowed back and a larger capacitor gave a
   shorter period (13.1 ns against 14.9 ns). The band capacitor now has its
   own reset device, and 125 fF gives 19.3 ns at tt, 21.5 ns at ss_cold and
   16.5 ns at ff_cold.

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

A SIN source's phase holds before its delay
   The first false-trigger deck built the 1 GHz burst from two SIN sources
   with a 90 degree phase, the second cancelling the first after 200 ns.
   ngspice holds a SIN source at its starting value before its delay, so
   the cancelling source drew 0.64 A of DC through the package from t = 0,
   and the twin's ring check failed at 357 mV. The burst is now a
   behavioural current source in the bench that is zero outside its window.

Trough of a fitted sine
   Settled firings were first measured against the trough of a 100 MHz sine
   fitted to the switched rail over one period. The dump gives the switched
   rail a fast rise, which pulls the fitted trough about a quarter period
   early, so a firing at the rail's lowest point read about +2.1 ns
   (``trough``, tt). They are now measured against the switched rail's own
   lowest point within half a period, which read +1.29 ns on the same run.

False-trigger run time
   With a 10 ps step limit the false-trigger deck took about 5 minutes at tt,
   against a budget of 45 s. A 40 ps limit (25 points a period of the 1 GHz
   sine) gave the same figures (no firing, twin ring 3.64 mV, high band) in
   73 s.
