Design review
=============

The plan of caulkrail was reviewed before any circuit was drawn, by reading
and hand arithmetic. Each fault below was shown with a concrete failing case
and fixed in the plan before design began. The last column names the bench
or run that covers the fix. A row whose covering run is still pending says
so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Regular-threshold inverters have no headroom at ss, 1.62 V, -40 C,
       where V_Tn + \|V_Tp\| is 1.69 to 1.81 V. The comparator's current
       falls 25 to 100 times, its bandwidth drops below 100 MHz and a
       106 mV ring never fires.
     - serious
     - nfet_01v8_lvt and pfet_01v8_lvt in every stage that conducts through
       both devices near mid-rail. Only the matched pair sits on the quiet
       supply, with 50 mV or less of drop at ff_cold.
     - ``benches/det_op.sp`` at all four corners (stage current,
       Vgs - Vth, gain, pole). ``vsw`` and ``suppression`` at ss_cold in
       the sign-off run.
   * - 2
     - The delay line stalls at ss_cold, where Vdd - V_Tp - V_Tn of long
       regular devices is about -0.19 V. Stage current falls 10 to 30
       times and the low band's 2.3 ns becomes 20 ns, which turns
       suppression negative.
     - serious
     - The bias holds every starved stage at a copy of the 10 uA reference
       through mirror branches that each need one V_GS, with lvt devices.
     - ``benches/delay_line.sp`` in both bands at ss_cold and ff_cold,
       ``benches/bias_op.sp`` at ss_cold, ``trough`` and ``suppression``
       at ss_cold in the sign-off run.
   * - 3
     - Suppression measured against plain decap credits the restore
       switches' series resistance to switching (1.4 dB high band, 5.5 dB
       low band). Against the same decap held passive the low band gave
       only 2.7 to 4.1 dB.
     - serious
     - The reference is the same top cell with en = 000. The switch
       restores through about 100 ohm (P) and holds through about 5 ohm
       (H) about 6 ns later.
     - ``suppression`` against the held-passive twin. The same deck with
       ``fire_off=1`` (fire held low on both networks) must read 0 dB.
   * - 4
     - The joining gate has a dead zone near mid-rail at ss_cold, where
       both devices' thresholds exceed 0.9 V with body effect, so the last
       15 to 20 % of the dump is subthreshold and boost falls to about 6.
     - serious
     - TG_m is made of lvt devices sized at its 90 % point at ss_cold. No
       trim switch carries DC current near mid-rail with regular devices.
     - ``benches/tg_sweep.sp`` (conductance from 0 to Vdd/2) at four
       corners, and ``boost`` at every corner, which prints the settled
       fraction at 5 ns.
   * - 5
     - The chain from threshold crossing to joining gate is too slow at the
       slow corners (band-pass lag 1.28 ns, comparator 0.8 to 0.9 ns, an
       eight-stage driver 0.8 ns), so the gates land about 1.3 ns after the
       trough against the +-0.8 ns limit.
     - serious
     - The chain is budgeted at ss_hot and ss_cold. The detector may draw
       200 uA for a faster first stage, break-before-make comes from the
       first buffer stage, and the high-pass lead is the first lever.
     - ``benches/det_cmp.sp`` (delay at 54 and 22 mV/ns) at every corner,
       ``trough`` at every corner in the sign-off run.
   * - 6
     - A DC offset amplified by a stage with a 40 MHz pole sees a gain of
       50 while the 100 MHz signal sees 18.6, so V_SW grows 2.7 times in the
       high band and no code reaches 30 mV.
     - serious
     - The first stage is a resistive-feedback inverter flat to 300 MHz or
       more, and the trim array is its input resistor carrying the offset
       current, so offset and signal see the same transimpedance.
     - ``benches/det_op.sp`` (first-stage AC) at four corners, ``vsw`` in
       both bands at every corner.
   * - 7
     - CI time does not close: 53 whole-circuit runs and 20 multi-search
       trim commands come to 280 to 490 CPU-minutes.
     - serious on 2 cores
     - A run-count budget of about 135 CPU-minutes, V_SW from one
       ramped-amplitude transient per condition, runs capped at 300 ns
       (high band) and 600 ns (low band).
     - Per-bench run times of the sign-off run, in the notes on run time
       in the README.
   * - 8
     - The trough bench measured only the first firing on the full ring.
       In steady damping the ring is 36 to 53 mV and the crossing comes
       0.5 to 1.1 ns closer to the trough.
     - moderate
     - Every firing in the settled window is measured as well as the first,
       and every value is judged.
     - ``trough`` prints ``error_ns`` for the first firing and for each
       settled firing.
   * - 9
     - A two-flop synchroniser cannot tell the logic that the damper is
       idle, so an enable write lands inside a dump about one time in four.
     - moderate
     - en is latched in the driver only while fire and S are low. A band or
       trim change goes through en = 000. An asynchronously set flop
       catches fire before synchronisation.
     - The driver's en latch is in ``spice/caulkrail_driver.sp``. The
       control logic and its bench are pending.
   * - 10
     - The false-trigger bench fires on its own start: a 1 GHz current
       started at sine phase leaves a 60 mV step on the die that rings the
       resonance at about 49 mV.
     - moderate
     - The sine starts at its cosine peak, and the deck gives no value
       unless the twin's resonant ring stays under 5 mV.
     - ``tests/test_measure.py`` (a sine-phase start fails the check), and
       ``false_trigger`` in both bands at every corner.

