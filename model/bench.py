#!/usr/bin/env python3
"""Model bench: the loop model on block figures measured at the corner, against the transistors.

Run through signoff (`signoff sim signoff/caulkrail.toml model --corner tt`).
At the run's corner, and in this one command, it
  1. simulates the blocks: V_SW of each band from the detector and bias
     (benches/vsw.py), the chain from the phase event to the joining gates
     from the detector, delay line and driver (benches/chain.py), TG_m
     against common mode (benches/tg_sweep.sp), the soft restore's time
     constant (benches/restore.py) and the MIM's capacitance;
  2. builds the loop model of the present circuit from those figures
     (model/circuit.py) and takes its suppression in each band;
  3. runs the whole-circuit suppression deck (benches/suppression.sp) in
     each band and measures it as the suppression bench does;
and prints the model's suppression less the transistors' as delta_high_db
and delta_low_db. Nothing is read from another bench's run.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import chain  # noqa: E402
import circuit  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import restore  # noqa: E402
import trim_table  # noqa: E402
import vsw  # noqa: E402

BANDS = {1: "high", 0: "low"}
# the full passive ring at band centre, on which the chain is timed (about
# 194 and 186 mV peak-to-peak held-passive at tt)
CHAIN_AMPLITUDE_MV = {1: 97.0, 0: 93.0}
# one MIM of a pair, as the top level draws it
MIM_SIDE_UM = 158
# the driver's hold delay, from the last firing to H (driver bench, schematic)
HOLD_DELAY = 41e-9
# durations of the model's suppression, as loop.suppression's callers use
MODEL_DURATION = {1: 280e-9, 0: 580e-9}
# the model's suppression is the mean of five runs with V_SW moved by
# -0.8, -0.4, 0, 0.4 and 0.8 %
THRESHOLD_SPREAD = 0.004
THRESHOLD_STEPS = (-2, -1, 0, 1, 2)

SimulationError = trim_table.SimulationError


class BenchError(Exception):
    pass


# decks of the project, run here on the corner's header and netlist

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


def inline(path, defined, seen=()):
    """A bench file's lines with its own includes inlined.

    A schematic in spice/ is left out when the netlist already defines the
    cell it is named after (signoff supplies the cells, drawn or not) and
    inlined when it does not (the top level, which is no cell).
    """
    path = Path(path).resolve()
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and match.group(1).startswith("../spice/"):
            included = path.parent / match.group(1)
            if included.stem in defined:
                continue
            if set(SUBCKT.findall(included.read_text())) & defined:
                raise BenchError(f"{included} defines a subcircuit of the netlist but not its own cell")
        if match:
            lines.extend(inline(path.parent / match.group(1), defined, seen + (path,)))
        else:
            lines.append(line)
    return lines


def bench_deck(path, header, netlist, overrides=None):
    """The deck at path on the given header and netlist, with some .param values replaced."""
    lines = inline(path, set(SUBCKT.findall(Path(netlist).read_text())))
    title, body = lines[0], lines[1:]
    for name, value in (overrides or {}).items():
        pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=.*$", re.I)
        for index, line in enumerate(body):
            if pattern.match(line):
                body[index] = f".param {name}={value}"
                break
        else:
            raise BenchError(f"{path} defines no parameter {name}")
    return "\n".join([title, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
                     + body) + "\n"


def printed(log, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if not found:
        raise SimulationError(f"the run printed no {name}")
    return float(found[-1])


# block figures

def code_of(kind, process):
    text = (ROOT / "benches" / f"{kind}_code.inc").read_text()
    found = re.search(rf"^\.param {kind}_code_{process} = (\d+)$", text, re.M)
    if not found:
        raise BenchError(f"benches/{kind}_code.inc has no {kind}_code_{process}")
    return int(found.group(1))


def capacitance(header, netlist, workdir):
    """One pair's MIM at the corner, from its current at 10 MHz."""
    text = f"""caulkrail MIM capacitance
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
Vac top 0 dc 0 ac 1
XC top 0 sky130_fd_pr__cap_mim_m3_1 w={MIM_SIDE_UM} l={MIM_SIDE_UM}
.control
ac lin 1 10meg 10meg
let mim_f = abs(i(Vac))/(2*pi*10e6)
print mim_f
.endc
.end
"""
    return printed(trim_table.run_deck(workdir, "mim", text), "mim_f")


def floor_level(header, netlist, workdir, supply, temp, rtrim):
    """The restore floor's level below the supply, in volts, from the bias, the floor and one sink at DC."""
    text = f"""caulkrail floor level
.include {Path(header).resolve()}
.include {Path(netlist).resolve()}
.temp {temp}
Vdd vdd 0 {supply}
Iref vdd ibias 10u
Rioff vdd ioff 10k
Vrtrim0 rtrim0 0 {supply * (rtrim % 2)}
Vband band 0 {supply}
Vhn hn 0 0
Xbias vdd 0 ibias vbp vbn ioff caulkrail_bias
Xfloor vdd 0 vbn rtrim0 vin vbpf caulkrail_floor
Xsink vdd 0 fl vin vbpf band hn caulkrail_sink
.control
op
let floor_level = {supply} - v(fl)
print floor_level
.endc
.end
"""
    return printed(trim_table.run_deck(workdir, "floor", text), "floor_level")


def switch_figures(header, netlist, workdir):
    """TG_m at common modes 0, vdd/4 and vdd/2, in ohms."""
    log = trim_table.run_deck(workdir, "tg_sweep", bench_deck(ROOT / "benches" / "tg_sweep.sp", header, netlist))
    return tuple(printed(log, name) for name in ("r_zero_ohm", "r_quarter_ohm", "r_mid_ohm"))


