# caulkrail

caulkrail is a switched-decoupling-capacitor resonance damper for a processor die on SKY130, delivered as analog IP. Six 50 pF MIM capacitors sit across the die rail as three pairs of ordinary decap. When the rail droops past a threshold V_SW (30 mV after trim), each enabled pair is restacked from parallel into series, which dumps about 45 pC into the rail where passive decap would give 5 pC. When the detector releases, the pair returns to parallel near the overshoot and recharges from the rail. Only the two middle nodes of a pair move, so no node leaves the rails. The technique follows J. Gu, H. Eom and C. H. Kim, "On-Chip Supply Noise Regulation Using a Low-Power Digital Switched Decoupling Capacitor Circuit" (IEEE Journal of Solid-State Circuits, 2009), Section II.

```
 vdd (die rail) ──┬──────────────────────────────────────────────────┬────────────┐
                  │                                                  │  3 pairs   │
            ┌─────┴──────┐ det ┌───────┐ fire ┌───────────┐ P,H,S ┌──┴──────┐  C1 │
            │ detector   ├────►│ delay ├─────►│ driver ×3 ├──────►│switch×3 ├──┤  │ a
            │ band-pass, │     │ line  │      │ en latch, │       │ a-vss   │     │
            │ trim, cmp  │     └───▲───┘      │ non-      │       │ b-vdd   │  C2 │ b
            └──▲──▲──────┘     vbp │ vbn      │ overlap   │       │ a-b     ├──┤  │
          trim │  │ ioff     ┌─────┴─┐        └──▲────────┘       └─────────┘   vss
               │  └──────────┤ bias  │◄─ ibias   │ en[2:0]
             band            └───────┘
```

## Results at the typical corner

Every figure below comes from the schematic of each block (hand-written SPICE in `spice/`, with junction areas and estimated wiring), simulated in ngspice at tt, 1.8 V, 27 C by a sign-off run of `signoff/caulkrail.toml` on the circuit as committed, with the bench named in the last column. No layout is drawn yet, so no figure is extracted.

| Figure | Specification | Result at tt | Met at tt | Bench |
|---|---|---|---|---|
| Suppression, high band (1.5 nH, 100 MHz, en = 011) | 6 dB or more | 7.14 dB | yes | `benches/suppression.sp` |
| Suppression, low band (9 nH, 40.8 MHz, en = 001) | 6 dB or more | 7.41 dB | yes | `benches/suppression.sp` |
| Trimmed V_SW over supply, temperature and both bands, nominal | 18 to 42 mV | 26.3 to 38.7 mV | yes | `benches/vsw.py` |
| The same, mean and 3 sigma of 16 mismatch samples | 18 to 42 mV | 21.0 to 42.4 mV | no | `benches/vsw.py` |
| Charge boost at 50 mV | 5 or more | 8.67 | yes | `benches/boost.sp` |
| Joining gates against the trough, first firing | within 0.8 ns | -0.001 ns | yes | `benches/trough.sp` |
| Joining gates against the trough, settled firings | within 0.8 ns | +1.28 to +1.29 ns | no | `benches/trough.sp` |
| False triggers, 1 GHz 60 mV sine, high and low band | none | 0 and 0 | yes | `benches/false_trigger.sp` |
| Quiescent current, reference included | 400 uA or less | 169 uA | yes | `benches/iq.sp` |
| Phase margin of the first stage | 60 degrees or more | 100 degrees | yes | `benches/stability.sp` |
| Late firings after a 60 mA step, high and low band | none | 0 and 0 | yes | `benches/step.sp` |
| Late firings after the step, low band, trim code 0 | none | 6 | no | `benches/step.sp` |
| Start-up after a 1 us supply ramp | 2000 ns or less | 56 ns | yes | `benches/startup.sp` |

![High band at tt](doc/suppression_high_tt.png)

![Low band at tt](doc/suppression_low_tt.png)

The plots are the die rail of `make bench` at tt, switched against the same decap held passive (schematic). The same sign-off run covers ss_hot, ss_cold and ff_cold. There the damper is not yet right: suppression is -1.9 dB (ss_cold) to 4.1 dB (ff_cold) in the high band and 2.8 dB (ss_hot) to 7.9 dB (ff_cold) in the low band, the settled firings land up to 3.9 ns late at ss_cold, and the high band fires 7 times late after the step at ff_cold. Those rows, and every part of the specification that is not built yet (the model, the control logic, the layout, the planted faults), are listed with their figures in `signoff/pending`, which CI prints.

## Setting up and running

You need the SKY130 PDK under `$PDK_ROOT`, ngspice, Python 3 with venv, and the `signoff` command, which this project uses as its sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means every failing item is on the pending list.

Two commands do the whole set-up and run on a fresh machine:

```
make bench BAND=high CORNER=tt     # whole circuit on the rail network, prints the suppression
make test                          # the measurement tests, then signoff run on each configuration
```

`make bench` takes `BAND=high|low`, `CORNER=tt|ss_hot|ss_cold|ff_cold` and optionally `TEMP=` in degrees C. It writes the run to `build/bench/` and a plot of the switched and held-passive rails to `build/bench/suppression_BAND_CORNER.png`. Both targets first install the Python packages of `requirements.txt` into `build/venv`. `make tables` writes the gm/ID, starved-stage delay and joining-gate conductance tables used for sizing to `build/tables/`. `make trim-codes` reruns the trim procedure at each process corner and rewrites `benches/trim_code.inc`.

