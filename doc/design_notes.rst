Design notes
============

Each failure met while building caulkrail is kept here with its cause and
its fix, block by block. Figures name the bench and corner that gave them.
Block runs are on the schematic unless a note says extracted. Whole-circuit
runs made after the bias, delay line and drivers were drawn simulate those
three extracted and the detector and switches on the schematic, as
signoff/caulkrail.toml does.

Detector
--------

Resistor trim against a high-pass at f0
   With the high-pass corner moved to f0, the input resistance that the trim
   array switched also set the corner, so V_SW went as
   I_off·sqrt(R² + Xc²): the steps were uneven, the corner moved with the
   code, and no code gave 4 mV steps around 30 mV. The array became one fixed
   res_high_po and the offset current is trimmed instead, in 0.625 uA units
   of separate lvt devices (4 units at code 0, 11 at code 7), which gives
   3.84 mV a code at tt (``vsw``).

Minimum lvt pfet length
   An lvt pfet drawn at L = 0.15 um stopped ngspice with a model-name error.
   The kit's shortest lvt pfet is 0.35 um.

1 GHz gain without the trim switches
   Removing the array's switch devices from node_a raised the high band's
   1 GHz gain from 0.046 to 0.13 (``det_op``, tt), because their junctions
   had made an unplanned low-pass. A pole in front of the gain stage brought
   the linear 1 GHz margin at ff_cold from 3.8 to 6.4 dB but cost about 17
   degrees at f0 at tt and 28 at ss_hot, so the level crossing came after
   the phase event at the slow corners. The pole was removed: the level path
   then leads the droop by 4.7 degrees at tt and lags it by 18.7 at ss_hot,
   and ``false_trigger`` at ff_cold in the high band still counts no firing
   with the linear margin at 0.6 dB, because the gain stage does not follow
   1 GHz.

Phase pole loaded by the phase inverter
   A phase pole tapped from the first stage's output lagged 73 degrees in the
   high band and 54 in the low band instead of about 35, because the
   self-biased inverter's input resistance, Rfb/(1 + A), loads it and moves
   with frequency and corner. The phase path taps the rail instead.

Slow phase decision
   A self-biased phase inverter at L = 1 um (7 uA) put det 4.9 ns after the
   zero crossing in the low band. At 17 uA the first cut still took 1.16 ns
   (``det_cmp``, tt), and the waveform showed why: its skewed second stage
   tripped 0.3 V up the first stage's sinusoidal swing, which is about 40 mV
   up the rail copy, so the event also moved with the ring's amplitude. The
   second stage is now matched to the first and trips at its rest, a third
   matched stage follows on the rail, and only the fourth is skewed, where
   the signal already swings rail to rail. The inverter chain's own lag (44
   degrees at 100 MHz at tt) now replaces the RC pole in the high band.

Kick from det into the skewed node
   With s4's pfet next to det in the output NOR, det's falling edge pulled
   the weakly held s4 to -0.55 V through the pfet's gate-drain capacitance.
   s4's pfet now sits at the rail end of the stack.

Band-pass figure normalised by a misread gain
   ``det_op`` normalises the band-pass by a DC gain taken from a 5 % step of
   the reference current. That step also moves the quiet supply and the trip
   point, so the gain reads 3.4 for a stage whose open-loop gain is 44, and
   the band-pass figure is about 1.6 times the true gain. The figures are
   kept as they are, for comparison with the earlier runs, and V_SW is
   measured directly by ``vsw``.

Extracted detector in the whole-circuit benches (not taken)
   Extracted, the detector put det 1.3 ns (tt) to 1.7 ns (ss_cold) later
   after the phase path's zero crossing than its schematic
   (``det_cmp``, 91 mV ring, signoff/caulkrail_detector.toml): s1, the
   self-biased inverter's output, carries 11.8 fF of wiring against a few fF
   of gates, at about 80 ps a fF. A resized detector was drawn and run: the
   three matched phase inverters three times wider (51 uA each at tt), the
   skewed stage and the level buffer's second inverter twice, RFB 100 k, the
   coupling split into 118 fF alone in the high band (its corner against z's
   input resistance then leads f0) and 1.9 pF more through a band switch in
   the low band, and RQ 1.0 um long. Extracted, its phase event led the
   trough by 1.49 and 1.89 ns on 20 and 100 mV rings at tt (the committed
   schematic: 1.14 and 1.49 ns) and by 0.67 and 1.38 ns at ss_cold (0.63 and
   1.08). Its level path stayed about 0.4 ns late against the schematic
   (level crossing 1.88 ns before the trough at tt against 2.29 ns): the
   phase path's s2, s3 and s4 couple 0.5 to 0.8 fF each into x, y and g, and
   an AC run from the rail showed a notch in y at 110 MHz (0.87 against 3.66
   on the schematic). With the output NOR moved beside the phase stacks the
   notch went and the level crossing came to 2.01 ns.
   The sign-off run of signoff/caulkrail.toml with that detector extracted
   (bias, delay line and drivers extracted too) gave a high band of 6.20,
   1.96, 2.82 and 6.15 dB at tt, ss_hot, ss_cold and ff_cold, a low band of
   6.84, 6.43, 6.94 and 6.03 dB, trough_timing 0.93 ns at ss_hot (met on the
   schematic) and 12 to 14 late firings after the step at every corner. The
   step run at tt shows why: after the step the damper fires every 7.45 ns
   and holds a 134 MHz ring of 80 mV peak-to-peak while the passive twin
   settles. The schematic detector does the same with its delay trim two
   codes later (``step``, tt, dtrim_fixed=3, about 0.55 ns later: 13 late
   firings; 0 at the selected code), so a level path half a nanosecond late
   is enough for the loop to ring on its own. Two more runs of the resized
   detector did not clear it: with the NOR beside the phase stacks, 14 late
   firings at tt and 2.05 dB at ss_hot in the high band; with the high-band
   coupling at 15 um (phase event 0.97 and 1.37 ns ahead of the trough at
   tt on 20 and 100 mV rings, near the committed schematic's 1.14 and
   1.49 ns, det 1.20 ns ahead on the 91 mV ring against 1.34 ns), 14 late
   firings at tt again. The extraction of that last detector was then run
   with parts of its wiring capacitance taken out (``step``, tt, high band,
   the project's own netlist given to signoff as the detector's
   extraction): without the 85 fF to the rail, or without every coupling
   between two signal nets (357 fF), the loop still rang (14 late
   firings); without the 298 fF on the phase path (z, p, s1 to s4), 14;
   without the 258 fF on the level path's input network (filt, node_a and
   the offset and band nodes), 13; without the 55 fF on x, y, g, d1, d2,
   det and the NOR's inner node, none, as on the schematic; and without
   either half of those 55 fF alone (28 fF on x, y and cflow, or 31 fF on
   g, d1, d2, det and the NOR), 14 again. So the first stage's output and
   the comparator and buffer after it, together, are what the loop cannot
   spare: the level delay from the first stage to det, the detector's own
   row, is the fix to make before the extraction can stand in the
   whole-circuit benches. They stay on the committed detector's schematic,
   and the resized design is not taken (signoff/pending).
   The resized detector also needed 264 uA in its phase path at ff_cold,
   which put the quiet supply's drop at 63 mV against the plan's 50 mV, and
   the quiescent current at tt at 316 uA.

Level path slowed by its wiring (level_delay, three attempts)
   The extracted detector takes 1.095 ns from the level crossing to det at
   ss_cold against its own row's 1.0 ns (0.69 ns at tt; 0.77 ns on the
   schematic at ss_cold). On the resized detector above, the segment times
   of ``det_cmp`` (extracted, ss_cold) put 0.17 ns of the difference on g,
   the gain stage's output, 0.07 ns on d1 and 0.03 ns each on d2 and det.
   Three attempts there, each extracted at ss_cold unless said: the level
   buffer's second inverter twice as wide for the NOR's 8 um gate, 1.092 ns;
   its first inverter at 0.7 times, to unload g, 1.108 ns; and the gain
   stage at 0.5, 0.75, 1.5 and 2 times its width (schematic), level delays
   of 0.88, 0.82, 0.81 and 0.86 ns against 0.79 ns, with det at most
   0.07 ns earlier, since a wider gain stage loads y as much as it speeds g.
   The row stays open in signoff/pending with the committed detector's
   1.095 ns.

Where the committed detector's drawn wiring costs time
   Extracted at tt (``det_cmp``, signoff/caulkrail_detector.toml, 91 mV
   ring), the committed detector's level crossing leads the trough by
   1.90 ns against 2.29 ns on its schematic, and its phase event by -0.50
   and 0.07 ns on 20 and 100 mV rings against 1.14 and 1.49 ns. The same
   extraction was run with single parts of its capacitance taken out (the
   project's copy of the netlist given to signoff as the detector's
   extraction, a study only). Without the 5.9 fF that couples x to y (4.3 fF
   directly, where their tracks share the channel for 10 um and their
   verticals run 1 um apart, and 1.6 fF through cflow), the level crossing
   came to 2.01 ns, so that coupling, which nearly doubles the 4.5 fF of
   feedback, is 0.11 ns of the level path's 0.39 ns. Without the 11.8 fF on
   s1 (3.4 fF of it to z, where both run about 45 um in met4 to XRfb), the
   phase event came to 0.47 and 0.99 ns, so s1, whose output resistance is
   about 120 kohm, is about 1 ns of the phase path's 1.6 ns. A detector
   whose extraction can stand in the whole-circuit benches needs XRfb beside
   the phase inverters, x and y apart, and a level path faster by about
   0.4 ns.

