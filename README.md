# caulkrail

caulkrail is a switched-decoupling-capacitor resonance damper for a processor die on SKY130, delivered as analog IP. Six 50 pF MIM capacitors sit across the die rail as three pairs of ordinary decap. When the rail droops past a threshold V_SW (30 mV after trim), each enabled pair is restacked from parallel into series, which dumps about 45 pC into the rail where passive decap would give 5 pC. When the detector releases, the pair returns to parallel and recharges from the rail through a trimmed resistor. Only the two middle nodes of a pair move, so no node leaves the rails. The technique follows J. Gu, H. Eom and C. H. Kim, "On-Chip Supply Noise Regulation Using a Low-Power Digital Switched Decoupling Capacitor Circuit" (IEEE Journal of Solid-State Circuits, 2009), Section II.

```
 vdd (die rail) ──┬──────────────────────────────────────────────────┬────────────┐
                  │                                                  │  3 pairs   │
            ┌─────┴──────┐ det ┌───────┐ fire ┌───────────┐ P,H,S ┌──┴──────┐  C1 │
            │ detector   ├────►│ delay ├─────►│ driver ×3 ├──────►│switch×3 ├──┤  │ a
            │ level AND  │     │ line  │      │ en latch, │       │ a-floor │     │
            │ phase, trim│     │ dtrim │      │ non-      │       │ b-vdd   │  C2 │ b
            └──▲──▲──────┘     └───▲───┘      │ overlap   │       │ a-b     ├──┤  │
          trim │  │ ioff     ┌─────┴─┐ vbp,vbn└──▲────────┘       └──▲──────┘   vss
               │  └──────────┤ bias  │◄─ ibias   │ en[2:0]            │ rtrim[1:0]
             band            └───────┘
```

## Results at every corner