## Operation

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | die rail and ground; the damper draws from and dumps into vdd |
| ibias | input | 10 uA reference current into the bias block |
| band | input | 1 for the high band (near 100 MHz), 0 for the low band (near 41 MHz) |
| en0, en1, en2 | input | enable of each pair; a change is latched only while the pair is idle |
| trim0, trim1, trim2 | input | V_SW trim code, about 4 mV a step |
| fire | output | high while a droop is being damped |

Use en = 011 in the high band and en = 001 in the low band. The damper must not deliver more charge per cycle than the load takes, and with the specification's loads (32 mA and 5.3 mA peak) these settings give the most suppression. The third pair is a reserve for heavier loads. Trim once at 27 C and 1.8 V for each process corner. The codes that the trim procedure selects on the nominal circuit are in `benches/trim_code.inc`, and every whole-circuit bench uses the code of its own process corner.

The detector band-passes the rail, removes DC with a high-pass near 5 MHz and rejects gigahertz noise with two low-pass poles. A 5 uA offset current through the trim array at the input of a resistive-feedback inverter sets V_SW, and a matched inverter decides. The delay line passes det straight through in the high band and through two current-starved stages (2.3 ns) in the low band. It also holds a new firing until about 9.8 ns (high band) or 19.5 ns (low band) after the last one started (at tt), which keeps one firing's own dump and restore from triggering the next. Each driver joins its pair through an lvt transmission gate in S, restores through about 50 ohm in P and holds through about 5 ohm in H, which follows P by about 6 ns.

## Block benches

Each block has a bench of its own that runs at any corner (`signoff sim signoff/caulkrail.toml BENCH --corner CORNER`, with `--at band=0` for the low band). These figures are from such runs at tt on the schematic. The benches feed no row yet.

| Bench | Figure | High band | Low band |
|---|---|---|---|
| `det_op` | detector current (first stage, gain stage, buffer) | 88, 50 and 0.3 uA | same |
| `det_op` | first stage Vgs - Vth, nfet and pfet | 0.34 and 0.47 V | same |
| `det_op` | quiet-supply drop | 26.5 mV | same |
| `det_op` | first-stage transimpedance at band centre, and its -3 dB frequency | 12.4 kohm, 237 MHz | 11.8 kohm, 104 MHz |
| `det_op` | band-pass gain at band centre, and at 1 GHz | 1.00, 0.046 | 0.87, 0.021 |
| `det_cmp` | comparator delay at 54 mV/ns (high) and 22 mV/ns (low) | 0.53 ns | 0.76 ns |
| `delay_line` | det to fire, rising and falling edge | 0.32 and 0.28 ns | 2.29 and 2.31 ns |
| `delay_line` | minimum firing period | 9.8 ns | 19.5 ns |
| `tg_sweep` | TG_m resistance at 0, Vdd/4 and Vdd/2 | 4.5, 6.4 and 17.4 ohm | |
| `boost` | fire to joining gates at 90 % | 0.31 ns | |
| `bias_op` | offset current into the detector | 10.4 uA | |

## Sign-off

`signoff/caulkrail.toml` holds every locked row of the specification (`signoff/caulkrail.limits.toml`, an exact copy of the locked file) and the benches that feed them. It is of kind `models`: the rows judge transistor-level benches run on the schematic of each block in `spice/`. It adds its own rows: the suppression deck reads 0 dB with fire held low on both networks (`suppression_null`), and the low-band load step must also settle at trim code 0, the lowest V_SW (`loop_settling_low_code0`).

`make test` runs pytest on `tests/` and then `signoff run` on each configuration in `signoff/`. CI (`.ci/run`) installs what is missing and runs `make test`.

## Run time

The whole sign-off run of `signoff/caulkrail.toml` took 9 min 12 s on 8 cores and 68 CPU-minutes, against a plan of about 135 CPU-minutes for everything CI will run once the model, logic and layout exist. pytest takes about 15 s and the Python set-up about 20 s. CI on a clean clone (`.ci/run`, all of it) took 11 min 28 s and 70 CPU-minutes on 8 cores. Run times below are from that run, with eight simulations sharing the machine, so a run alone is somewhat faster.

| Bench | Runs | Time per run | CPU-minutes |
|---|---|---|---|
| suppression | 9 | 59 to 176 s | 18.5 |
| step | 12 | 53 to 122 s | 18.3 |
| false_trigger | 8 | 87 to 111 s | 13.3 |
| trough | 4 | 128 to 153 s | 9.2 |
| vsw | 20 | 24 to 31 s | 8.9 |
| boost | 4 | 15 to 16 s | 1.0 |
| startup | 4 | 3 s | 0.2 |
| iq, stability | 5 | 2 s or less | 0.1 |

One whole-circuit suppression run at ss_cold, timed alone with one other simulation on the machine, took 89 s in the high band (300 ns simulated) and 147 s in the low band (600 ns), against the plan's 60 s and 120 s.

## Documents

- `doc/design_review.rst`: the faults found in the plan before design, with the fix and the run that covers each.
- `doc/design_notes.rst`: each design failure met while building, with cause and fix.