Second review, after the first circuit
--------------------------------------

The first circuit's waveforms, netlists and benches were read, a behavioural
loop estimate was run, and the revised plan was read once more by an
independent reviewer. Rows 11 to 18 are that review's faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A minimum firing period from a C V/I timer races the resonance
       period. It spread from 8.2 to 11.6 ns against 10 ns, so ss skipped
       every other firing (-1.9 dB at ss_cold, high band) and ff_cold still
       oscillated after the step (7 late firings).
     - serious
     - The timer is gone from the delay line. A firing's own dump and
       restore are kept from starting the next one by the slow, resistive
       restore and by the phase condition on det (rows 23 to 27).
     - ``suppression``, ``step`` and ``trough`` at every corner in the
       sign-off run, and ``model/loop.py`` (``refires``) before transistors.
   * - 12
     - The joining gate was on for about 2 ns, the restore began while the
       rail was still low, and the H step about 6 ns later made the next
       trough (trough run at tt, 200 to 216 ns).
     - serious
     - H now follows the restore only after about 37 ns with no firing, so
       a pair that fires every cycle restores through P alone, and P is a
       kit resistor of about 100 ohm in series with its device.
     - The trough waveform at tt after the change, read and recorded in
       ``doc/design_notes.rst``.
   * - 13
     - A level crossing moves with the ring's amplitude, by about 1.1 ns
       between the full ring and the settled one, and the RC lead and
       transistor chain move late at ss and early at ff.
     - serious
     - det also needs the phase path's condition, which times the first
       firing on the ring's phase, and a 3-bit delay trim chosen for each
       process corner (``benches/chain.py``) centres the chain.
     - ``trough`` at every corner, first and settled firings; the
       measurement's tests with gates 1 ns early and late on a clean trough.
   * - 14
     - At low V_SW a two-pair firing on a dying ring leaves a trough deeper
       than V_SW, so the high band keeps firing after the step.
     - serious
     - Not fixed. The loop model reproduces it at 18 mV in the high band and
       clears it with a second pair that restacks only above a fixed
       threshold of about 33 mV; that threshold is not built.
     - ``step`` at trim code 0 in the low band (row
       ``loop_settling_low_code0``) and in the high band at tt and ff_cold
       (row ``loop_settling_high_code0``, which misses and is listed in
       ``signoff/pending``).
   * - 15
     - The 1 GHz budget used the old band-pass gain.
     - moderate
     - 60 mV·\|H(1 GHz)\| is budgeted against 18 mV·\|H(f0)\| at ff_cold on the
       level path, which alone can fire on a quiet rail.
     - ``false_trigger`` in both bands at every corner, and ``det_op``'s
       1 GHz gain at ff_cold.
   * - 16
     - A resistor-spread dump thins the boost in the low band (56 % settled
       in 4.5 ns at ss_hot).
     - moderate
     - The dump is not spread: TG_m joins the pair directly and only the
       restore goes through a resistor.
     - ``boost`` at every corner, which prints the settled fraction.
   * - 17
     - ``benches/runner.py`` rebuilt the sign-off tool's corner header, a
       second copy that could drift.
     - moderate
     - Removed. ``make bench``, ``make trim-codes``, ``make tables`` and the
       trim test run through ``signoff sim`` and read its run folders.
     - ``make bench`` at tt gave 7.138 dB against the sign-off run's
       7.14 dB before the loop change.
   * - 18
     - Header and footer copies made with m= share one mismatch draw.
     - moderate
     - The delay line's 15 header and 15 footer copies per stage and the
       bias's hold capacitors are separate instances.
     - ``delay_line`` under mismatch samples.