Every figure below comes from one sign-off run of `signoff/caulkrail.toml` on the committed netlists (a `signoff run` in the working tree, not the clean-clone CI run described under Run time), simulated in ngspice, on the bias, delay line and drivers as extracted from their layouts and on the schematic of the detector (junction areas), the restore floor and its sinks, the switches and the MIM array (outside the core, with the top level's estimated wiring). Each process corner uses the V_SW, delay and restore codes that the trim procedures select for it. The model rows compare the loop model, fed with block figures simulated at the same corner, with the suppression deck run in the same command. `doc/datasheet.md` prints every row with its limit and margin. These figures use the detector's schematic. With the drawn detector extracted, as the specification requires, the circuit before the restore floor missed 6 dB in the high band at tt as well, its joining gates landed more than 0.8 ns after the trough at tt, and after the load step its loop kept oscillating at tt, ss_cold and ff_cold (`signoff/pending`, `layout`). The drawn detector has not been run with the floor.

| Figure | Specification | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Suppression, high band (1.5 nH, 100 MHz, en = 011) | 6 dB or more | 7.87 dB | **5.67 dB** | 6.96 dB | 9.22 dB |
| Suppression, low band (9 nH, 40.8 MHz, en = 001) | 6 dB or more | 6.04 dB | 6.36 dB | 7.06 dB | 7.49 dB |
| Trimmed V_SW over supply, temperature and both bands, nominal | 18 to 42 mV | 29.1 to 35.9 mV | 27.5 to 35.1 mV | 27.5 to 35.1 mV | 28.3 to 34.3 mV |
| The same, mean and 3 sigma of 16 mismatch samples (tt) | 18 to 42 mV | 25.0 to 40.6 mV | | | |
| Untrimmed V_SW at the middle code, 27 C, 1.8 V (reported) | | 27.9 mV nominal, 23.8 mV at 3 sigma of 16 samples | | | |
| Charge boost at 50 mV | 5 or more | 8.55 | 7.67 | 7.54 | 9.28 |
| Joining gates against the trough, first and settled firings | within 0.8 ns | -0.13 to +0.19 ns | **+0.60 to +1.12 ns** | **+0.50 to +1.60 ns** | -0.54 to +0.13 ns |
| False triggers, 1 GHz 60 mV sine, high and low band | none | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 |
| Quiescent current, reference included | 400 uA or less | 241 uA | | | |
| Phase margin of the first stage | 60 degrees or more | 98 deg | 104 deg | 96 deg | 97 deg |
| Late firings after a 60 mA step, high band | none | 0 | 0 | **13** | 0 |
| Late firings after the step, low band, selected code and code 0 | none | 0 and 0 | 0 and 0 | 0 and 0 | 0 and 0 |
| Late firings after the step, high band, trim code 0 | none | **15** | | | **18** |
| Start-up after a 1 us supply ramp | 2000 ns or less | 56 ns | 76 ns | 76 ns | 39 ns |
| Model less transistors, high band | within 1.5 dB | +0.06 dB | -0.29 dB | -1.42 dB | -0.93 dB |
| Model less transistors, low band | within 1.5 dB | +0.83 dB | +0.21 dB | -0.18 dB | +0.56 dB |
| en written from 011 to 001 at ten phases of the firing period: S pulses cut, S overlapping P or H | none | 0 and 0 ns | | | |
| Setting change through the logic's sequence, four changes: first wait's margin, threshold and bias shifts when en returns (`reconfig`) | 10 ns or more; 1.7 mV, 5 mV | 137 ns; 0.03, 0.40 mV (before P on phase) | 123 ns; 0.06, 0.63 mV | 131 ns; 0.02, 0.21 mV (before P on phase) | 150 ns; 0.01, 0.23 mV (before P on phase) |
| en stepped from 800 ps before to 300 ps after fire's edge, falling and rising: S pulses cut, S overlapping P or H (`en_latch`) | none | **11 and 6; 0.235 and 0 ns** (before P on phase) | **18 and 13; 0.55 and 0.035 ns** | **16 and 12; 0.205 and 0 ns** (before P on phase) | **8 and 3; 0.13 and 0.01 ns** (before P on phase) |
| Control logic: bench failures, unknown outputs after reset (Icarus) | none | 0 and 0 | | | |
| Control logic flow on sky130hd: routing and antenna violations, setup and hold slack at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate | none, 0 ns or more | 0, +0.893 ns, +0.146 ns | | | |

The `reconfig` and `en_latch` figures at tt, ss_cold and ff_cold come from `signoff sim` runs of the netlists before P was put on the ring's phase and before the restore floor, and were not run again; CI runs those two benches at ss_hot only, their worst corner, to stay within its time. The ss_hot `en_latch` figures with en falling come from `signoff sim signoff/caulkrail.toml en_latch --corner ss_hot --at en_rise=0` on the same netlists, since that run of the sign-off was stopped for memory while two other simulations ran beside it; `make test` now runs at most six simulations at once. Figures in bold miss the specification or a row of the project's own. Each driver holds its pair's restore P off while the detector's phase copy of the ring is below its mean, in the high band, and in the high band P takes plate a to a floor at the supply less about 1.6 V and restores two trim steps stronger. ss_hot is still short of 6 dB in the high band, ss_cold still rings after the step with the band gate's slower ph, and at ss the stronger restore lifts the rail before the joining gates, so they land late against its lowest point. The changes tried there and their figures are in `doc/design_notes.rst` (Slow corners in the high band, Restore on the ring's phase, Loop across the supply and temperature range). These rows, the detector's extraction in the whole-circuit benches and every part not built yet are listed with their figures in `signoff/pending`, which CI prints.

The codes are trimmed once at 27 C and 1.8 V, and the suppression rows also run at the other crossings of the supply and temperature ranges on the tt and ff processes, each with the passives of its process's corner (`suppression_high_tt_hot_low_supply` and the rows after it). The loop keeps 6 dB in 10 of those 14 cases, every one of the high band. A pair's kick scales with vdd, and the loop's window in restore strength is about 6 %, so in the high band the restore takes plate a to a floor at the supply less about 1.6 V, which holds the kick over the supply (`doc/design_notes.rst`, Loop across the supply and temperature range). The low band, where the floor is at vss, still misses at the low supply and at ff, 1.98 V, 125 C. The figures are from the same sign-off run.