XRfb beside the phase inverters, x and y apart (drawn; still not in the loop)
   The layout now puts XRfb between the feedback resistors and the band, its
   heads 4 um from the phase stacks, and XRf and XRt to its left. x runs in
   met2 and y in met4 a micron higher over XRfb's heads, each up a lane of
   its own beside the band; the band's channel keeps a track between x and
   y; and node_a is the top plate of CHP and CHPB, so the met3 bottom
   plate's parasitic to the quiet capacitor's straps under it loads filt and
   hplow. Extracted (signoff/caulkrail_detector.toml, DRC and LVS clean),
   s1 carries 8.5 fF against 11.8, x and y couple by 3.1 fF against 4.3,
   node_a carries 96 fF against 118, and x and y each gain about 3 fF to
   ground on their longer runs; the wiring comes to 1,737 fF against 1,723.
   ``det_cmp`` at tt: the phase event leads the trough by -0.30 and 0.31 ns
   on 20 and 100 mV rings (-0.50 and 0.07 before), det by 0.05 ns (-0.20
   before; 1.34 on the schematic), the level crossing by 1.90 ns (1.90
   before; 2.29 on the schematic), and level_delay is 0.70 ns (0.69). At
   ss_cold det leads by -0.89 ns (-1.14) and level_delay is 1.098 ns
   (1.095), so the detector's own row stays open. The phase path gained a
   quarter of a nanosecond; the level path gained nothing, since what the
   coupling gave back the longer runs took.

   Where the rest goes, from the extraction before this change with single
   parts taken out of the netlist (``det_cmp`` at tt, a study only): with
   s1's wiring gone, removing s2's as well moves det 0.20 ns earlier, s3's
   0.16, s4's 0.31 (11.9 fF, its run to the output NOR in the band's middle)
   and z's 0.15; with all of the phase path's wiring gone the phase event
   comes to 1.16 and 1.51 ns, the schematic's. On the level path, removing
   x's wiring moves the crossing 0.09 ns earlier, y's 0.18, node_a's 0.11,
   filt's 0.05 and cflow's 0.03; with all of those gone it comes to 2.24 ns
   against 2.29. Each phase inverter drives about 120 kohm, so every femtofarad
   of the phase path costs about 0.1 ns.

   Phase path three times wider (a study, not taken): the three matched
   inverters at three times their widths and the skewed stage at twice,
   drawn and extracted, put the phase event at 0.64 and 1.10 ns and det at
   0.92 ns ahead of the trough at tt, and det at 0.29 ns at ss_cold, but
   took the phase path to 155 uA and the quiescent current to 314 uA at tt,
   and the quiet supply's drop to 68 mV at ff_cold (``det_op`` and ``iq``,
   schematic). With it the delay-trim procedure picks code 0 at tt, 0 at ss
   (0.34 ns late) and 1 at ff, and ``trough`` at tt is met (0.19 to
   0.22 ns), but after the load step (``step``, tt, high band, drawn
   detector, bias, delay line and drivers extracted) the damper never stops:
   14 late firings at delay code 0 and 13 at code 1. The waveform shows S
   firing every cycle from the first droop on, the first droop not reduced,
   and the ring growing over three cycles to a 74 mV peak-to-peak
   oscillation at about 135 MHz that lasts to the end of the run while the
   held twin settles in four cycles.

   The committed sizing, drawn as above, in the whole circuit at tt (signoff
   sim of ``suppression``, ``trough`` and ``step`` with the detector's
   layout key, high band, selected codes): suppression 5.56 dB (6.85 on the
   schematic), the first firing 1.08 ns late against the trough (settled
   0.55 ns), and 13 late firings after the step. So the drawn detector's
   level path, about 0.4 ns later to its crossing and 0.18 ns later from
   there to det than the schematic's, is enough to turn the present loop's
   response to a load step into a sustained oscillation, as the resized
   detector's runs above showed. The cause is the loop's: S carries the
   chain's delay and the restore starts near the crest and draws most of
   its charge on the falling half, which makes the damper's fundamental
   inductive and moves the loop's own resonance to 135 to 140 MHz, the
   frequency seen here (Design review of the plan, Third review, after the
   loop at every corner, rows 19 and 20; the loop change is still to be
   built).

   The restore trim is the one lever of the present loop that moved this
   (``step``, high band, drawn detector, delay code 0 unless said). With
   the committed sizing drawn: 0 late firings at tt with restore code 0
   (132 ohm, a 7.0 ns time constant) against 13 or 14 at codes 1 to 3;
   0 at ss_hot with code 1 (7.0 ns at the ss trim point, ``restore``)
   against 12 with code 3, the selected one; 0 at ff_cold with code 0 and
   delay code 1. The slower
   restore leaves each pair part-full at the next dump, so each kick is
   smaller and less of the restore's charge is drawn on the falling half.
   It costs the suppression that the specification asks for: at tt with code 0 the
   high band gives 4.65 dB and the low band 5.86 dB (committed sizing;
   trough's first firing 0.82 ns late), and 5.21 and 5.73 dB with the
   phase path three times wider (trough -0.05 to +0.09 ns), where code 1
   gives 6.70 dB in the high band but rings after the step (14 late
   firings). All three pairs (en = 111) with code 0 gave 4.15 dB and 15
   late firings. No code of the present loop gives both 6 dB and a loop
   that settles with the drawn detector, so the whole-circuit benches stay
   on the detector's schematic until the loop change takes that delay, and
   the wider phase path is not taken, since it buys no working loop for its
   97 uA.

Drawing the phase output
   Adding ph's buffer stacks moved the detector's band and three checks
   failed in turn: a met3 vquiet exit 0.2 um from a vquiet strap's stack
   (joined now in met3 when closer than a drop's spacing), a met1 notch
   where a band pin met a quiet-capacitor strap's pad, and merged via3 cuts
   where an exit fell on a strap. Moving the band (BAND_GAP 4.5 to 5.4 um)
   cleared the last two; the driver's new stacks put an upper and a lower
   pin's via pads 0.12 um apart, cleared by 0.1 um more between the channel's
   halves. A clean-clone CI run with a make bench beside it on the same cores
   timed out three ff_cold runs (suppression, trough, model); the limits of
   those benches are now 20, 20 and 40 minutes.

Delay line
----------

Unequal edges in the high band
   The high-band delay of ``benches/delay_line.sp`` at tt was 0.22 ns on one
   edge and 0.29 ns on the other. The first buffer inverter (1/2 um) was too
   weak for its load and tripped low. It was resized to 1.5/5 um.

Header and footer copies unequal
   Single wide copies of the bias diodes (pfet 60 um, nfet 30 um) carried
   152 and 175 uA, because of the kit's width-dependent threshold shift.
   The copies are now repeated unit devices of the bias diodes' own sizes,
   each a separate instance, so that each draws its own mismatch (m= on one
   device gave all fifteen the same draw).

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

Timer removed, delay trim added
   The minimum firing period is gone (see the second review, row 11). Both
   bands now pass through the two starved stages, whose loads are the band
   capacitor and a 3-bit delay trim of 17, 33 and 67 fF per stage. The first
   cut drove every trim capacitor through the same small gate, and bit 2
   added less delay than bits 0 and 1 together (0.63 against 0.66 ns,
   ``chain`` at tt), because its gate's RC was comparable to the edge. Each
   bit's gate now scales with its capacitor, and the steps are 0.24 to
   0.28 ns over the range. The first cut also had the trim gates' polarity
   swapped, so code 0 loaded every capacitor.

Band-capacitor table beyond 11 um
   ``make tables`` failed at a 12.5 um band capacitor, because the delay-line
   deck's second det pulse at 11 ns came before the slow stage had passed the
   first. The timer's second pulse is gone from the deck, and the table's
   sweep no longer depends on it.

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

H after the whole low-band period
   H now closes about 41 ns after the last firing (``driver``, tt; 28 ns at
   ff_cold), longer than a low-band period at every corner, so a pair that
   fires every cycle restores through P alone and H never steps the rail
   inside the ring. The delay is five 26 um res_high_po segments into a 0.4
   pF MIM.

Restore through a kit resistor
   P is now an 84 ohm res_generic_po (20/35 um) in series with an nfet of 48
   um and a pfet of 160 um, each under 20 ohm at ss_hot, so the restore
   spreads about +-15 % over corners instead of four times.

Junction areas of the restore paths
   The first restore trim gave its multi-finger devices the junction area
   of one finger, about 1/nf of the whole, where every other device in the
   project carries its whole area, so the restore's inner nodes had too
   little junction capacitance. The areas are now the whole device's. The
   restore codes came out the same (``make rtrim-codes``: 5.57 ns on a at
   tt, within 0.01 ns of before), and the sign-off run then gave 6.85,
   3.85, 5.01 and 7.45 dB in the high band at tt, ss_hot, ss_cold and
   ff_cold (6.67, 3.86, 5.02 and 7.47 dB before).

en change at fire's rising edge (en_latch, not met)
   ``benches/en_latch.sp`` holds 65 copies of the driver, each with its
   switch and MIM pair loaded as in ``driver`` and with its own fire and en.
   fire pulses at 100 MHz with the detector's 3.7 ns width (``det_cmp``, tt,
   high band) and 150 ps edges through 200 ohm. en steps once through
   1 kohm with a 200 ps edge, falling (``en_rise=0``) or rising
   (``en_rise=1``), at an offset from the third pulse's rising edge. The
   offsets run from -800 to +300 ps in 20 ps steps and over the rest of the
   period in 1 ns steps, measured at the driver's pins at half swing. The
   fine steps start at -800 ps because the first tt run, which started at
   -300 ps, was already cutting pulses there. The driver is simulated from
   its extraction (its ``layout`` key in signoff/caulkrail.toml) and the
   switch from its schematic.

   A switch is on while its nfet gate is above half swing or its pfet gate
   below it. Away from the en step, every pulse of one kind has the same
   on-time to the 5 ps print step. A pulse that starts from H (the first
   after a fire pulse without S) is 10 to 25 ps shorter than one that
   starts from P, so each kind is held to its own full length. A pulse more
   than 0.1 ns short of it is counted as cut. That is four times the
   largest difference between the two kinds, and an eighth of the 0.8 ns
   either way that ``trough_timing`` allows. A runt is an S gate that
   passes 10 % of its swing without S coming on. Each line below comes from
   the two runs ``signoff sim signoff/caulkrail.toml en_latch --corner C
   --at en_rise=E``. Offsets are en against fire, and S starts are taken
   from fire's edge (0.26, 0.35, 0.35 and 0.18 ns when undisturbed).

   ========  ==========  ==========  ============  ============  ============  ==========
   Corner    cut_pulses  overlap_ns  en falls,     S on in cut   en rises,     Latest S
             (falls,     (falls,     cut window    pulses (ns)   late window   start (ns)
             rises)      rises)      (ps)                        (ps)
   ========  ==========  ==========  ============  ============  ============  ==========
   tt        11, 6       0.235, 0    -347 to -147  0.36 to 0.89  -303 to -204  0.69
   ss_hot    17, 13      0.465, 0    -446 to -126  0.43 to 1.43  -564 to -344  1.49
   ss_cold   16, 12      0.205, 0    -546 to -246  0.64 to 3.07  -523 to -304  1.81
   ff_cold   8, 3        0.13, 0.01  -288 to -148  0.32 to 0.59  -163 to -124  0.60
   ========  ==========  ==========  ============  ============  ============  ==========

   en_latch_cut fails in every run, en_latch_overlap fails whenever en falls
   and, at ff_cold, when it rises, and no run has a runt. An en that falls
   earlier than the window skips the pulse, and one that falls later leaves
   it whole. An en that rises earlier than its window gives a full pulse,
   and one that rises later gives none until the next fire pulse.

   The waveforms show why. The latch is still open when en arrives, but en
   takes 0.40 to 0.44 ns at tt (0.28 to 0.70 ns over the corners) to pass
   the clocked inverter and the stage that drives enl's 50 fF, while S
   starts 0.24 to 0.26 ns after fire. An en that arrives 0.15 to 0.35 ns
   before fire's edge at tt is still taken by the latch, but it reaches the
   first stage after S has started. A falling enl then ends S early, and P
   and H come back as the joining gate lets them. Where enl passes half
   swing within about 0.1 ns after fire, pn stalls above half swing (1.15
   to 1.5 V in tt copies 23 to 25), because its fire and enl nfets are only
   3 um and, once enl falls, only the sn pfet holds its pull-up off. sn
   senses hn and the S request but not pn, so it rises through half swing
   with the P nfet still on. The worst case is ss_hot copy 18 (-446 ps),
   where sn peaks at 1.55 V for 150 ps with pn near 1.35 V and pp below
   half swing, so both P devices conduct alongside TG_m's nfet. A
   rising enl starts S late instead. P and H still go off first at half
   swing, except in ff_cold copy 34 (-124 ps), where pn stays above half
   swing for 10 ps after sn passes it.

   Near the late end of each window the latch resolves slowly, since its
   only feedback is the weak L = 0.5 um keeper. In ss_cold copy 26 (en
   rising 284 ps ahead), enl stays between 0.50 and 0.77 V until the latch
   reopens after the pulse. In copy 25 (304 ps ahead), it resolves after
   about 1.5 ns and S starts 1.81 ns late. An offset between two 20 ps steps can therefore give an S
   pulse of any length down to none, and the grid does not rule out a runt
   there. The ten-phase ``en_write`` run moves its write 1 ns at a time,
   more than any of these windows are wide, so it can step over them, and
   at tt it did. The driver is not changed here, so en_latch_cut and
   en_latch_overlap stay open.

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

Loop change at the corners
   With the timer gone, the phase condition on det, the delay trim and a
   fixed 84 ohm restore, the first sign-off run gave 6.23 dB (tt), 2.65 dB
   (ss_hot), 3.58 dB (ss_cold) and 2.95 dB (ff_cold) in the high band and
   5.91 to 6.61 dB in the low band, with every trough error within -0.28 to
   +0.94 ns (schematic, bias and driver extracted). At ff_cold the firings
   came at irregular intervals (7.5 to 12 ns): the fast restore drew the
   pairs' charge within about 3.6 ns of the dump and made an early trough of
   its own. The loop model, given the same block figures, gave 7.79, 5.13
   and 2.96 dB and showed the high band's suppression falling off a cliff
   when the restore's time constant drops under about 4.5 ns. A 1.4 times
   longer restore resistor gave 6.86 dB at ff_cold on transistors, and a 0.7
   times one gave 4.13 dB at ss_hot, so the restore became a 2-bit trim
   chosen for each process corner (``benches/restore.py``, target 5.3 ns as
   it measures). The next sign-off run gave 6.67 (tt), 3.86 (ss_hot), 5.02
   (ss_cold) and 7.47 dB (ff_cold) in the high band, 6.05 to 7.08 dB in the
   low band, and trough errors within -0.25 to +0.52 ns.

Slow corners in the high band
   At ss_hot the joining gate stays on about 3 ns, because TG_m's 44 ohm
   near mid-rail spreads the dump and the level comparator releases only once
   the rail has risen, so the restore begins near the crest and runs into the
   falling half (trough run at ss_hot, 230 to 280 ns). Three changes were
   tried there on transistors, each alone: TG_m twice as wide gave 4.16 dB,
   the restore resistor at 0.7 times gave 4.13 dB, and twice the starved
   current in the delay line (0.07 ns less delay) gave 4.68 dB (schematic),
   against 3.86 dB as built. None reaches 6 dB, and the high band at ss_hot
   and ss_cold stays open with the late firings there after the step (12 and
   13).

Restore on the ring's phase
   The slow corners' oscillation after the load step, and the drawn
   detector's, come from the restore: P conducted from the end of S to the
   next firing with a 5 to 7 ns time constant, so much of its charge came
   out on the falling half and in the last quarter before the trough (Design
   review of the plan, Third review, after the loop at every corner, row
   19). The detector now brings out ph, high while its phase path's lagged
   copy of the rail is below its mean, and each driver holds P's two gates
   off while ph is high (pn = not(fire.enl + sn + ph), pp = nand(ph1, not
   ph)); S, H and H's delay are as before. An independent review of the
   change is rows 47 to 55 of doc/design_review.rst.

   A first trial tapped the phase path's third stage s3 (an exploratory
   netlist, P gated in the top level; schematic detector, bias, delay line
   and drivers extracted): 8.15 and 8.01 dB at tt, 4.87 dB at ss_hot in the
   high band, and no late firing after the step at tt, ss_hot and ss_cold.
   But on a quiet rail s3 rests above mid-rail (1.21, 1.08 and 1.39 V at
   tt, ss_hot and ff_cold, ``det_op``'s operating point), so ph rested high
   and P stayed off: a pair left part-restored when the ring dies would be
   closed by H 41 ns later with a kick of tens of millivolts (review row
   47). ph is now taken from s2, which rests at its own trip point (0.94,
   0.90 and 1.00 V), through a minimum inverter whose equal widths put its
   trip near 0.75 V, so ph rests low at all three corners and P restores
   freely on a quiet rail. A larger first inverter (1/0.15 nfet, 0.42/0.5
   pfet) loaded s2 enough to move the phase path's lag at f0 from 43.6 to
   52.0 degrees at tt; the minimum one gives 48.0 (``det_op``, small
   signal).

   Built with ph's last stage an inverter (schematic detector, bias, delay
   line and drivers extracted, the selected codes; ``signoff sim`` at each
   corner): 8.09 dB high band and 7.91 dB low band at tt (6.85 and 6.05
   before), 4.46 dB at ss_hot and 5.67 dB at ss_cold in the high band (3.85
   and 5.01), trough -0.14 to +0.18 ns at tt, and no late firing after the
   step in the high band at tt, ss_hot and ff_cold, where ss_hot held a
   126 MHz oscillation before. The
   high band at trim code 0 still rings after the step (16 late firings at
   tt): one firing's kick of two pairs outgrows the ring it damps (the plan's
   review, row 22), which this change does not touch. The slow corners'
   high band is still short of 6 dB.

   With ph gating P in both bands, the sign-off run of signoff/caulkrail.toml
   (the same netlists) gave the low band 7.91, 4.16, 4.50 and 8.30 dB at tt,
   ss_hot, ss_cold and ff_cold, against 6.05, 6.41, 7.08 and 6.31 dB with
   the restore as it was: at ss the phase path lags least in the low band
   and P's window falls where it starves the pair. The low band had met
   6 dB and settled at every corner without the gate, so ph is now held low
   there (ph = nor(phb, bandb)), and the change acts in the high band
   alone. The same run put the high band at 8.09, 4.46, 5.67 and 9.92 dB,
   trough at ss_cold up to 0.85 ns late (0.80 allowed; 0.34 to 0.44 before),
   the loop model 2.05 dB under the transistors at ff_cold in the high band,
   since the model's circuit still restores from the end of S, and one S
   pulse cut short in en_write at tt (phase 2).

   The sign-off run with ph held low in the low band (ph's last stage a
   nor with 4 um series pfets) gives the high band 8.01, 4.31, 5.43 and
   9.93 dB and the low band 6.08, 6.42, 7.11 and 7.53 dB at tt, ss_hot,
   ss_cold and ff_cold; the low band settles after the step at every corner
   and code 0, and the loop model agrees in the low band at every corner.
   But the high band at ss_cold rang again after the step (13 late
   firings), where the run with an inverter there settled: ph now rises
   through two series pfets, later, and ss_cold sits on the edge of the
   ringing. Trough reads up to 0.83 ns late at ss_cold, the model 2.10 dB
   under the transistors at ff_cold in the high band, and en_write cuts one
   S pulse at tt. These stay open in signoff/pending; wider series pfets in
   ph's last stage are the next run.

   With the drawn detector (study configuration with its layout key): at the
   committed phase-path sizing its phase path is about 1 ns late, the delay
   trim picks code 0 at every process corner and still leaves the gates
   1.04 ns late at tt (``chain``), and the step at tt rings (13 late
   firings). With the phase path three times wider (a study), the delay trim
   lands at tt (0.04 ns, code 0), the step settles at tt and ss_hot, and tt
   gives 6.76 dB in the high band, but 4.42 dB in the low band and 2.20 dB
   at ss_hot in the high band, and trough's settled firings read up to
   0.65 ns late. The whole-circuit benches therefore stay on the detector's
   schematic.

   ph's buffer costs the drawn detector what its relayout had gained: with
   the buffer's three stacks at the band's left end and s2 loaded by the
   first inverter, the extraction (signoff/caulkrail_detector.toml) puts
   det -0.20 ns ahead of the trough at tt and the phase event at -0.66 and
   0.07 ns on 20 and 100 mV rings, as before the relayout, and the level
   path's own row reads 0.71, 1.02, 1.12 and 0.51 ns at tt, ss_hot, ss_cold
   and ff_cold (1,760 fF of wiring).

   The committed drawn detector in the whole circuit with P on the ring's
   phase (``signoff sim`` with the detector's layout key, the rest as
   signoff/caulkrail.toml simulates it, shipped codes, high band unless
   said): ``suppression`` 4.37 dB at tt, 1.18 dB at tt, 1.62 V, 125 C and
   8.21 dB at tt, 1.98 V, -40 C, and 4.40 dB in the low band at ss,
   1.98 V, 125 C; ``trough`` at tt 1.04 to 1.32 ns, the first firing the
   latest; ``step`` 13, 0, 11 and 15 late firings at tt, ss_hot, ss_cold
   and ff_cold. The whole-circuit rows therefore stay on the detector's
   schematic, and ``layout`` stays open.