Cases raised while building the first circuit
---------------------------------------------

A reading of the first circuit's benches raised four more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - In the low band at a low but legal V_SW (18 mV), one droop's dump
       and restore shift the ring by more than V_SW, so the damper could
       keep firing on a quiet rail.
     - serious if it holds
     - The low-band step is also run at trim code 0, the lowest V_SW the
       trim reaches (about 20 mV at tt, so 18 mV itself cannot be set).
       The first circuit held each firing at least 19 ns (low band) after
       the last; that timer is gone (row 11), and the slow resistive
       restore with no H step while firing takes its place.
     - ``step`` at ``trim_fixed=0`` in the low band at every corner (row
       ``loop_settling_low_code0``).
   * - 20
     - Settled firings measured against the held-passive twin's trough hide
       late switching, because late charge advances the switched rail's
       phase.
     - moderate
     - Settled firings are measured against the switched rail's own lowest
       point within half a period of the gate. A sine fitted to the switched
       rail was tried first, but the dump's fast rise pulls the fitted
       trough a quarter period early, so it read a firing exactly at the
       trough as 2 ns late. The twin is used for the first firing only.
     - ``tests/test_measure.py`` (a firing 34 degrees after its own trough
       reads +0.95 ns, a firing at a sawtooth's trough reads 0).
   * - 21
     - A band or trim change that waits for a sampled low fire can hang
       with en = 000 while a clock-locked load rings the rail.
     - serious
     - The control logic waits a fixed time longer than one low-band period
       plus the restore, instead of waiting for fire low.
     - Pending with the control logic.
   * - 22
     - Whole-circuit benches that choose their own trim code can pass at a
       code a trimmed part never has.
     - moderate
     - Every whole-circuit run uses the code that the trim procedure selects
       for its process corner, shared by ss_hot and ss_cold and by both
       bands (``benches/trim_code.inc``, written by ``make trim-codes``).
     - ``tests/test_trim_code.py`` checks that the committed codes are the
       trim procedure's.

Third review, the loop change
-----------------------------

The loop was changed after the loop model (``model/``) was calibrated on the
first circuit. The change removes the minimum-period timer, lets the level
comparator's high-pass sit at f0, adds a phase condition to det, adds a
3-bit delay trim, restores each pair through about 100 ohm with no H step
while it fires, and adds the pins dtrim0 to dtrim2. An independent reviewer
read only the specification, the plan and the change, and worked each case
by hand. Rows 23 to 27 are its faults.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A firing's own dump and restore could re-fire the detector half a
       period later, since the timer that masked this is gone; worked by
       hand, an isolated two-pair firing on a quiet rail reaches -53 mV of
       filtered rail at +4.7 ns.
     - serious
     - Checked on the model before building: ``refires`` in
       ``model/loop.py`` rings the rail to 1.1 and 3 times V_SW with a
       band-centre burst and counts firings after it. None at V_SW of 24 to
       42 mV in either band; at 18 mV in the high band two pairs keep
       firing (22 late firings) unless the second pair restacks only above
       a fixed 33 mV, which is not built.
     - ``step`` at every corner, and at trim code 0 in both bands;
       ``model/candidates.py``.
   * - 24
     - The chain's spread over corners (0.82 ns at ff_cold to 1.67 ns at
       ss_cold, plus the filters' RC) is wider than the 2-bit trim first
       proposed, and ss_hot was never run.
     - serious
     - The delay trim has 3 bits of about 0.27 ns (1.86 ns of range, high
       band). Its code is chosen for each process corner from a run of the
       whole chain (detector, delay line, driver, switch) on a band-centre
       sine of the full ring's amplitude (``benches/chain.py``), aiming the
       gates 0.2 ns before the trough.
     - ``trough`` at every corner, including ss_hot.
   * - 25
     - With the high-pass at f0, 1 GHz immunity at ff_cold falls to about
       -2 dB if the low-pass poles sit at 4·f0.
     - serious
     - The level path's 1 GHz margin is held at 6 dB or more at ff_cold in
       both bands, with a third low-pass pole in the level path if needed.
     - ``det_op`` (level-path gain at 1 GHz and f0) and ``false_trigger``
       at every corner.
   * - 26
     - A restore set by transistor on-resistance spreads about four times
       over corners (about 50 to 200 ohm).
     - serious
     - Each restore path is an 84 ohm res_generic_po in series with a
       device of 20 ohm or less at ss_hot.
     - ``suppression`` and ``step`` at every corner.
   * - 27
     - The phase path's self-biased inverter and its buffer sit at their
       trip points on a quiet rail and draw class-A current.
     - moderate
     - The phase path is budgeted at 40 uA or less at tt.
     - ``iq`` at tt and ``det_op``.

Fourth review, the restore trim
-------------------------------

The first loop change, built and simulated on transistors, missed the
high-band suppression at ss_hot, ss_cold and ff_cold. The loop model then
showed that high-band suppression depends steeply on the restore's time
constant, best near 5 ns at every corner, and transistor runs at ff_cold and
ss_hot moved the way it predicted. The change proposed a 2-bit restore trim
chosen for each process corner. An independent reviewer read the
specification, the plan and both changes. Rows 28 to 34 are its faults.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The trim cannot close ss_hot: a 0.7 times resistor there gave only
       4.13 dB, and ss_cold is near the best time constant already yet gives
       3.58 dB, so the restore is not what limits the slow corners; the model
       also missed the transistors by more than 1.5 dB at tt and ss_hot.
     - serious
     - Built: the high band rose from 6.23 to 6.67 dB at tt, 2.95 to 7.47 dB
       at ff_cold, 3.58 to 5.02 dB at ss_cold and 2.65 to 3.86 dB at ss_hot
       (sign-off runs). The slow corners stay open in ``signoff/pending``
       with their figures and the three changes tried there.
     - ``suppression`` at every corner in the sign-off run.
   * - 29
     - The low band is unmet at tt (5.91 dB) and ss_hot (5.70 dB) and the
       trim does not address it; a per-band code was suggested.
     - serious
     - No per-band code. A 350 ohm low-band restore, which the model
       favoured, gave 4.46 dB at tt with the envelope still growing, and one
       V_SW code lower gave 5.95 dB; with the restore trim as built the low
       band reads 6.05 dB at tt and 6.31 to 7.08 dB at the other corners.
     - ``suppression`` in the low band at every corner.
   * - 30
     - Temperature moves the time constant about +-8 %, more than the best
       window, and the four codes are coarse (steps of 1.2 to 1.3 times).
     - moderate
     - The codes are spread to cover ff_cold to ss at the trim point
       (132 to 71 ohm at tt, equal conductance steps); finer codes wait for
       the slow-corner fix.
     - ``restore`` (``make rtrim-codes``) and ``suppression`` at the hot and
       cold corners.
   * - 31
     - The step's late firings at ss_cold and ff_cold are not addressed.
     - moderate
     - The late firings at ff_cold are gone with the trim (15 to 0); those
       at ss_hot (12) and ss_cold (13) stay open in ``signoff/pending``.
     - ``step`` at every corner.
   * - 32
     - The stated range was wrong, and the fastest code can sit below the
       cliff at ff_cold.
     - minor
     - The range is given correctly in the switch, and the procedure picks
       code 0 (the longest) at ff.
     - ``benches/rtrim_code.inc`` and its generator.
   * - 33
     - More P devices would load the driver's P gates and slow their
       turn-off.
     - minor
     - The trimmed paths share the widths of the one P device (48 um nfet,
       160 um pfet), so the driver sees the same gate load; the selects are
       static devices.
     - ``driver`` (break-before-make gaps) at every corner.
   * - 34
     - The time constant was to be read on node a alone, from a fixed start.
     - minor
     - ``benches/restore.py`` reads both a and b from their own starting
       points and uses their mean.
     - ``make rtrim-codes``.

Fifth review, the control logic's setting change
------------------------------------------------

The plan's control logic waits for fire low before a band or trim change.
caulkrail_ctrl instead clears en, waits a fixed 20 cycles (200 ns at
100 MHz), applies the setting, waits 20 cycles more and restores en,
because fire can pulse for ever while a clock-locked load rings the rail.
An independent reviewer read the specification, the plan and this change
alone, ran nothing, and worked each case by hand. Rows 35 to 46 are its
faults. The reviewer agreed with dropping the wait for fire low: with
en = 000 the held ring grows back to about 190 mV, well past V_SW, so fire
keeps pulsing in either band.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - An en write during the sequence could reach the outputs, and a
       read-modify-write of CTRL could read back en = 000.
     - serious
     - Writes during the sequence go to the requested values only; en stays
       000 until the second wait ends, and CTRL reads the requested en and
       band, with busy in STATUS.
     - ``logic`` (en written during both waits, outputs checked each cycle
       against the reference model).
   * - 36
     - If H's 41 ns timer restarted on every fire pulse rather than on an
       enabled S, the pairs would never reach H while fire keeps pulsing.
     - serious
     - The driver's H delay runs from ph1 = not(fire AND latched en, OR S);
       with en latched at 0, ph1 stays high and H closes whatever fire does,
       which the held-passive twin of every whole-circuit bench relies on
       (its ring is the passive one, 194 mV peak-to-peak at tt).
     - ``suppression`` (twin), every corner; not probed on hn and hp.
   * - 37
     - The first wait's margin is not shown at the slow corner.
     - minor
     - 200 ns against the last firing plus the time to H and the restore.
       From the last fire edge to every pair held in H and restored takes
       40 to 72 ns over the corners and both bands, the longest at ss_hot,
       which leaves at least 127 ns.
     - ``reconfig`` at every corner with both band changes and both trim
       changes (row ``reconfig_drain``).
   * - 38
     - Writes on a wait's last cycle could be lost or change the band before
       the pairs are in H.
     - moderate
     - In the first wait the latest requested values are applied at its
       end; a setting written in the second wait is applied and restarts
       that wait, so en returns 20 cycles after the last change.
     - ``logic`` (writes at every phase of the sequence against the model).
   * - 39
     - A synchronous reset would leave en unknown until the clock runs.
     - moderate
     - Every register but the fire catcher has an asynchronous reset; the
       catcher (one asynchronous load, its set from fire) clears on a clock
       edge with rst_n low, so rst_n must be held across one edge.
     - ``logic`` (reset test: no unknown output after reset).
   * - 40
     - The driver's en latch can close as en changes when fire is locked to
       the clock, and a partial S edge might overlap H.
     - moderate
     - Open, not fixed. The sweep at every corner shows that en takes 0.28
       to 0.70 ns through the latch to enl, longer than fire takes to start
       S, so an en arriving 0.12 to 0.56 ns before fire's rising edge
       reaches the first stage after S has started. A falling en then cuts
       S to 0.32 to 3.07 ns, and where it cuts S shortest, sn rises with P
       still on (up to 150 ps at half swing). A rising en starts S up to
       1.81 ns late. The ten-phase en write at tt steps 1 ns and misses
       these windows. See design notes, "en change at fire's rising edge".
     - ``en_latch`` (every corner, en falling and rising, 20 ps steps from
       -800 to +300 ps): en_latch_cut and en_latch_overlap not met.
       ``en_write`` (tt, ten phases).
   * - 41
     - The count reads cycles with the synchronised copy high, so one
       isolated pulse counts about three and a low-band train reads as
       continuous.
     - minor
     - Documented as a count of active clock cycles, as the plan says; fire
       is a false path in the flow.
     - ``logic``; ``flow``.
   * - 42
     - A combinational en could glitch into the driver's latch.
     - minor
     - en, band and the trims are register outputs.
     - ``flow`` (synthesised netlist).
   * - 43
     - The second wait's 200 ns is not shown to settle the bias and quiet
       supply after a band or trim change.
     - minor
     - The 200 ns stands. When en returns, the level path's threshold is
       within 0.05 mV (referred to the rail), the quiet supply within
       0.04 mV and vbn and vbp within 0.7 mV of a twin that held the new setting from the start, at every corner.
     - ``reconfig`` at every corner with both band changes and both trim
       changes (rows ``reconfig_threshold``, ``reconfig_vbn`` and
       ``reconfig_vbp``).
   * - 44
     - The plan lacks the dtrim and rtrim ports and a register table.
     - moderate
     - The top level, the README and the datasheet give the ports and the
       register map with reset values.
     - ``doc/datasheet.md``.
   * - 45
     - A band write that keeps en = 011 enables two pairs in the low band.
     - minor
     - Documented: write band and en together in one CTRL write.
     - ``doc/datasheet.md``.
   * - 46
     - The flag and count also record fires while en = 000 or during a
       change.
     - minor
     - Documented; the flag reports the detector, not a dump.
     - ``doc/datasheet.md``.

Sixth review, the restore on the ring's phase
---------------------------------------------

The loop change of the high band's slow corners: the detector brings out ph,
a copy of its phase path high while the lagged ring is below its mean, and
each driver holds P off while ph is high; S, H and H's delay are unchanged.
An independent reviewer read the specification, the plan and this change
alone, ran nothing, and worked each case by hand from a trial that tapped
the phase path's third stage. Rows 47 to 55 are its faults. It found no
overlap of S and P at either device: during S, ph1 is low, so pn is low and
pp high whatever ph does, and S still waits for pp.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 47
     - On a rail gone quiet after a firing, ph rests at whatever level the
       phase path's offset gives. Where it rests high, P stays off and H
       closes a pair left 6 to 49 % short of restored 41 ns later, pulling
       the rail down 6 to 52 mV, enough to fire again, every 45 to 50 ns on
       an idle rail.
     - serious
     - The trial's s3 did rest high (1.21 V at tt). ph now comes from s2,
       which rests at its own trip point (0.90 to 1.00 V), through a
       minimum inverter whose trip sits near 0.75 V, so ph rests low and P
       restores freely on a quiet rail. Not done: P forced on a set time
       after the last firing, and a run over mismatch samples.
     - ``det_op``'s operating point at tt, ss_hot and ff_cold (ph at 0 V);
       ``step`` (no late firing after the ring dies at tt, ss_hot and
       ff_cold). No bench of its own yet rings the rail once above V_SW and
       watches H close: pending.
   * - 48
     - The change does not reach 6 dB at ss_hot in the high band, since S
       still lasts about 3 ns there and ends after ph falls.
     - serious
     - Not fixed here: a fixed-length S and a faster dump at ss are the
       next changes (the plan's review, rows 20 and 21).
     - ``suppression`` at every corner (4.46 dB at ss_hot, 5.67 dB at
       ss_cold; signoff/pending).
   * - 49
     - The phase path's lag is not controlled: about 44 degrees at tt, more
       at ss, less in the low band, and off resonance it moves further, so
       P can still run into the last quarter before the trough. The delay
       trim acts on fire, not on ph.
     - moderate
     - ph is taken one stage earlier than in the trial (s2, not s3). A bench
       of ph's edges against the rail's mean crossings is not built.
     - ``det_op`` (phase path's lag at f0: 48.0 degrees at tt, 63.6 at
       ss_hot, 31.4 at ff_cold); a ph phase bench is pending.
   * - 50
     - A setting change through en = 000 could end with a pair part-restored
       when the control logic's wait is shorter than H's delay.
     - moderate
     - The first wait is 200 ns against H's 28 to 41 ns, and with ph
       resting low P also restores freely once the ring dies.
     - ``reconfig`` (row ``reconfig_drain``, ss_hot in CI).
   * - 51
     - On a supply ramp ph could rest high and leave the pairs' middle nodes
       floating until H closes, which then draws their whole charge.
     - moderate
     - ph rests low on a quiet rail; H's turn-on is as before.
     - ``startup`` at every corner.
   * - 52
     - The buffer loads the phase path and ph's full-swing wire can couple
       into the level path.
     - moderate
     - A minimum first inverter (about 1 fF on s2); ph leaves the band
       downwards and runs on a corridor trunk of its own, a track below the
       static band nodes, to its port at the detector's right edge.
     - ``det_op`` (lag), the detector's LVS and DRC; ``det_cmp`` extracted.
   * - 53
     - When ph is already high at fire, S no longer waits for P's turn-off
       path, so S's gates move earlier and the enable latch's margin shrinks.
     - moderate
     - The delay trim is chosen again with the new driver
       (``make dtrim-codes``).
     - ``trough`` at every corner; ``en_latch`` (its rows stay open).
   * - 54
     - ph can follow the 1 GHz sine at ff_cold, and if its buffer sat on
       the quiet supply it would move the detector's bias.
     - minor
     - The ph buffer is on the rail, not the quiet supply.
     - ``false_trigger`` at every corner.
   * - 55
     - Mismatch in the phase path skews ph's edges by up to 16 degrees on an
       18 mV ring.
     - minor
     - Not budgeted yet.
     - ``suppression`` over mismatch samples: not run for this change.

Seventh review, a restore that holds over the supply (floor built)
------------------------------------------------------------------

An independent reviewer read the specification, the plan and a proposed
current limiter under each P switch, and worked its cases by hand. A second
independent reviewer did the same for a proposed restore floor on plate a.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 56
     - Limiters leave saturation at 1.62 V. An I·R floor misses 0.1 V
       over process, and H closing from it steps the rail.
     - serious
     - Floor built, its level tapped by restore code.
     - doc/design_notes.rst, Loop across the supply and temperature range.