| Process | Supply | Temperature | High band | Low band |
|---|---|---|---|---|
| tt | 1.62 V | 125 C | 6.08 dB | **5.55 dB** |
| tt | 1.98 V | -40 C | 7.59 dB | 6.39 dB |
| tt | 1.62 V | -40 C | 6.53 dB | **5.85 dB** |
| tt | 1.98 V | 125 C | 7.47 dB | 6.77 dB |
| ff | 1.62 V | 125 C | 6.07 dB | **5.32 dB** |
| ff | 1.62 V | -40 C | 8.33 dB | 6.25 dB |
| ff | 1.98 V | 125 C | 7.47 dB | **5.05 dB** |

`make model` also runs studies too long for CI on the loop model at tt (`build/model/studies.txt`, from `model/studies.py`). The largest load that keeps 6 dB is 39.5 mA with two pairs in the high band and 16.7 mA with one pair in the low band, against 27.8 and 5.7 mA from the dump equation of `model/charge.py` alone. Loads from 0.1 to 1.5 times the specification's never ring the rail harder than passive, and a network resonant from 0.8 to 1.2 times the band centre keeps 3.9 dB or more (high band) and 6.2 dB or more (low band). One result misses, and stands in `signoff/pending`: with the load moved off the band's own resonance, the damper rings the rail harder than passive decap. On transistors at tt (the suppression deck with its `detune` parameter) that happens at 0.85 and 1.20 times the resonance in the low band (-1.83 and -1.78 dB) and at 1.20 times in the high band (-2.34 dB); the model finds the low band's misses within 0.8 dB, reads -3.61 dB at 0.80 times where the transistors never fire, and misses the high band's. A 250 MHz clock gated on 2 cycles in 5 gets only 0.1 dB of suppression in the high band. The false-trigger rate estimated from the detector's `.noise` (Rice's formula on the level path alone) is below 10^-3900 per second, an estimate and not a simulation.

![High band at tt](doc/suppression_high_tt.png)

![Low band at tt](doc/suppression_low_tt.png)

The plots are the die rail of `make bench` at tt, switched against the same decap held passive.

## Layout

The four core blocks are drawn with gdstk by one script each in `layout/`, and each passes Magic and KLayout DRC, netgen LVS and C-only extraction in a configuration of its own (`signoff/caulkrail_bias.toml`, `caulkrail_delay.toml`, `caulkrail_driver.toml`, `caulkrail_detector.toml`), with one row on that block alone. The switches and the MIM array stay outside the core with the top level's estimated wiring. The restore floor's level (`caulkrail_floor`) and the three floor sinks (`caulkrail_sink`, beside the switches) are not drawn yet and are simulated on their schematics.

| Block | Size | Wiring capacitance | Own row | Result |
|---|---|---|---|---|
| caulkrail_bias | 47.8 x 29.9 um | 115 fF | offset current into the detector, 9.4 to 10.6 uA | 10.30 to 10.45 uA |
| caulkrail_delay | 55.6 x 57.6 um | 365 fF | det to fire at delay code 0, high band, 0.6 ns or less | 0.36 to 0.57 ns |
| caulkrail_driver | 47.1 x 36.4 um | 332 fF | fire to both joining gates at 90 %, 0.5 ns or less | 0.24 to 0.46 ns |
| caulkrail_detector | 183.9 x 191.3 um | 1,760 fF | level crossing to det, high band, 1.0 ns or less | **0.51 to 1.12 ns** |

