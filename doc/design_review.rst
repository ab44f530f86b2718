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

Second review
-------------

A second reading of the plan raised four more cases. Each is kept here with
what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - In the low band at a low but legal V_SW (18 mV), one droop's dump
       and restore shift the ring by more than V_SW, so the damper could
       keep firing on a quiet rail.
     - serious if it holds
     - The low-band step is also run at trim code 0, the lowest V_SW the
       trim reaches (about 20 mV at tt, so 18 mV itself cannot be set).
       The delay line holds each firing at least 19 ns (low band) after the
       last, which stops a firing's own dump and restore from triggering
       the next.
     - ``step`` at ``trim_fixed=0`` in the low band at every corner (row
       ``loop_settling_low_code0``).
   * - 12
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
   * - 13
     - A band or trim change that waits for a sampled low fire can hang
       with en = 000 while a clock-locked load rings the rail.
     - serious
     - The control logic waits a fixed time longer than one low-band period
       plus the restore, instead of waiting for fire low.
     - Pending with the control logic.
   * - 14
     - Whole-circuit benches that choose their own trim code can pass at a
       code a trimmed part never has.
     - moderate
     - Every whole-circuit run uses the code that the trim procedure selects
       for its process corner, shared by ss_hot and ss_cold and by both
       bands (``benches/trim_code.inc``, written by ``make trim-codes``).
     - ``tests/test_trim_code.py`` checks that the committed codes are the
       trim procedure's.