def phase_lead(figures, band):
    """The model's decision before the trough of a band-centre sine, from its phase filter."""
    frequency = loop.Rail.band(band, figures["supply"]).load_frequency
    low = tuple(("low", corner) for corner in figures["level_low"])
    response = loop.Filter((("high", figures["phase_high"]),) + low).response(frequency)
    # the filtered rail A|H|cos(wt + phi) falls through zero at wt = pi/2 - phi,
    # and the rail's trough is at wt = pi
    return (math.pi / 2 + float(np.angle(response))) / (2 * math.pi * frequency)


def block_figures(env):
    """Every figure the model takes, measured at the run's corner."""
    header, netlist, workdir = env["header"], env["netlist"], env["dir"]
    process, supply, temp = env["process"], env["vdd"], env["temp"]
    trim, dtrim, rtrim = (code_of(kind, process) for kind in ("trim", "dtrim", "rtrim"))
    print(f"model: {env['corner']}, {supply} V, {temp} C; codes trim {trim}, dtrim {dtrim}, rtrim {rtrim}",
          flush=True)

    cap = capacitance(header, netlist, workdir / "mim")
    join = switch_figures(header, netlist, workdir / "switch")
    # each side of the pair restores through its own P path: tau = R_P (C + plate load)
    restore_ohm = {}
    for band in BANDS:
        taus = restore.run_codes(header, netlist, workdir / "restore", codes=[rtrim], temp=temp, vdd=supply,
                                 band=band)[rtrim]
        restore_ohm[band] = 1e-9 * sum(taus) / 2 / (cap + 1e-12)
    # the high band restores a to the floor, which sits at 0 V where its level passes the supply
    level = floor_level(header, netlist, workdir / "floor", supply, temp, rtrim)
    print(f"  floor level {level:.3f} V below the supply", flush=True)
    thresholds = {}
    detector_bench = vsw.Bench(header, netlist, workdir / "vsw")
    for band in BANDS:
        value = detector_bench.vsw(band, trim, supply, temp, nominal=False)
        thresholds[band] = value * 1e-3

    figures = {}
    for band in BANDS:
        base = dict(circuit.TYPICAL[band], supply=supply, capacitance=cap, threshold=thresholds[band],
                    join=join, restore=restore_ohm[band], hold_delay=HOLD_DELAY)
        if band == 1:
            base["floor"] = max(0.0, supply - level)
        error = chain.run_codes(header, netlist, workdir / f"chain_{BANDS[band]}", band, trim,
                                amplitude_mv=CHAIN_AMPLITUDE_MV[band], codes=[dtrim],
                                temp=temp, vdd=supply)[dtrim] * 1e-9
        # the model fires chain after its decision; on the same sine the gates
        # land error after the trough, so chain is that error plus the decision's lead
        base["chain"] = error + phase_lead(base, band)
        circuit.check(base)
        figures[band] = base
    return figures


# suppression, transistors and model

def transistor_suppression(env, band):
    folder = env["dir"] / f"suppression_{BANDS[band]}"
    text = bench_deck(ROOT / "benches" / "suppression.sp", env["header"], env["netlist"], {"band": band})
    trim_table.run_deck(folder, "suppression", text)
    try:
        return dict(measure.measure("suppression", folder))["supp_db"]
    except measure.MeasureError as error:
        raise SimulationError(f"suppression, {BANDS[band]} band: {error}") from error


def model_suppression(band, figures):
    """The mean over V_SW within THRESHOLD_SPREAD of the measured one.

    Near its settled firing pattern the loop's last ten cycles move by up to
    0.8 dB for 0.05 mV of V_SW or 10 ps of chain at tt in the high band (the
    transistor circuit has the same pattern, and its mismatch moves V_SW by
    more), so one run is not the model's figure.
    """
    values = []
    for step in THRESHOLD_STEPS:
        moved = dict(figures, threshold=figures["threshold"] * (1 + THRESHOLD_SPREAD * step))
        db, _, _ = loop.suppression(circuit.loop(band, moved), MODEL_DURATION[band])
        values.append(db)
    return sum(values) / len(values)


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS",
                                 "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run it through signoff sim signoff/caulkrail.toml model")
    return dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                dir=Path(os.environ["SIGNOFF_DIR"]), process=os.environ["SIGNOFF_PROCESS"],
                vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                corner=os.environ["SIGNOFF_CORNER"])


def main():
    try:
        env = environment()
        figures = block_figures(env)
        for band, name in BANDS.items():
            f = figures[band]
            print(f"  {name} band: V_SW {f['threshold'] * 1e3:.1f} mV, chain {f['chain'] * 1e9:.3f} ns, "
                  f"TG_m {f['join'][0]:.1f}/{f['join'][1]:.1f}/{f['join'][2]:.1f} ohm, "
                  f"restore {f['restore']:.1f} ohm, floor {f.get('floor', 0.0) * 1e3:.0f} mV, MIM {f['capacitance'] * 1e12:.2f} pF", flush=True)
        results = {}
        for band, name in BANDS.items():
            model_db = model_suppression(band, figures[band])
            transistor_db = transistor_suppression(env, band)
            results[name] = (model_db, transistor_db)
            print(f"  {name} band: model {model_db:.2f} dB, transistors {transistor_db:.2f} dB", flush=True)
    except (BenchError, SimulationError, circuit.FigureError, trim_table.TableError) as error:
        sys.exit(f"model: {error}")
    for name, (model_db, transistor_db) in results.items():
        print(f"model_{name}_db = {model_db:.4f}")
        print(f"transistors_{name}_db = {transistor_db:.4f}")
        print(f"delta_{name}_db = {model_db - transistor_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