The extracted bias, delay line and drivers are what every whole-circuit bench simulates. The detector is not yet. A resized detector (wider phase inverters, a band-switched coupling capacitor whose lead takes back the wiring's lag) was drawn, extracted and put through the whole sign-off run: its phase path came back to the schematic's timing, but its level path stayed about 0.4 ns late, because the phase path's edges couple into the first and gain stages, and with that lag the loop rang on its own at 134 MHz after the load step at every corner. Runs with parts of its wiring taken out of the extraction showed that the loop stops ringing only without the 55 fF on the first stage's output and the comparator and buffer after it, so the level path's delay to det, the detector's own row, is the fix to make first. That design was not taken, and the whole-circuit rows are judged on the committed detector's schematic (`doc/design_notes.rst`, `signoff/pending`). On the committed detector, runs of its extraction with single parts of its capacitance taken out put about 1 ns of its phase path's 1.6 ns lag on s1, which ran about 45 um to the phase inverter's feedback resistor beside z, and 0.11 ns of its level path's 0.39 ns on the coupling between x and y. The layout now places that resistor beside the phase inverters, keeps x and y a track apart and puts node_a on the high-pass capacitors' top plates, which brought the phase path a quarter of a nanosecond earlier; the buffer of the new phase output ph then took that back (det -0.20 ns ahead of the trough at tt, 1.34 ns on the schematic). In the whole circuit with its layout key (signoff sim, the rest as `signoff/caulkrail.toml` simulates it), the committed drawn detector gives 4.37 dB in the high band at tt, joining gates 1.04 to 1.32 ns after the trough at tt, and after the load step 13, 11 and 15 late firings at tt, ss_cold and ff_cold (none at ss_hot), so the whole-circuit benches stay on the detector's schematic (`doc/design_notes.rst`, XRfb beside the phase inverters, and Restore on the ring's phase). Most of the detector's area is the quiet supply's 240 pF MOS capacitor, and the core comes to about 45,000 um2 against a plan of 200 x 200 um.

![Bias layout](doc/layout_caulkrail_bias.png)

![Delay line layout](doc/layout_caulkrail_delay.png)

![Driver layout](doc/layout_caulkrail_driver.png)

![Detector layout](doc/layout_caulkrail_detector.png)

## Setting up and running

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow under `$FLOW_HOME`, Python 3 with venv, and the `signoff` command, which this project uses as its sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means every failing item is on the pending list.

Two commands do the whole set-up and run on a fresh machine:

```
make bench BAND=high CORNER=tt     # whole circuit on the rail network, prints the suppression
make test                          # draws the layout, runs the tests, then signoff run on each configuration
```

`make bench` takes `BAND=high|low`, `CORNER=tt|ss_hot|ss_cold|ff_cold` and optionally `TEMP=` in degrees C. It runs the suppression deck through `signoff sim` (at tt and ff_cold also at that band's crossings of the supply and temperature ranges, whose figures it prints but does not plot), which leaves the deck, log and waveforms in `build/signoff/caulkrail.sim.suppression/spec/suppression/CORNER_band_B/`, and writes a plot of the switched and held-passive rails to `build/bench/suppression_BAND_CORNER.png`. It draws the blocks that have a layout first, since the sign-off configuration simulates their extraction. Every target first installs the Python packages of `requirements.txt` into `build/venv`.

| Target | What it does |
|---|---|
| `make gds` | draws each block that has a script in `layout/` into `build/layout/` |
| `make layout` | draws, then runs `signoff run` on each drawn block's own configuration (DRC, LVS, extraction and its row) |
| `make layout-plots` | writes the layout pictures in `doc/` |
| `make trim-codes` | chooses the V_SW code at each process corner and rewrites `benches/trim_code.inc` |
| `make dtrim-codes` | chooses the delay code at each process corner and rewrites `benches/dtrim_code.inc` |
| `make rtrim-codes` | chooses the restore code at each process corner and rewrites `benches/rtrim_code.inc` |
| `make model` | runs the loop model's calibration on the first circuit, its candidate loops and the studies too long for CI (gated-clock loads, sweeps of load amplitude and of resonance off band centre, the largest suppressible load per band and pair count, and a false-trigger estimate from the detector's `.noise`), into `build/model/`; the agreement rows are the command bench `model` of the sign-off |
| `make logic` | compiles and runs the control logic's self-checking bench and reset test in Icarus |
| `make flow` | runs the stock OpenROAD flow on the control logic for sky130hd in `build/flow/` and times it at both corners |
| `make curves` | simulates the datasheet's curves at tt (V_SW against code, charge against droop) into `build/curves/` |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the sign-off run's tables, the curves and the model's studies, making any that is missing first |
| `make crossings` | runs each block bench at the crossing corners and rewrites `doc/crossings.rst` |
| `make tables` | writes the gm/ID, starved-stage delay, joining-gate conductance and band-capacitor tables used for sizing to `build/tables/` |

The three trim procedures run at 27 C and 1.8 V with mismatch off, through `signoff sim` at the corners tt, ss_hot and ff_cold, whose models stand for the processes tt, ss and ff.

## Operation

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | die rail and ground; the damper draws from and dumps into vdd |
| ibias | input | 10 uA reference current into the bias block |
| band | input | 1 for the high band (near 100 MHz), 0 for the low band (near 41 MHz) |
| en0, en1, en2 | input | enable of each pair; a change is latched only while the pair is idle |
| trim0, trim1, trim2 | input | V_SW trim code, about 3.4 mV a step at tt (14.3 to 37.9 mV over codes 0 to 7, `make curves`, schematic detector) |
| dtrim0, dtrim1, dtrim2 | input | delay trim code, about 0.27 ns a step from the comparators to the joining gates |
| rtrim0, rtrim1 | input | restore trim code: 132, 103, 85 or 71 ohm at tt from each moving node to its rail |
| fire | output | high while a droop is being damped |

Use en = 011 in the high band and en = 001 in the low band. The damper must not deliver more charge per cycle than the load takes, and with the specification's loads (32 mA and 5.3 mA peak) these settings give the most suppression. The third pair is a reserve for heavier loads. Trim once at 27 C and 1.8 V for each process corner. The codes that the trim procedures select are in `benches/trim_code.inc` (V_SW: 5 at tt, 4 at ss, 5 at ff), `benches/dtrim_code.inc` (delay: 1, 0 and 2) and `benches/rtrim_code.inc` (restore: 1, 3 and 0), and every whole-circuit bench uses the codes of its own process corner. Change band or any code only with en = 000; the control logic does this by itself. Note that at V_SW codes 0 and 1 the high band with two pairs can keep firing after a load step (see `signoff/pending`). Note also that an en change arriving 0.12 to 0.56 ns before a fire edge can cut that S pulse short or start it late, and when en falls S can overlap P for up to 0.15 ns (`en_latch`, listed in `signoff/pending`); the control logic's en writes are not timed against fire, so such a pulse can happen once at each setting change.

The control logic `caulkrail_ctrl` (`rtl/caulkrail_ctrl.sv`, synthesisable SystemVerilog) holds en, band and the three trim codes behind a small APB-style port (`clk`, `rst_n`, `psel`, `penable`, `pwrite`, `paddr[3:0]`, `pwdata[7:0]`, `prdata[7:0]`) and drives the analog pins of the same names. Its registers are CTRL (0x0: en in bits 2:0, band in bit 3, reset 0x08), TRIM (0x1: trim in 2:0, dtrim in 6:4, reset 0x04), RTRIM (0x2: rtrim in 1:0), STATUS (0x3: busy in bit 0, a sticky fire flag in bit 1, write 1 to clear) and COUNT (0x4: clock cycles in which the synchronised fire catch is high, three for each isolated fire, saturating at 255; any write clears it). A write that changes band or a trim code drives en to 000, waits a fixed 20 cycles (200 ns at 100 MHz, longer than a low-band period, the 41 ns hold delay and the restore), applies the setting, waits 20 cycles more and drives en again. It never waits for fire to stay low, since a clock-locked load can keep fire pulsing for ever. Write band and en together in one CTRL write. fire is caught by a flop that fire sets asynchronously, so a 2.5 ns pulse between clock edges is never lost, and a two-flop synchroniser feeds the flag and the count; the flag also records fires while en = 000. rst_n must be held low across one rising edge of clk. `doc/datasheet.md` has the full register table.

The detector has two paths. The level path band-passes the rail, with a high-pass at the band's resonance and low-pass poles from the rail filter and the first stage, and a trimmed offset current at the input of a resistive-feedback inverter sets V_SW, so a matched inverter trips when the rail droops past V_SW. The phase path AC-couples a copy of the rail into a self-biased inverter and two matched stages, whose zero crossing leads the trough by about 1.3 ns at tt (high band) at any ring amplitude. det rises when both agree, so a large ring is timed on its phase and a small one on its level. The delay line passes det through two current-starved stages whose load is set by band and by the delay trim. Each driver joins its pair through an lvt transmission gate in S, restores through P, a poly resistor set by the restore trim, and closes the 5 ohm hold H only after about 41 ns without a firing, so a pair that fires every cycle restores through P alone. The detector also brings out ph, a copy of its phase path that is high while the lagged ring is below its mean, and each driver holds P off while ph is high, so the restore draws its charge on the ring's rising half and around its crest instead of deepening the next droop. On a quiet rail ph rests low and P restores freely.

## Block benches

Each block has a bench of its own that runs at any corner (`signoff sim signoff/caulkrail.toml BENCH --corner CORNER`, with `--at band=0` for the low band). These figures are from such runs at tt on the schematic (`make crossings`, whose tables in `doc/crossings.rst` also give every figure at the crossing corners). Only the drawn blocks' benches feed rows, in their own configurations.

| Bench | Figure | High band | Low band |
|---|---|---|---|
| `det_op` | detector current (first stage, gain stage, phase path, in all) | 86, 49, 53 and 189 uA | same |
| `det_op` | quiet-supply drop | 32.9 mV | same |
| `det_op` | level path against the droop at band centre, and the phase path's second stage against the rail | 4.7 degrees ahead, 43.7 behind | 14.8 ahead, 34.9 behind |
| `det_op` | linear 1 GHz margin of the level path, 60 mV at 1 GHz against 18 mV at band centre | 6.3 dB | 14.6 dB |
| `det_cmp` | level crossing to det, and the phase path's zero crossing to det | 0.52 and 1.28 ns | 0.67 and 1.23 ns |
| `det_cmp` | det ahead of the trough on a 91 mV ring | 1.34 ns | 3.84 ns |
| `det_cmp` | phase event ahead of the trough on 20 and 100 mV rings | 1.14 and 1.49 ns | 3.54 and 4.00 ns |
| `delay_line` | det to fire at delay code 0, rising and falling edge | 0.41 and 0.43 ns | 2.22 and 2.20 ns |
| `chain` | joining gates against the trough of a 97 mV band-centre sine at 27 C and 1.8 V, delay codes 0 to 7 (delay line and driver extracted) | -0.50 to +1.56 ns | |
| `restore` | restore time constant on a and b, restore codes 0 to 3 | 7.0 to 4.0 ns | |
| `tg_sweep` | TG_m resistance at 0, Vdd/4 and Vdd/2 | 4.5, 6.4 and 17.4 ohm | |
| `boost` | fire to joining gates at 90 % | 0.31 ns | |
| `driver` | fire to joining gates at 90 %, and H after the last firing | 0.30 ns, 40.7 ns | |
| `bias_op` | offset current into the detector | 10.4 uA | |

## Sign-off

`signoff/caulkrail.toml` holds every locked row of the specification (`signoff/caulkrail.limits.toml`, an exact copy of the locked file) and the benches that feed them. It is of kind `models`: the rows judge transistor-level benches on the extracted bias, delay line and drivers and on the schematic of the detector and switches, the loop model against those benches (the command bench `model`), and the control logic's bench, reset test and flow (commands with no corners). It adds its own rows: the suppression deck reads 0 dB with fire held low on both networks (`suppression_null`), the low-band load step must also settle at trim code 0, the lowest V_SW (`loop_settling_low_code0`), and en written from 011 to 001 at ten phases of the firing period must neither cut an S pulse nor let S overlap P or H (`en_write_cut`, `en_write_overlap`, tt). Each drawn block has a configuration of kind `analog` of its own, with DRC, LVS, extraction and one row.

Four planted faults check the checks. Each is a patch that signoff applies to a copy of the project, and each patch's first lines say that it is a deliberate test bug:

| Fault | Patch | Caught by |
|---|---|---|
| one always-on unit of the detector's offset current at a tenth of its length | `tests/faults/offset_unit_length.patch` | `vsw_max` |
| the contact that makes the bias's reference a diode left out of the layout | `tests/faults/bias_diode_contact.patch` | LVS of `caulkrail_bias` |
| the joining gate's pfet on sn instead of sp, which moves the switch conductance that the model takes | `tests/faults/switch_pfet_gate.patch` | `charge_boost` (the dump reads -0.95 times the held pair's charge at tt) |
| the control logic's second wait loaded one cycle short | `tests/faults/ctrl_short_settle.patch` | `logic_bench` |

`make test` draws the layout, runs pytest on `tests/` and then `signoff run` on each configuration in `signoff/`. CI (`.ci/run`) installs what is missing and runs `make test`.

## Run time

The last clean-clone CI run (`make bench BAND=high CORNER=tt` on a clone with no `build/` and an empty HOME, then `.ci/run` in the same clone, with no `../shared` beside it, on the commit before this paragraph was written; the netlists are those of the commit that added the crossing rows) took 52 min 42 s on 8 cores and passed: pytest passed 124 tests, `signoff/caulkrail.toml` and `caulkrail_detector.toml` ended SIGNOFF OPEN with every failing item on the pending list, bias, delay line and driver ended SIGNOFF PASS, and the four planted faults were caught. `make bench` took 4 min 30 s, with the Python packages and the layout made first, since at tt it also runs the four crossing rows of the high band. The table below is from an earlier clean-clone run of 41 min 51 s, before the phase input and the crossing rows.

| Bench | Runs | Time per run | CPU-minutes |
|---|---|---|---|
| step | 14 | 105 to 348 s | 50.2 |
| reconfig | 4 | 586 to 850 s | 44.6 |
| en_latch | 2 | 1068 to 1078 s | 35.8 |
| model | 4 | 453 to 589 s | 33.4 |
| suppression | 9 | 139 to 290 s | 29.9 |
| false_trigger | 8 | 155 to 213 s | 24.4 |
| trough | 4 | 208 to 265 s | 16.0 |
| vsw | 20 | 35 to 49 s | 14.2 |
| en_write | 10 | 52 to 65 s | 9.8 |
| flow | 1 | 103 s (2 cores) | 1.7 |
| boost | 4 | 25 to 26 s | 1.7 |
| startup | 4 | 5 to 6 s | 0.3 |
| iq, stability, logic | 6 | 2 s or less | 0.1 |

## Documents

- `doc/design_review.rst`: the faults found in the plan before design and in each later change of the architecture, with the fix and the run that covers each.
- `doc/design_notes.rst`: each design failure met while building, with cause and fix, and the loop model's calibration.
- `doc/crossings.rst`: every block bench's figures at the crossing corners (generated by `make crossings`).
- `doc/datasheet.md`: the datasheet, generated by `doc/datasheet.py` (`make datasheet`) from the sign-off run's tables.
- `model/`: the loop model (`loop.py`), the present circuit as a loop (`circuit.py`), the charge equations (`charge.py`), the model bench that feeds it block figures at each corner (`bench.py`), the studies that `make model` runs (`studies.py`), its calibration on the first circuit (`calibration.py`) and the candidate loops it compared (`candidates.py`).
- `rtl/` and `flow/`: the control logic, its bench, reference model and reset test, and its OpenROAD flow.