Loop across the supply and temperature range (not met)
   The codes are trimmed once at 27 C and 1.8 V, and the whole circuit had
   been run only at the four sign-off corners. The rows
   ``suppression_high_tt_hot_low_supply`` to
   ``suppression_low_ff_hot_high_supply`` in signoff/caulkrail.toml now run
   the suppression deck at every crossing of the supply and temperature
   ranges on the tt and ff processes (ff at 1.98 V, -40 C is ff_cold
   itself). Each figure below is one run of ``signoff sim
   signoff/caulkrail.toml suppression --corner C --at vdd=V --at temp=T``
   (C is tt, or ff_cold for ff, with that corner's passives), with the
   detector and switches on the schematic and the bias, delay line and
   drivers extracted. The shipped restore codes are 1 at tt and 0 at ff,
   and the last two columns move that code by one step. The shipped
   figures of the low band at 1.8 V, 27 C and of ff_cold come from the
   sign-off run of the same netlists. All are in dB, and a bold figure
   misses 6 dB. These runs and attempts 1 to 7 are of the circuit before
   the restore floor of attempt 8, whose figures are given there.

   ======= ======= ====== ==== ========== ============ ============
   Process Supply  Temp.  Band Shipped    Restore one  Restore one
                               codes      code weaker  code stronger
   ======= ======= ====== ==== ========== ============ ============
   tt      1.8 V   27 C   high 8.01       5.89         3.59
   tt      1.62 V  125 C  high **4.59**   3.34         5.90
   tt      1.98 V  -40 C  high **4.24**   9.02         4.84
   tt      1.62 V  -40 C  high **5.83**   4.27         7.39
   tt      1.98 V  125 C  high 8.23       6.70
   ff      1.98 V  -40 C  high 9.93                    4.63
   ff      1.62 V  125 C  high **4.82**                6.27
   ff      1.62 V  -40 C  high 6.22
   ff      1.98 V  125 C  high 7.97
   tt      1.8 V   27 C   low  6.08                    6.48
   tt      1.62 V  125 C  low  **5.60**   5.03         6.03
   tt      1.98 V  -40 C  low  6.44
   tt      1.62 V  -40 C  low  **5.88**                6.26
   tt      1.98 V  125 C  low  6.81
   ff      1.62 V  125 C  low  **5.37**                4.90
   ff      1.62 V  -40 C  low  6.27
   ff      1.98 V  125 C  low  **5.21**                5.09
   ======= ======= ====== ==== ========== ============ ============

   Two steps stronger, restore code 3 at tt gives 6.88 dB at 1.62 V, 125 C
   and 3.71 dB at 1.8 V, 27 C in the high band, and code 2 at ff gives
   7.38 dB (high) and 5.05 dB (low) at 1.62 V, 125 C. So the high band's
   window in restore strength is about one code wide (a code is about 20 %
   of the restore's conductance), and the code that the loop wants moves
   with the supply and the temperature: 3 at 1.62 V, 125 C, 2 at 1.62 V,
   -40 C, 1 at 1.8 V, 27 C and 0 at 1.98 V, -40 C on tt. No code trimmed
   once holds both ends of that range.

   The waveforms of the high band at tt (the same deck with the rail, fire,
   ph, det and pair 0's gates and plates saved) show why. At 1.62 V, 125 C
   the pairs fire on every period and the gates land 0.63 ns after the
   trough of the rail's fundamental (1.06 ns at 1.8 V, 27 C). S lasts
   3.05 ns against 2.22 ns, and P starts 0.44 ns later, as ph falls 0.42 ns
   later, so the phase path and not S sets the restore's start. a0 is near
   0.39 V at every dump in both runs, but at 1.62 V that leaves 0.42 V to
   the half-supply point against 0.51 V, so each kick is about 18 %
   smaller, and the fundamental stays at 51.8 mV against 35.0 mV. The
   restore deck of ``benches/restore.py`` run at the crossings gives code 1
   6.52 ns at 1.62 V, 125 C, 5.70 ns at 1.8 V, 27 C and 5.16 ns at 1.98 V,
   -40 C, so the restore's own drift adds to the supply's. At 1.98 V, -40 C
   the kick is too strong for the ring near threshold. The pairs fire on 7
   of the last 10 periods, with the gates 0.05 to 1.19 ns after the
   fundamental's trough and S from 1.62 to 2.55 ns. The fundamental is
   34.0 mV, as low as at 27 C, but the sub-harmonic takes the rail's
   peak-to-peak to 117.7 mV. The loop thus fails on both sides of a narrow
   optimum, by too small a kick at the low supply and by skipped firings
   at the high supply, because a pair's kick scales with vdd while the
   load's current does not.

   Three attempts in the high band, each run at the crossings above:

   1. The restore's drift made smaller. P and its select devices twice as
      wide and the poly lengthened for the same resistances (an exploratory
      switch netlist) moved code 1 to 6.17 ns at 1.62 V, 125 C and 5.07 ns
      at 1.98 V, -40 C against 5.49 ns at 27 C, 1.8 V. That gave 7.98 dB at
      1.8 V, 27 C, 4.60 dB at 1.62 V, 125 C, 4.12 dB at 1.98 V, -40 C,
      4.92 dB at ff, 1.62 V, 125 C and 10.06 dB at ff_cold, and 5.79 and
      4.73 dB in the low band at 1.62 V, 125 C (tt, ff). Poly and MIM
      carry most of the drift, and the loop needs a drift of the opposite
      sign, so the change was not taken.
   2. V_SW codes at tt. Code 4 gave 8.12 dB at 1.8 V, 27 C, 4.49 dB at
      1.62 V, 125 C, 4.41 dB at 1.98 V, -40 C and 5.67 dB at 1.62 V, -40 C.
      Code 3 gave 8.07 dB at 1.8 V, 27 C and 10.16 dB at 1.98 V, -40 C,
      where V_SW is then about 23 mV. That is below the 30 mV that the trim
      sets and leaves no room for the 3-sigma mismatch above the 18 mV
      floor of ``vsw_min``, so it was not taken.
   3. A second level tap for pair 1 (a study, not a product netlist). The
      top level was given a second bias, detector and delay line, with the
      detector at a fixed trim code, and pair 1's driver took its fire from
      them, so that pair 1 restacks only above that code's V_SW, as the
      plan's fixed floor near 33 mV would have it. With code 6 (about 34 mV
      at tt) and the shipped codes it gave 7.90 dB at 1.8 V, 27 C and
      7.03 dB at 1.98 V, -40 C, so the skipped firings went. But 1.62 V,
      125 C still needs a stronger restore, and restore code 2 then gave
      5.91, 5.86 and 3.79 dB at 1.8 V, 27 C, 1.62 V, 125 C and 1.98 V,
      -40 C. With code 7 (about 38 mV) restore code 2 gave 5.95, 5.76 and
      3.89 dB and restore code 3 gave 3.83, 4.69 and 5.31 dB. A second
      whole detector would also add about 189 uA (``det_op`` at tt) to the
      221 uA of ``iq``, past the 400 uA limit, by that arithmetic; its
      quiescent current was not simulated.
   4. A current-limited restore (a study, not a product netlist). The run
      decks of ``signoff sim signoff/caulkrail.toml suppression`` at tt
      (detector on its schematic, bias, delay line and drivers extracted)
      were copied, with the process, supply and temperature changed for the
      other crossings, and the switch's restore paths replaced. First an
      ideal current source on each side, on while its P gate is on (a
      behavioural source, so a study only), gave these figures in dB:

      ======= ======= ====== ======= ======= ======= ======= =====
      Process Supply  Temp.  5.0 mA  5.5 mA  5.75 mA 6.0 mA  Band
      ======= ======= ====== ======= ======= ======= ======= =====
      tt      1.8 V   27 C   6.66    8.92    9.01    4.67    high
      tt      1.62 V  125 C  6.05    7.23    7.78    4.10    high
      tt      1.98 V  -40 C  6.12    8.59    10.35   7.30    high
      tt      1.62 V  -40 C  6.08    7.64                    high
      ff      1.98 V  -40 C  6.48    7.63    9.04            high
      ff      1.62 V  125 C  7.07    8.64                    high
      tt      1.98 V  125 C          9.05                    high
      ff      1.62 V  -40 C          9.18                    high
      ss      1.62 V  125 C  4.17                            high
      tt      1.8 V   27 C   7.74    7.54                    low
      ff      1.62 V  125 C          5.24                    low
      ff      1.98 V  125 C          4.80                    low
      ======= ======= ====== ======= ======= ======= ======= =====

      6.5 mA gave 7.10 dB at ss, 1.62 V, 125 C, and 4.5 mA gave 5.62 and
      7.30 dB in the low band at ff, 1.62 V and 1.98 V, 125 C. The source on
      the a side alone, with b on its resistor at code 1, gave 8.79, 7.28
      and 9.91 dB at 5.5 mA (1.8 V, 27 C; 1.62 V, 125 C; 1.98 V, -40 C) and
      8.43 dB at ff, 1.62 V, -40 C, but 4.27 dB at 1.98 V, 125 C (8 of 10
      firings), where the source on both sides gave 9.05 dB. So the
      behavioural restore holds the high band at every tt and ff crossing
      that was run only when both plates restore through it, and only
      inside a window of about 5.0 to 5.9 mA, with the skipped firings of
      the cliff at 6.0 mA. The waveforms show why it helps: a falls at a constant rate and reaches about
      0.05 V just before the next dump at 1.8 V, so the restore still
      completes, but its charge is drawn evenly over the P window instead
      of mostly at its start.

      An independent review of this change (doc/design_review.rst, Seventh
      review) found it unsafe as a product circuit as first proposed, with
      a limiter on each side: the limiters' drain steps kick their own gate
      lines, two current sources leave the plates' common mode to their
      mismatch, and the limiters lose their headroom at 1.62 V. Six
      transistor cuts followed, each an exploratory switch netlist. With a
      limiter on each side and a local mirror of vbn, a's slope read
      11.4 mA against 5.5 mA designed, and 1.8 V, 27 C gave 3.59 dB with 6
      of 10 firings. With a alone limited (b on its resistor), at L = 0.5
      and then 1 um and then twice as wide, each size that met 6 dB at
      1.62 V missed at 1.8 V, 27 C or 1.98 V, -40 C by skipped firings,
      because the current, read from a's slope, ran 11 % higher at
      1.98 V, -40 C than at 1.8 V, 27 C (24 % at ff_cold, L = 0.5 um) as
      the drain steps kicked the gate line. The fifth cut cascodes the
      limiter, so that its drain stays near 0.2 V, and cascodes the mirror's copy of
      the reference. With 520 fingers of 4 x 1 um its current is 4.27 mA
      at tt, 1.8 V, 27 C with a at 0.5 V, flat within 1.3 % from 0.3 to
      0.9 V, and 3.98 to 4.52 mA over supply and temperature (DC runs of
      the switch with the bias block). With 50 fingers for each code step,
      so that ss's restore code 3 gives 620 fingers and ff's code 0 gives
      470, it gave in dB (the sixth cut's column is explained below):

      ======= ======= ====== ========== ========== ========
      Process Supply  Temp.  Fifth cut  Sixth cut  Shipped
      ======= ======= ====== ========== ========== ========
      tt      1.8 V   27 C   8.43       7.41       8.01
      tt      1.62 V  125 C  6.42       6.22       4.59
      tt      1.98 V  -40 C  9.31       9.54       4.24
      tt      1.62 V  -40 C  6.16       6.20       5.83
      tt      1.98 V  125 C  **4.00**   **4.03**   8.23
      ff      1.98 V  -40 C  7.23       7.08       9.93
      ff      1.62 V  125 C  6.47       6.19       4.82
      ff      1.62 V  -40 C  **5.88**   **5.82**   6.22
      ff      1.98 V  125 C  7.99                  7.97
      ss      1.62 V  125 C  6.23       6.11       4.31
      ss      1.62 V  -40 C  6.25       6.43       5.43
      ======= ======= ====== ========== ========== ========

      The fifth cut clears six of the high band's misses, but it loses
      1.98 V, 125 C on tt (6 of 10 firings) and 1.62 V, -40 C on ff, which
      hold now. With 550 fingers at tt, 1.8 V, 27 C fell to 3.82 dB (9 of
      10 firings) while 1.62 V gained only 0.2 to 0.6 dB, so tt sits about
      6 % below the cliff. The restore trim would also need a new measure:
      b's time constant alone picks code 2 at tt, which puts a on 570
      fingers, past the cliff. The sixth cut cascoded the limiter's diode as
      well, which cut the current's spread to 4.45 to 4.79 mA with 520
      fingers (4.64 mA at 27 C, 1.8 V). With those 520 fingers 1.8 V, 27 C
      went past the cliff (3.92 dB, 8 of 10 firings), and its column above
      is for 475 fingers at tt (425 at ff, 575 at ss). It loses the same
      two crossings, so the loss at 1.98 V, 125 C does not come from the
      limiter's temperature drift. Its waveforms (the rail, fire, ph, det
      and pair 0's gates and plates saved) show the firings alternating
      from period to period at 1.8 V, 27 C, the gates 1.7 and 0.8 ns after
      the fundamental's trough with S on 1.8 and 2.2 ns. At 1.98 V, 125 C
      the alternation is wider (0.5 and 1.2 ns, S on 2.8 and 1.8 ns) and
      grows into skipped firings, while at 1.98 V, -40 C every firing
      lands 1.3 ns after the trough with S on about 1.7 ns. The
      behavioural runs above put the cause in b's resistor, which still
      takes its charge in proportion to vdd, so b needs a limiter too, and
      with it the review's fault of a common mode left to two currents'
      mismatch. Suppression over mismatch was not run for any cut, and the
      review's other faults (the hold's delay, settling after a trim
      change) were not worked. The change was not taken.

      The failures of these cuts, each with its cause and the fix that
      followed:

      - Both plates limited, local mirror of vbn: 3.59 dB at 1.8 V, 27 C.
        The limiters' drain steps kicked their gate lines, so a's current
        ran twice its design. Fix: a alone limited, with 21 pF of gate
        hold on its line.
      - a alone at L = 0.5 um, 1 um and twice as wide: each size met
        1.62 V or 1.8 V, not both. The current still rose with the supply
        through the drain's kick and the mirror copy's drain voltage. Fix:
        a cascode on the limiter and on the mirror's copy of the reference.
      - The cascoded cut: lost 1.98 V, 125 C on tt and 1.62 V, -40 C on
        ff. Cause: b's resistor, which the behavioural runs show. Fix, not
        built: a limiter on b with a defined common mode.
      - The cascoded diode as well: 9 % more current moved 1.8 V, 27 C past
        the cliff, and with fewer fingers it lost the same two crossings.
        Fix: none taken.
      - The restore trim with b's time constant alone picked code 2 at tt.
        A target of 5.6 ns on b keeps the shipped codes (tt code 1 gives
        5.83 ns and code 2 4.85 ns, ss code 3 5.26 ns, ff code 0 5.72 ns,
        from ``benches/restore.py --table`` on the cascoded cut). Not built.
      - The first exploratory netlist gave TG_m's pfet_01v8_lvt a length of
        0.15 um, below the kit's 0.35 um, and ngspice stopped on the
        missing model bin. Fix: 0.35 um, as in the product switch. Decks
        run outside ``signoff sim`` without its ``.spiceinit``
        (ngbehavior=hsa) failed to bin the wide multi-finger limiters. Fix:
        the same ``.spiceinit``.

   5. A current-limited restore on both plates as a transistor cut (a
      study, not a product netlist), run on the same decks as attempt 4.
      Each switch took an nfet limiter of 4 x 1 um fingers under an lvt
      cascode on a, and an lvt pfet limiter of 4 x 0.5 um fingers under an
      lvt cascode on b, each behind its P device. One bias block for the
      three switches copied vbn through cascoded copies into a cascoded
      pfet diode, copied that into a cascoded nfet diode, and set each
      cascode's gate from a replica diode over a resistor. It adds about
      80 uA to the supply current (the deck's operating point). DC runs of the switch
      with the bias block at tt read each plate's current at 0.9, 0.5, 0.3
      and 0.2 V from its rail over the supply and temperature crossings.

      The first cut, with the cascodes at their limiters' density and the
      P devices as shipped, left b's limiter in its linear region (0.10 to
      0.17 V across it). In the loop b then restored to only 0.4 to 0.6 V
      below vdd while a reached 0.1 V, and the joined plates' voltage fell
      from period to period (pair 0's plates read at each fire), which is
      the review's common-mode fault. With 225, 250 and 275 fingers on
      each plate it gave 7.27, 8.05 and 3.97 dB at 1.8 V, 27 C, 5.13, 6.00
      and 6.70 dB at 1.62 V, 125 C, 6.57, 4.80 and 4.17 dB at 1.98 V,
      -40 C, 4.69, 5.73 and 6.75 dB at 1.62 V, -40 C, and 8.36, 4.08 and
      4.43 dB at 1.98 V, 125 C. The second cut widened the P devices to
      96 um (a) and 480 um (b), doubled the cascodes and halved b's current
      density. With 250 fingers on a and 500 on b, a's current at 0.5 V
      from its rail ranged over 4.96 to 5.21 mA across the crossings and
      b's over 4.78 to 4.96 mA, b's falling 1 to 4 % from 0.9 to 0.5 V. It
      gave these figures at tt in dB (fingers on a, twice as many on b,
      about 20 uA of restore current per finger on a):

      ======= ======= ======= ======= ======= =======
      Fingers 1.8 V   1.62 V  1.98 V  1.62 V  1.98 V
              27 C    125 C   -40 C   -40 C   125 C
      ======= ======= ======= ======= ======= =======
      200     6.49    5.66    5.88
      212             6.28            5.09    4.27
      218             6.57            5.45    4.40
      225     8.18    6.89    9.11    5.93    4.49
      250     4.24    3.60    5.34    6.72    4.80
      ======= ======= ======= ======= ======= =======

      No count holds 1.62 V, -40 C and 1.98 V, 125 C together. At 1.98 V,
      125 C the pairs fire on 5 to 9 of the last 10 periods. After each
      skipped period the plates arrive fully restored (a near 0 V, b 0.1 V
      below vdd), S then lasts 2.8 ns against 0.7 to 2.1 ns at the other
      firings, and the firing times wander by 1 ns. Five times the hold
      capacitance on the four gate lines gave 7.72, 6.23, 5.20 and 4.45 dB
      with 225 fingers (1.8 V, 27 C; 1.62 V, 125 C; 1.62 V, -40 C; 1.98 V,
      125 C), although it cut the swing on the two nfet lines from 0.06
      and 0.18 V to 0.03 and 0.08 V, so the lines' kick is not the cause.

      The behavioural source of attempt 4, rerun with its current falling
      as tanh(v/v_k) within v_k of the rail, shows what the transistors
      lack. In dB at tt:

      ===== ======= ======= ======= ======= =======
      v_k   Current 1.8 V   1.62 V  1.62 V  1.98 V
                    27 C    125 C   -40 C   125 C
      ===== ======= ======= ======= ======= =======
      0.12  5.0 mA  5.96                    6.42
      0.12  5.5 mA  8.40    6.54            8.61
      0.2   5.5 mA  8.17    6.30    6.53    8.44
      0.2   5.75 mA 8.87    6.88            8.86
      0.3   5.5 mA  7.43    5.78    5.85    8.07
      0.3   6.0 mA  8.89            7.12    4.69
      ===== ======= ======= ======= ======= =======

      With a knee of 0.3 V the low supply wants more current and 1.98 V,
      125 C less, as with the shipped resistor, because the restore's tail
      draws its charge in proportion to the plate's distance from its rail.
      With a knee of 0.2 V one current holds all four. The second cut gives
      76 to 93 % of its 0.9 V current at 0.2 V from the rail on a and 65
      to 78 % on b, the weaker at 125 C, like a knee of 0.2 to 0.3 V,
      because the P device, the cascode and the limiter each need their
      own drop. A third cut lowered each drop (P devices 144 and 640 um, limiters at
      half the density, cascodes nearer their limiters). It held 90 to
      93 % on a and 74 to 85 % on b at 0.2 V, but a's current then fell
      by 5 to 7 % from 0.9 to 0.3 V, the cascode no longer holding its
      limiter's drain. It gave, in dB at tt (about 10 uA per finger on a):

      ======= ======= ======= ======= =======
      Fingers 1.8 V   1.62 V  1.62 V  1.98 V
              27 C    125 C   -40 C   125 C
      ======= ======= ======= ======= =======
      400     7.34    6.93    4.85    4.59
      450     4.30    3.68    6.74    5.26
      550     3.51    3.92    3.28    6.04
      575     5.22    3.88    4.37    6.06
      ======= ======= ======= ======= =======

      Every miss comes with skipped firings, and the cliff at 1.8 V, 27 C
      fell to between 400 and 450 fingers. The change was not taken.

      The failures of these cuts, each with its cause and the fix that
      followed:

      - First cut: b's limiter in its linear region, a common mode that
        fell. Fix: wider P devices and cascodes, b at half the density.
      - Second cut: 1.98 V, 125 C missed at every count. Cause: the knee
        near the rail, which the behavioural runs put at about 0.2 V
        at most. Fix tried: the third cut.
      - Third cut: the knee moved little on b and the cascode on a gave
        way, and the loop's cliff fell below 450 fingers. Fix: none found
        with a limiter, a cascode and a P device in series.
      - The first DC decks printed nodes inside the switch by their top
        names, so ngspice printed nothing and the parser failed. Fix:
        the instance's node names.

   6. A restore floor (a behavioural study, not a product netlist). A
      pair's kick is the charge of its plates' swing, about C(b - a)/2 at
      the join, so it scales with the supply. In the switch of the same
      decks, a's restore paths (P and both selects) ended on an ideal
      source at the supply less V_fix instead of on vss, or on vss where
      the supply is below V_fix, so that the plates swing about V_fix at
      every supply. H still held a to vss, and the held-passive twin used
      the same switch, as the deck defines it. With V_fix = 1.6 V the high
      band gave, in dB:

      ======= ======= ====== ====== ====== ======
      Process Supply  Temp.  Code 1 Code 2 Code 3
      ======= ======= ====== ====== ====== ======
      tt      1.8 V   27 C   6.08   7.55   7.94
      tt      1.62 V  125 C  4.44   5.70   6.73
      tt      1.98 V  -40 C  7.18   8.90   8.99
      tt      1.62 V  -40 C  5.64   7.21   7.53
      tt      1.98 V  125 C  5.52   6.92   7.74
      ff      1.98 V  -40 C  9.01   9.60
      ff      1.62 V  125 C  6.10   7.26
      ff      1.62 V  -40 C  8.00   7.73
      ff      1.98 V  125 C  6.77   8.09
      ======= ======= ====== ====== ====== ======

      With the twin on the shipped switch instead, as a floor that only
      sinks would leave it (H pulls the floor's node to vss through P),
      codes 3 (tt) and 2 (ff) gave 7.81, 6.70, 8.72, 7.50, 7.38, 9.46,
      7.24, 7.75 and 7.81 dB in the table's order.

      The pairs fired on every period in each of these runs. With restore
      code 3 at tt and 2 at ff the floor holds the high band at every tt
      and ff crossing, and at tt the strongest code, the one that suited
      1.62 V before, is now the best at every crossing. The floor's level
      has the loop's narrow window, though: at tt with code 3,
      V_fix = 1.5 V gave 5.71 dB at 1.62 V, 125 C and V_fix = 1.7 V gave 3.60 dB at 1.8 V,
      27 C with 7 of 10 firings, so V_fix must hold to a few percent over
      process and temperature.

      The low band loses with the floor. At tt with code 3 it gave 5.93,
      6.21, 4.90, 6.41 and 5.97 dB (1.8 V, 27 C; 1.62 V, 125 C; 1.98 V,
      -40 C; 1.62 V, -40 C; 1.98 V, 125 C) against 6.08, 5.60, 6.44, 5.88
      and 6.81 dB shipped, and at ff with code 2 6.67, 4.97, 7.37 and
      5.67 dB (1.62 V, -40 C; 1.62 V, 125 C; 1.98 V, -40 C; 1.98 V, 125 C)
      against 6.27, 5.37, 7.53 and 5.21 dB. Without the floor, code 3 at
      tt gave 6.72, 6.29, 6.94, 6.50 and 6.87 dB in the low band at the
      same five points, so a floor used in the high band alone, with the
      stronger codes, would hold the low band at tt as well. At ff, code 2
      without the floor gave 6.74, 5.05, 7.55 and 5.20 dB at the four
      points above, so the listed miss at 1.62 V, 125 C would fall by
      0.32 dB.

      The floor is not built. A transistor floor must sink the restore's
      charge, about 3.5 mA on average and 10 mA at its peak for each
      firing pair, and reach 0 V at 1.62 V. A pfet follower cannot pull
      the node below its threshold (about 0.5 V) there, so it needs an
      nfet sink under fast feedback, a V_fix that holds to a few percent
      over process and temperature, and the band input. By hand, a sink of
      a few ohms at 1.62 V is a few hundred um of nfet with about 0.5 pF
      on its gate, and turning it on within 1 ns of P takes about 0.5 mA
      of bias, which with the 221 uA of ``iq`` passes the 400 uA limit
      unless that bias is off while the damper is idle. Being a change to
      the architecture, it takes its independent review before it is
      built.

      The failures of this study, each with its cause and the fix that
      followed:

      - The first runs drove the twin through the study's switch, whose
        ideal floor source fought H through P, so the twin read 2 to 4.5 %
        more peak-to-peak than with the shipped switch. Fix: the twin on
        the shipped switch, as a floor that only sinks would leave it
        (the figures after the table).
      - V_fix = 1.5 V lost 1.62 V, 125 C and 1.7 V lost 1.8 V, 27 C.
        Cause: the kick's window of a few percent, now in the floor's
        level. Fix, not built: a V_fix trimmed and held over temperature.
      - The low band lost up to 1.5 dB against the shipped codes with the
        floor at tt. Cause: the floor cuts the one pair's swing, which the
        low band needs. Fix, not built: the floor in the high band alone.
      - The first loop decks saved the gate lines and fire under instance
        names one level too deep, so ngspice wrote no waveform file. Fix:
        the nets' own names.

   7. A restore floor with a level made from the 10 uA reference, and a
      transistor sink for it (a study, not a product netlist). An
      independent review of the floor as a product change
      (doc/design_review.rst, Seventh review) worked its faults by hand.
      A level set by the reference through res_high_po follows that
      resistor's spread (325 ohm per square, +45 and -48 at the high and
      low passives), so untrimmed it cannot hold the window of about
      0.1 V. H closing from the floor onto vss steps the rail by about
      22 mV at 1.98 V and can restart the loop on a quiet tail. A
      follower left biased while idle draws milliamps from the quiet
      rail. The floor had not been run at ss, and a feed-forward from one
      pair's P line misfires when that pair is off. The runs below take
      up the level, the sink and the gating, on the same decks as
      attempt 6, each with the process, passives, supply and temperature
      of its crossing and restore code 3 at tt and 2 at ff.

      Two levels were first held by an ideal buffer. The first, I·R, is
      10 uA through 491 um of 1 um res_high_po. The second is 10 uA
      through 236 um of the same resistor in series with a
      diode-connected 2 x 1 um nfet, whose falling V_GS cancels most of
      the resistor's drift. The sink is a flipped-voltage follower on
      each pair's own floor node fl, on which a's restore paths and H's
      nfet both end. A 300 um nfet sinks fl to vss, with its gate pulled
      up by 1 mA. An lvt follower of 100 fingers of 2 um runs from that
      gate to fl, and its gate vin sets the level. The ungated cut took
      vin from a one-finger replica of the follower at 10 uA on the
      resistor-and-diode level, fed with ideal 10 and 20 uA currents,
      stayed on throughout and drove the twin through the shipped switch.
      The gated cut turns each pair's follower and its 1 mA on only while
      that pair's H is off in the high band. At other times a weak pfet
      pulls the sink's gate to vdd, so fl falls to vss after the pair
      goes idle. It takes its currents from copies of vbn and drives the
      twin through the same circuit, whose pairs are all idle with fl at
      vss. The direct level drops the supply by 10 uA (a copy of vbn)
      through 285 um of the resistor to vin, so that the follower's own
      V_GS, which falls with temperature, takes the place of the diode.
      DC runs from 1.8 V gave each level in volts (the direct level with
      the follower at 1 mA):

      ======================= ======= ======= ======= ======= =======
      Level                   tt      tt      tt      ff      ss
                              -40 C   27 C    125 C   27 C    27 C
      ======================= ======= ======= ======= ======= =======
      I·R                     1.553   1.599   1.697   1.378   1.800
      I·R and the nfet diode  1.596   1.598   1.617   1.491   1.696
      Direct, 285 um          1.631   1.613   1.607   1.460   1.745
      Direct, 333 um                                  1.566
      ======================= ======= ======= ======= ======= =======

      The high band gave, in dB (the direct level on 285 um at tt and on
      333 um at ff):

      ======= ======= ====== ======== ======== ======== ======== ========
      Process Supply  Temp.  I·R,     I·R and  Ungated  Gated    Gated
                             ideal    diode,   sink     sink     sink,
                             buffer   ideal                      direct
                                      buffer                     level
      ======= ======= ====== ======== ======== ======== ======== ========
      tt      1.8 V   27 C   7.77     7.86     8.06     7.78     7.74
      tt      1.62 V  125 C  6.88     6.55     6.44     **4.76** 6.24
      tt      1.98 V  -40 C  8.62     7.70     8.05     7.51     7.51
      tt      1.62 V  -40 C  6.83     6.73     7.02     6.87     7.01
      tt      1.98 V  125 C  6.54     7.65     7.69     7.60     7.53
      ff      1.98 V  -40 C  6.81     9.30     9.56     9.40     9.42
      ff      1.62 V  125 C  **5.89** 6.02     6.14     **5.27** 6.39
      ff      1.62 V  -40 C  6.03     7.77     7.90     7.70     8.37
      ff      1.98 V  125 C  6.31     7.18     7.74     7.41     7.70
      ======= ======= ====== ======== ======== ======== ======== ========

      The pairs fired on every period in each of these runs. The gated
      sink on the direct level holds every tt and ff crossing of the
      high band, with the twin through the same circuit. On 285 um at ff
      it gave 9.13, 5.22, 7.46 and 6.43 dB in the table's order, since
      that level is 1.46 V there, so the resistor must be about 17 %
      longer at ff. The saved nodes of the gated cut on the
      resistor-and-diode level (the level node rb, pair 0's fl, the
      sink's gate and a0) show why it lost the two hot low-supply
      crossings. At tt, 1.62 V, 125 C, rb stays near 0.18 V and fl near
      0.17 V, where both should be near vss, because rb's sink, a copy of
      vbn, leaves saturation and the chain's current falls. With ideal
      currents rb reads 0.044 V there and the cut gives 6.24 dB. At ff,
      rb reads 0.156 V even with ideal currents, because that chain
      drops only 1.49 V at ff (5.87 dB). The direct level has no sink
      near vss, since vin sits a V_GS above fl. The twin driven through
      the same circuit rings about 2 % less than on the shipped switch
      (189.2 against 192.8 mV peak-to-peak at ff, 1.62 V, 125 C), which
      takes about 0.2 dB off every figure.

      The step deck (``signoff sim signoff/caulkrail.toml step --corner
      tt``, high band) with the gated sink on the direct level gave no
      late firings (none shipped, and none with restore code 3 alone) and
      ring2_db -3.64 dB (-3.33 dB shipped, -4.11 dB with code 3 alone).
      At trim code 0 it gave 15 late firings, as shipped. So a pair going
      idle, with H closing onto fl and fl then falling to vss, did not
      restart the loop there. The start-up, the other benches and the ss
      corners were not run for any cut of this study.

      The low band, with each pair's sink held fully on in series with
      a's paths, as the floor would leave it there, gave 6.76, 6.34,
      6.98, 6.54 and 6.83 dB at tt with restore code 3 (1.8 V, 27 C;
      1.62 V, 125 C; 1.98 V, -40 C; 1.62 V, -40 C; 1.98 V, 125 C), which
      holds every tt crossing. At ff with code 2 it gave 7.55, 5.10, 6.77
      and 5.25 dB (1.98 V, -40 C; 1.62 V, 125 C; 1.62 V, -40 C; 1.98 V,
      125 C), so the listed miss at 1.62 V, 125 C would fall by 0.27 dB
      from the 5.37 dB shipped. With the shipped codes and the sink in
      series it gave 6.12 dB at tt, 1.8 V, 27 C (6.08 dB without it),
      and 5.31 and 4.90 dB at ff, 1.62 V and 1.98 V, 125 C (5.37 and
      5.21 dB without it).

      A last cut kept the shipped restore codes (1 at tt, 0 at ff) and
      added the two code steps in the high band alone, as a third select
      path on each plate like bit 1 whose select takes band. It gave
      each pair a 1500 um nfet from fl to vss, on in the low band, and a
      48 um segment on top of the level's resistor, shorted by a pfet
      while rtrim0 is high, so that the level's resistor is 333 um at
      ff's code 0 and 285 um at tt's code 1. The high band gave 7.87,
      6.16, 7.59, 7.17 and 7.48 dB at tt and 9.28, 6.29, 8.30 and
      7.65 dB at ff, in the table's order, which holds every crossing.
      The low band gave 6.06, 5.56, 6.43, 5.87 and 6.73 dB at tt (1.8 V,
      27 C; 1.62 V, 125 C; 1.98 V, -40 C; 1.62 V, -40 C; 1.98 V, 125 C),
      within 0.08 dB of the shipped figures, and 7.48, 4.96, 6.28 and
      4.79 dB at ff (1.98 V, -40 C; 1.62 V, 125 C; 1.62 V, -40 C; 1.98 V,
      125 C), so both listed misses at ff and 125 C fall by about
      0.4 dB. Without the third select path the low band gave 5.14 and
      4.80 dB at those two points, so most of the loss does not come from
      the extra load on the P gate lines. The twin through the same
      circuit rings 1.5 % less there than on the shipped switch
      (169.5 against 172.1 mV), which explains 0.13 dB of it. The rest
      was not traced. The quiet-rail current of this cut, from the iq
      deck at tt, is 240.8 uA against 220.5 uA shipped, the level's two
      10 uA branches taking the difference.

      The change was not taken. The failures of this study, each with
      its cause and the fix that followed:

      - The level of I·R alone, on an ideal buffer: 5.89 dB at ff,
        1.62 V, 125 C. Cause: that level is 1.38 V at ff and 1.70 V at
        tt, 125 C, the resistor's process spread and drift. Fix: an nfet
        diode in series, then the direct level with a longer resistor at
        ff.
      - First sink cut, with a 42 um follower and a 0.42 um replica: fl
        sat 40 to 80 mV above its level (0.24 V at 1.8 V, 27 C and
        0.08 V at 1.62 V, 125 C), and tt gave 6.86, 5.23, 8.99, 5.29 and
        7.45 dB. Cause: the narrow replica's threshold differs from the
        wide follower's. Fix: replica and follower of the same 2 um
        fingers.
      - A 0.1 pF feed-forward from the P gate line to the sink's gate:
        7.79 and 5.62 dB at 1.8 V, 27 C and 1.62 V, 125 C, against 8.06
        and 6.44 dB without it, and 0.2 pF with a 600 um sink gave 5.40
        and 4.32 dB. The sink's gate dipped lower (0.64 against 0.69 V
        at its lowest) and a was restored less far (0.45 against 0.37 V
        at its lowest), because the capacitor couples P's falling edge
        at S as well as its rising edge. Fix: no feed-forward.
      - A level of 1.65 V: 8.36 dB at 1.8 V, 27 C, but 3.88 dB at
        1.98 V, -40 C with 9 of 10 firings. Cause: the kick's window.
        Fix: 1.6 V.
      - Gated cut on the resistor-and-diode level: 4.76 and 5.27 dB at
        the hot low-supply crossings. Cause: the level node's sink leaves
        saturation near vss (above). Fix: the direct level.
      - The direct level on 285 um at ff: 5.22 dB at 1.62 V, 125 C.
        Cause: res_high_po's low corner puts the level at 1.46 V. Fix
        in the study: 333 um at ff. A product needs that step from a
        trim, for example the restore code.
      - Restore codes 3 and 2 in the low band: the listed miss at ff,
        1.62 V, 125 C falls by 0.27 dB. Cause: at ff the low band wants
        the weaker restore. Fix tried: the two extra code steps in the
        high band alone, with the shipped codes kept, in the last cut.
      - The sink in series with a's paths in the low band: 4.90 dB at
        ff, 1.98 V, 125 C against 5.21 dB. Cause: its 5 ohm or so slows
        the low band's restore. Fix tried: a 1500 um path from fl to vss
        in the low band, in the last cut.
      - The last cut in the low band at ff: 4.96 and 4.79 dB at 1.62 V
        and 1.98 V, 125 C against 5.37 and 5.21 dB. Cause: 0.13 dB from
        the twin, the rest not traced. Fix, not built: a's restore
        paths ending on vss in the low band, as shipped.

   8. The floor built (spice/caulkrail_floor.sp, the level, and
      spice/caulkrail_sink.sp, one sink for each pair). It is the gated
      sink of attempt 7 on the direct level, with the level's restore-code
      tap, and three changes found by runs of the same study decks, each
      with the process, passives, supply and temperature of its crossing.
      The low band's shipped figures at ff, 125 C are 5.37 dB (1.62 V) and
      5.21 dB (1.98 V).

      - The low-band path from fl to vss caused most of the low band's
        loss. Its 1500 um gate, switched from the die rail by a small
        inverter, is a series RC across the rail that damps the ring by
        about 1 %. Taken out, with a's paths and H on vss, the twin read
        172.0 mV against 170.2 mV and the pair 5.36 dB against 5.20 dB at
        1.62 V. Its gate is now driven through a 0.42 x 2 um pfet, which
        holds it on in the low band without that load.
      - The third select path cost 0.33 dB at 1.98 V, 125 C (4.88 against
        5.20 dB with the level alone in place), by loading both P gate
        lines. The two steps now come from a bypass across each base
        path's poly, switched by band, which loads neither line. A switch
        alone across 60 ohm of that poly (112 and 440 um) gave 6.18 dB at
        tt, 1.62 V, 125 C but 3.63 dB at 1.98 V, -40 C, where the switch
        is strongest, and at half that width 5.84 and 7.73 dB. With a
        20 ohm switch in series with 115, 105 and 95 ohm of poly, tt gave
        5.98, 6.08 and 6.18 dB at 1.62 V, 125 C and 7.71, 7.59 and 3.55 dB
        at 1.98 V, -40 C. 105 ohm is built.
      - H on fl, with the sink's 300 um nfet alone holding fl in the low
        band, gave 5.12 dB at 1.62 V, the held pairs' extra resistance
        damping the twin (168.4 mV). With the weakly driven 1500 um path,
        H on fl gave 5.32 and 5.16 dB and H on vss 5.35 and 5.06 dB at
        1.62 and 1.98 V. H ends on fl, as the review's case of H closing
        onto vss asks.

      The sign-off run of signoff/caulkrail.toml on these netlists
      (detector, switches, floor and sinks on the schematic, bias, delay
      line and drivers extracted) gave, in dB:

      ======= ======= ====== ======== ======== ======== ========
      Process Supply  Temp.  High     High,    Low      Low,
                             band     before   band     before
      ======= ======= ====== ======== ======== ======== ========
      tt      1.8 V   27 C   7.87     8.01     6.04     6.08
      tt      1.62 V  125 C  6.08     4.59     **5.55** 5.60
      tt      1.98 V  -40 C  7.59     4.24     6.39     6.44
      tt      1.62 V  -40 C  6.53     5.83     **5.85** 5.88
      tt      1.98 V  125 C  7.47     8.23     6.77     6.81
      ff      1.98 V  -40 C  9.22     9.93     7.49     7.53
      ff      1.62 V  125 C  6.07     4.82     **5.32** 5.37
      ff      1.62 V  -40 C  8.33     6.22     6.25     6.27
      ff      1.98 V  125 C  7.47     7.97     **5.05** 5.21
      ss      1.62 V  125 C  **5.67** 4.31     6.36     6.42
      ss      1.62 V  -40 C  6.96     5.43     7.06     7.11
      ======= ======= ====== ======== ======== ======== ========

      Every tt and ff crossing of the high band now holds, and so does
      ss_cold, where the two extra restore steps act alone, since the
      floor sits at vss at 1.62 V. The low band loses 0.02 to 0.06 dB at
      every point but ff, 1.98 V, 125 C, where it loses 0.16 dB. The
      floor's parts are idle there, and the cuts above moved that point
      between 4.88 and 5.16 dB wherever the twin moved by 0.5 % or less,
      so it is left as it is. The loop model, given the floor's level and
      the high band's restore, reads within 1.5 dB of the transistors at
      every corner in both bands (ss_cold -1.42 dB, ff_cold -0.93 dB in
      the high band). The quiet-rail current is 240.8 uA. Start-up, false
      triggers and the low band's step hold, and the high band's step
      gives 13 late firings at ss_cold, as before. The joining gates at ss
      land later against the switched rail's lowest point (1.09 to 1.12 ns
      at ss_hot, 1.34 to 1.60 ns at ss_cold, against 0.81 and 0.83 ns
      before), because the stronger restore lifts the rail before S joins.

      The saved nodes of the high band at tt (pair 0's fl, a, the sink's
      gate x and vin) show the floor at work. At 1.62 V, 125 C, fl stays
      between 15 and 80 mV, a restores to about 0.29 V before each S and
      the pairs fire on all of the last 10 periods. At 1.98 V, -40 C, fl
      sits at 0.29 to 0.35 V, a restores to 0.44 to 0.46 V and the pairs
      again fire on every period, where the circuit before the floor fired
      on 7 of 10. x stays between 0.70 and 1.09 V, so the follower never
      leaves its loop. Mismatch was not run on the floor.

      The first sign-off run of these netlists lost its en_latch run at
      ss_hot with en falling. The kernel's out-of-memory killer stopped it,
      because each en_latch run holds about 8.3 GB while its 65 copies are
      set up. Two of them ran beside six whole-circuit runs of about
      1.06 GB each and two more simulations. Fix: ``make test`` runs
      ``signoff run -j 6``, which leaves about 3 GB free while both
      en_latch runs overlap. The run was repeated alone with ``signoff
      sim`` (18 cut pulses, 0.55 ns overlap, as before the floor).

   The high band holds every tt and ff crossing with the restore floor
   of attempt 8. A pair's kick scales with the supply, and the loop's
   cliff leaves a window of about 6 % in restore strength, so the restore
   must hold its kick over the supply. The floor does that by taking a to
   the supply less about 1.6 V, and the high band's two extra restore
   steps cover the low supply, where the floor sits at vss. The margins
   are thin (6.07 and 6.08 dB at 1.62 V, 125 C on ff and tt), mismatch
   was not run, and ss_hot still misses (5.67 dB). The plan's
   second-pair floor, which would widen the window, is not built.

   In the low band the one pair fires on every other period at 1.8 V,
   27 C, and the crossings keep that pattern. At 1.62 V, 125 C on tt, V_SW
   is 35.9 mV, the highest of the four supply and temperature corners of
   ``vsw`` (31.1 to 35.9 mV in the low band). At ff, 1.62 V, 125 C the pair
   fires every period but alternates between 5.2 and 3.0 ns S pulses,
   landing 0.5 to 1.2 ns before and 1.6 to 2.1 ns after the fundamental's
   trough. Three attempts, each left out because it worsens another listed
   miss by more than a tenth of a decibel or misses the trim target:

   1. A stronger restore. One code stronger gave 6.03 dB (tt, 1.62 V,
      125 C) and 6.26 dB (tt, 1.62 V, -40 C), but 4.90 dB (ff, 1.62 V,
      125 C) and 5.09 dB (ff, 1.98 V, 125 C), against 5.37 and 5.21 dB.
   2. A later delay code. Codes 0, 2 and 3 at tt gave 5.30, 5.77 and
      5.89 dB at 1.62 V, 125 C (code 1 is shipped), and codes 3 and 4 at
      ff gave 4.69 and 4.51 dB there (code 2 is shipped).
   3. V_SW code 4 at both processes. It gave 5.58 and 5.93 dB at tt (1.62 V
      at 125 and -40 C) and 5.92 and 5.42 dB at ff (1.62 V, 125 C and
      1.98 V, 125 C), but at ff it puts V_SW at 26.3 mV at 27 C, 1.8 V,
      off the 30 mV that the trim aims at by more than half a step.

   The low band's crossings stay open with their figures.

Low band at tt
   The low band at tt fired on every other cycle and gave 5.91 dB (fixed
   restore). Two pairs in the low band gave 5.47 dB, one V_SW code lower gave
   5.95 dB, and a 350 ohm restore, which the loop model favoured (9.5 dB),
   gave 4.46 dB with the envelope still growing 47 % over the window, so the
   model's low band is not trusted for the restore. With the restore trim
   the low band at tt reads 6.05 dB.

High band at the lowest code
   At trim code 0 (V_SW about 13 mV) the high band keeps firing after the
   step: 15, 16 and 13 late firings at tt, ff_cold and ss_hot (``step`` with
   ``trim_fixed=0``, schematic detector). Two pairs move the rail about
   53 mV, more than twice V_SW, so a firing on a ring near threshold leaves a
   ring above it. The loop model clears it with a second pair that restacks
   only above a fixed 33 mV, which is not built. The row
   ``loop_settling_high_code0`` (tt and ff_cold) holds it. Three attempts at
   tt (``step``, ``trim_fixed=0``, schematic detector and switches): the
   longest restore (``rtrim_fixed=0``) gave 15 late firings, the earliest
   delay code (``dtrim_fixed=0``) 16, and one pair (``en_code=1``) none,
   with the second-cycle ringing 5.8 dB under passive. One pair's kick,
   about half of two pairs' 53 mV, leaves a ring that dies below
   threshold, which confirms the cause, but one pair alone is not the
   recommended high-band setting, so the row stays open in
   ``signoff/pending``.

A ramp that never fires
   With the planted offset fault, V_SW rose past the first ramp and the vsw
   deck's measure of the first full pulse failed, which voided the run
   instead of widening the ramp, so the fault was not caught. The deck now
   measures the pulse only when det reaches 90 % of the rail at all.

Load off the resonance
   The suppression deck's ``detune`` parameter (default 1) multiplies the
   frequency of its three load sines, so the load can be moved off f0 on the
   band's own network. At detune = 1 the deck writes the same waveforms as
   before, byte for byte, in both bands at tt. Each row below is one run of
   ``signoff sim signoff/caulkrail.toml suppression --corner tt --at band=B
   --at detune=D``, with the detector and switches on the schematic and the
   bias, delay line and drivers extracted. supp_db is taken against the
   held-passive twin and supp_plain_db against plain decap. The model
   column is the loop model's detuned study for the same load
   (model/studies.py, typical figures at tt). All figures are in dB, and a
   negative one means that the damper rings the rail harder than the
   reference.

   ==== ====== ======= ============= =====
   band detune supp_db supp_plain_db model
   ==== ====== ======= ============= =====
   low  0.80    0.00    0.07         -3.61
   low  0.85   -1.83   -1.80         -1.95
   low  0.90    1.66    1.87          1.29
   low  0.95    3.45    4.18          3.87
   low  1.00    6.05    7.52          6.86
   low  1.05    5.16    6.27          5.55
   low  1.10    2.63    3.30          2.68
   low  1.15    0.14    0.64          0.13
   low  1.20   -1.78   -1.50         -1.97
   high 0.80    0.18    0.45          1.16
   high 0.90    1.98    2.58          7.18
   high 1.00    6.85    7.73          8.04
   high 1.10    2.85    3.47          5.12
   high 1.20   -2.34   -2.00          1.21
   ==== ====== ======= ============= =====

   The transistors ring the rail harder than passive decap at 0.85 f0 in
   the low band (87.5 against 70.8 mV peak-to-peak) and at 1.20 f0 in both
   bands (75.8 against 61.7 mV low, 165.5 against 126.4 mV high). From 0.85
   to 1.20 f0 the low band follows the model within 0.81 dB. At 0.80 f0 the
   detector never trips, neither on the settled 53 mV ring nor on the 67 mV
   of the load's first cycles, so the rail stays passive where the model
   fires 15 times and reads -3.61 dB. The model's high band stays above
   passive at every detuning, while the transistors read 1.0 to 5.2 dB
   lower off f0 and fall below passive at 1.20 f0.

   The figure is the peak-to-peak of the last ten periods of f0, whatever
   the load's frequency, and the model takes ten periods of the load. On
   these runs the two windows agree within 0.01 dB. It counts the rail's
   whole excursion, so at 1.20 f0 in the low band, where each cycle of the
   switched rail swings only 53 to 60 mV against the twin's 61.7 mV,
   alternate cycles sit at different levels and the rail spans 75.8 mV. The
   firing pattern repeats every two to seven load cycles (202 ns at most,
   at 0.85 f0 in the low band), inside the 245 ns window, and the start
   transient has decayed by then (2L/R is 64 ns in the low band). Runs to
   1.2 us (``--at t_stop=1.2e-6``) read -1.87 dB at 0.85 f0 and -1.78 dB at
   1.20 f0 over their last 245 ns, against -1.83 and -1.78 dB at 600 ns, so
   the default length stands. A pattern longer than the window would need
   a longer run and window.

   The waveforms of the worst low-band case were written from the same deck
   with inner nodes added (tt, low band, detune = 0.85). The damper fires
   five times in every seven load cycles, 31 and 54 ns apart, and the
   pattern repeats every 202 ns. S closes within 1 ns of the switched
   rail's trough, 0.10 to 0.26 of a load cycle after the load sine's rising
   zero crossing, so up to the load current's peak. Each dump lifts the
   rail about 25 mV within a nanosecond, S stays on about 4.6 ns, and the
   restore through P then lasts about 30 ns, longer than the 28.8 ns load
   period. H closes only in the 54 ns gaps. The step starts the network's
   own 40.8 MHz ring, which slides against the 34.7 MHz response, so the
   crests after a firing reach 1.842 V against the twin's 1.835 V and the
   trough that fires next falls to 1.755 V against 1.765 V. The firings
   pump the ring that they are meant to damp. The twin's own detector trips
   now and then on its passive ring (11 times in 600 ns, its pairs held),
   so at this detuning the passive ring sits on the threshold.

   At 1.20 f0 (same setup, detune = 1.2) the low band fires on every other
   load cycle, 40.8 ns apart and about 0.9 ns after the trough, and the
   deepest trough comes two cycles after each firing, where the next one
   fires. The high band fires on every load cycle (8.34 ns) at the trough.
   S is on about 3.4 ns and P restores for only about 4.5 ns before the
   next firing, so pair 0 swings between part-charged states (a0 from 0.28
   to 0.89 V), and the rail leads the twin by about 1 ns.

   With ``fire_off=1`` the two networks agree within 0.001 dB at every
   detuning, but neither is passive. The delay line's output drives up to
   3.8 mA into the 1 ohm that holds fire low, about 29 pC each load cycle at
   0.90 f0 in the low band, and both rails then ring 130 mV against the
   twin's 99 mV. That row checks the deck's symmetry only.

Loop model
----------

Calibration on the first circuit
   ``model/calibration.py`` runs the loop model (``model/loop.py``) with the
   first circuit's block figures: the band-pass phase at f0 from an AC run
   of ``det_op``'s deck (33.6 degrees of lag at tt and 37.1 at ss_cold in
   the high band), the comparator, delay-line and driver delays of
   ``det_cmp``, ``delay_line`` and ``boost``, the minimum firing period,
   and TG_m's resistance from ``tg_sweep``. It gives 8.46 dB (high band)
   and 8.34 dB (low band) at tt and -1.67 dB (high band) at ss_cold,
   against 7.14, 7.41 and -1.91 dB from the transistors (the first
   circuit's sign-off run, schematic), so each agrees within 1.5 dB, the
   high band at tt by the narrowest margin (+1.32 dB). The settled firings
   land +1.8 to +1.9 ns after the switched rail's lowest point in the model
   at tt against +1.29 ns on transistors.

Restore modelled as a resistor
   The first calibration gave 3.5 dB at tt in the high band, because the
   model took the soft restore as 50 ohm with an 8 mA limit, so the pairs
   were nearly full before H closed and the loop did not lock to the H
   step. The pair's a node in the trough run at tt (200 to 216 ns) ramps
   down at a constant 6.4 mA through P and is still at 0.2 V when H closes,
   and that last step makes the next trough. With the restore limited to
   6.4 mA the model locks as the circuit does. The model moves from 8.3 dB
   to 3.6 dB between 6.4 and 7.5 mA, which shows how narrow the first
   circuit's locking was.

Model bench and its agreement (model_agreement_low, three attempts)
   The command bench ``model`` (``model/bench.py``) measures, at the run's
   corner, V_SW of each band (``vsw``'s ramp at the process's trim code),
   the gates against the trough of a band-centre sine (``chain``'s deck at
   the process's delay code), TG_m at 0, vdd/4 and vdd/2 (``tg_sweep``),
   the restore's time constant (``restore``) and the MIM's capacitance, and
   runs the suppression deck in both bands in the same command. The model's
   chain is the measured gate error plus its own decision's lead on the
   same sine, so the model fires where the transistors do on the full ring.
   Three attempts on the agreement, each on the committed circuit (detector
   and switches on the schematic):

   1. Block figures alone, with the level path's high-pass at f0 and the
      phase path's coupling at 45 MHz (high band) and 4 MHz (low band):
      high band -1.43, +0.43, -0.41 and -1.61 dB at tt, ss_hot, ss_cold and
      ff_cold, low band +0.50, +0.13, -0.22 and +1.79 dB (``signoff sim
      signoff/caulkrail.toml model``, all four corners).
   2. The level path's phase at f0 taken from an AC run of the detector at
      each corner (y against the rail: +5.4, -18.5, -12.0 and +27.9 degrees
      in the high band), with the model's high-pass corner set to give it:
      the low band at ff_cold came to +1.38 dB, but the high band at ss_hot
      and ss_cold fell to -3.03 and -3.25 dB (the loop model, with the
      block figures of attempt 1 typed in). Not taken.
   3. The phase path's coupling at the circuit's own corner, about 6 MHz
      in both bands (CC against z's input resistance), and the model's
      figure the mean of five runs with V_SW moved by -0.8 to +0.8 %: near
      its settled pattern one run moves by up to 0.8 dB for 0.05 mV of V_SW
      or 10 ps of chain at tt in the high band. The sign-off run gives a
      high band of +1.19, +1.42, +0.56 and +1.42 dB and a low band of
      +0.81, +0.15, -0.20 and +1.62 dB. This is the bench as built; the low
      band at ff_cold stays open.

   With the low band's level poles at three times its resonance, as the
   plan describes them, instead of the circuit's own 0.45 GHz and 0.27 GHz,
   the low band agreed at every corner (+1.29 dB at ff_cold), but those
   poles are not the circuit's, so that fit is not taken.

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

Inner probes on a drawn or planted netlist
   With the detector extracted, ``vsw`` stopped on its probe of node_a, and
   under a planted fault the extraction names only the nets labelled in the
   top cell, so no inner probe can stand in a command bench. The probe only
   gave the first guess of the trim arithmetic; ``vsw`` now takes a fixed
   step for that guess and its check run measures the real one.

Probe of the quiet supply inside the top level
   signoff maps a probe such as v(xdet.xcore.z) onto an extraction only when
   xdet is an instance in the deck itself; ``startup`` reaches the detector
   through the rail network and the top level, and failed on vquiet. Listing
   the top level as a cell made the probe map, but a listed parent hides its
   children's layouts, so every block ran on its schematic (the run's netlist
   held schematics only). The detector's core now brings its quiet supply out
   as xcore_vquiet, the name that the flat extraction gives the net, so one
   name serves both netlists, and the top level is not a cell.

Model bench's own decks
   The model bench inlines a bench deck's includes and left out every
   schematic of spice/ whose subcircuits the netlist already held. The
   detector's file also defines its core, which the extraction lacks, so the
   first sign-off run of the bench stopped at every corner. A schematic is
   now left out when the netlist defines the cell it is named after, and
   inlined when it defines none of its subcircuits.

Overlap counted from conduction onset
   The first en-write figure counted S against P or H from a quarter of the
   gate swing and read 0.49 ns at every phase: one 25 ps print step at each
   of the run's firings, where P's gates leave and S's arrive near
   threshold, also before the write. The row counts at half swing, the
   gates' logic level, and the onset figure is printed for information.

Setting change through the control sequence
   ``reconfig`` drives the top cell's en, band and trim pins as the control
   logic does (en to 000, 200 ns, the new band or trim, 200 ns, the new en)
   while a band-centre load rings the rail and the pairs fire. Its
   parameter ``change`` selects the case: 0 is band 1 to 0 (en 011 to 001),
   1 is band 0 to 1 (en 001 to 011), and 2 and 3 move the high band's trim
   from the selected code to code 0 and code 7. A band change runs on the
   network of the band it leaves, because only there do the pairs fire up
   to the clear, and that firing is what the first wait must drain. The
   detector and switches are schematics and the bias, delay line and drivers
   extracted, as signoff/caulkrail.toml simulates them. Every run below is
   ``signoff sim signoff/caulkrail.toml reconfig --corner C --at change=N``
   with the clear at phase 0.

   A pair is drained when both H gates are past 90 % of their swing and the
   one-period means of a and of the rail less b are within 5 mV of zero,
   their values in H. The mean removes the ring current that P and H carry.
   Means that straddle H's turn-on are skipped, because a part period of
   the ring current through P reads as an offset there, so a restore that
   is not judged done before H counts until half a period after H. The
   margin assumes that en cleared at the last firing's fire edge, the latest
   clear that still lets a firing through. No firing started after the
   clear in any run.

   ======= ==== ======== ============ ===========
   corner  band H closed drained (ns) margin (ns)
                (ns)
   ======= ==== ======== ============ ===========
   tt      high 49.7     49.7         150.3
   tt      low  50.5     62.8         137.2
   ss_hot  high 72.3     72.3         127.7
   ss_hot  low  72.5     72.5         127.5
   ss_cold high 67.0     67.0         133.0
   ss_cold low  68.7     68.7         131.3
   ff_cold high 35.0     40.0         160.0
   ff_cold low  37.4     49.7         150.3
   ======= ==== ======== ============ ===========

   Times run from the last fire edge. The high band is change 0 (changes 2
   and 3 gave the same figures) and the low band change 1. H closes later
   than the driver's 41 ns at the slow corners, and the first wait still
   keeps 127 ns. Where drained exceeds H closed, the skipped means around
   H's turn-on account for the difference.

   At en's return each node's one-period mean is compared with a twin on
   its own copy of the network, which has held the new setting with
   en = 000 from the start. For the 400 ns that en is 000 both rails carry
   the same passive ring, so the twin gives the settled value under that
   ring. The threshold is x - y referred to the rail by the twin's
   rail-to-y gain at the new band's centre (3.06 to 3.61), taken from an
   AC run after the transient. The same referral puts the twin's own
   threshold at 32.0 mV at the selected code at tt, near the 30 mV trim
   target, and at 14.4 and 39.3 mV at codes 0 and 7.

   ======= ====== ============== ======= ======= ======= =======
   corner  change threshold (mV) vquiet  z (mV)  vbn     vbp
                                 (mV)            (mV)    (mV)
   ======= ====== ============== ======= ======= ======= =======
   tt      0      0.027          0.009   -0.043  0.055   -0.400
   tt      1      -0.013         0.013   0.089   -0.026  0.182
   ss_hot  0      0.043          0.031   -0.222  0.105   -0.634
   ss_hot  1      -0.039         0.005   0.264   -0.045  0.282
   ss_cold 0      0.016          0.008   -0.031  0.033   -0.212
   ss_cold 1      -0.005         0.003   0.014   -0.014  0.089
   ff_cold 0      0.012          -0.002  -0.022  0.023   -0.232
   ff_cold 1      -0.008         0.010   0.057   -0.015  0.123
   ======= ====== ============== ======= ======= ======= =======

   The trim changes left under 0.01 mV on every node but z (0.05 mV at
   ss_hot). In the waveforms of the band changes (ss_cold change 0, ss_hot
   change 1) x - y and z join the twin's within one period of the change and
   vquiet within about 40 ns, and the threshold is within 1 mV of the
   twin's 20 ns after the change. The bias is slowest. Before the change
   the delay line's band load gives vbn a baseline about 2 mV off the
   twin's, and at ss_hot vbp starts 3.5 mV off and decays with about
   100 ns, to the 0.63 mV above. The second wait therefore holds with a
   wide margin at every corner.

   The pairs and the rail behave as intended through the sequence. At
   ss_hot in the low band, pair 0 fires on every other cycle before the
   clear. After it, fire keeps pulsing on every cycle with no S, P returns
   a0 and b0 to their rails within about 30 ns, H closes, and the rail's
   ring grows to the twin's passive amplitude over about 150 ns. After en
   returns in change 0, the low band runs on the high-band network and S
   closes 2.9 ns after each trough (tt). That dump lands on the rising rail
   and pumps the ring to 238 to 252 mV peak-to-peak, against 179 to 199 mV
   for the passive twin, so a band that does not match the package rings
   the rail harder than en = 000. The high band on the low-band network
   (change 1) stays under passive.
