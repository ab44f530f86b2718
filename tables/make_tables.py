#!/usr/bin/env python3
"""Sizing tables for caulkrail: gm/ID, starved-inverter delay, joining-gate conductance."""

import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"
SPICE = ROOT / "spice"
PART = "tables.json"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
PARALLEL_RUNS = 2
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

GM_ID_STEPS = [5, 8, 10, 12, 15, 18, 20]
LENGTHS = [0.15, 0.35, 0.5, 1, 2]
DEVICES = ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"]
MINIMUM_LENGTH = {"pfet_01v8_lvt": 0.35}
TABLE_WIDTH = 5.0
SWEEP_STEP = 0.01

STAGE_RATIOS = [2, 4, 8, 15, 25, 40]
STAGE_LOADS_FF = [10, 30, 100, 300, 1000]
REFERENCE_UA = 10.0
DELAY_LINE_RATIO = 15

GATE_WIDTH = 10.0
GATE_STEP = 0.05
GATE_DELTA = 1e-3

BAND_CAP_SIDES = [6, 8, 9, 11, 12.5]
BAND_CAP_SECOND_NS = 20


class TableError(Exception):
    pass


class Corner:
    """One corner of a signoff sim run, with its header, cells and run folder."""

    def __init__(self):
        names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise TableError(f"{', '.join(missing)} not set; run the tables with make tables "
                             "or signoff sim signoff/caulkrail.toml tables")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise TableError(f"no {path}")

    def simulate(self, name, message, text):
        """Run one deck in its own folder; return the folder and the figures printed as 'name = number'."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        deck = folder / "deck.sp"
        deck.write_text(text)
        print(f"tables: {message}", flush=True)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        if result.returncode != 0 or re.search(r"^\s*Error\b|simulation\(s\) aborted", log, re.M | re.I):
            raise TableError(f"ngspice failed on {deck}; see {folder / 'run.log'}")
        figures = {}
        for line in log.splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        return folder, figures


def junctions(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def read_columns(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise TableError(f"ngspice wrote no {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != len(names) or len(rows) < 2:
        raise TableError(f"{path} is garbled")
    return {name: data[:, i] for i, name in enumerate(names)}


def write_csv(path, header, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"tables: wrote {path.relative_to(ROOT)} ({len(rows)} rows)")


def fmt(value, digits=3):
    return "" if value is None or not math.isfinite(value) else f"{value:.{digits}g}"


# gm/ID

def gm_id_deck(corner):
    vdd = corner.vdd
    lines = ["gm/ID sweep", f".include {corner.header}", f"Vdd vdd 0 {vdd}", "Vsweep gn 0 0",
             f"Vdrain dn 0 {vdd / 2}", f"Vdrainp dp 0 {vdd / 2}", "Egp gp vdd gn 0 -1"]
    probes = []
    for device in DEVICES:
        for length in LENGTHS:
            if length < MINIMUM_LENGTH.get(device, 0):
                continue
            index = len(probes) + 1
            model = f"sky130_fd_pr__{device}"
            if device.startswith("n"):
                pins = "dn gn 0 0"
            else:
                pins = "dp gp vdd vdd"
            lines.append(f"XM{index} {pins} {model} w={TABLE_WIDTH} l={length} {junctions(TABLE_WIDTH)}")
            probes.append((index, device, length, f"@m.xm{index}.m{model}"))
    lines.append(".save " + " ".join(f"{p}[id] {p}[gm] {p}[cgg]" for _, _, _, p in probes))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc Vsweep 0 {vdd} {SWEEP_STEP}"]
    names = []
    for index, _, _, probe in probes:
        for quantity in ("id", "gm", "cgg"):
            lines.append(f"let {quantity}_{index} = abs({probe}[{quantity}])")
            names.append(f"{quantity}_{index}")
    lines += [f"wrdata gm_id.txt {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def at_gm_id(vgs, gm_id, values, target):
    """Interpolate values where gm/ID first reaches a target, walking down from strong inversion.

    Stop at the first gm/ID peak, because short regular devices leak near V_GS = 0 and rise
    again to a false second peak there.
    """
    if gm_id[-1] > target:
        return None
    highest = gm_id[-1]
    for k in range(len(vgs) - 1, 0, -1):
        highest = max(highest, gm_id[k])
        if gm_id[k - 1] < 0.98 * highest:
            return None
        if gm_id[k - 1] >= target:
            share = (target - gm_id[k]) / (gm_id[k - 1] - gm_id[k])
            return float(values[k] + share * (values[k - 1] - values[k]))
    return None


def gm_id_part(corner, probes, run):
    folder, _ = run.result()
    data = read_columns(folder / "gm_id.txt")
    vgs = data["v-sweep"]
    sweep_rows, step_rows, summary = [], [], []
    for index, device, length, _ in probes:
        current = data[f"id_{index}"]
        gm = data[f"gm_{index}"]
        cgg = data[f"cgg_{index}"]
        if not np.all(np.isfinite(current)) or current.max() <= 0:
            raise TableError(f"no drain current for {device} L={length} at {corner.name}")
        gm_id = gm / current
        density = current / TABLE_WIDTH * 1e6
        ft = gm / (2 * math.pi * cgg) / 1e9
        for k in range(len(vgs)):
            sweep_rows.append([corner.name, device, length, TABLE_WIDTH, f"{vgs[k]:.3f}", f"{current[k] * 1e6:.5g}",
                               f"{density[k]:.5g}", f"{gm_id[k]:.4g}", f"{ft[k]:.4g}"])
        for target in GM_ID_STEPS:
            found = [at_gm_id(vgs, gm_id, series, target) for series in (vgs, density, ft)]
            step_rows.append([corner.name, device, length, target] + [fmt(x, 4) for x in found])
            summary.append([device, length, target, found])
    return {"gm_id_sweep": sweep_rows, "gm_id_steps": step_rows, "gm_id": summary}


# starved inverter

def stage_devices():
    """Take the first stage of the delay line, so the table follows its sizes.

    The header and footer are separate copies of one unit (XMh1_1 and so on);
    the table sweeps their number as a copy ratio on the unit.
    """
    text = (SPICE / "caulkrail_delay.sp").read_text()
    found = {}
    for name, label in (("XMh1", "XMh1_1"), ("XMp1", "XMp1"), ("XMn1", "XMn1"), ("XMf1", "XMf1_1")):
        match = re.search(rf"^{label}\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__\S+)\s+(.*)$", text, re.M)
        if not match:
            raise TableError(f"no {label} in spice/caulkrail_delay.sp")
        params = match.group(2)
        if name in ("XMh1", "XMf1"):
            copies = len(re.findall(rf"^{name}_\d+\s", text, re.M))
            if copies < 2:
                raise TableError(f"spice/caulkrail_delay.sp has {copies} copies of {name}")
            params = f"{params} m={copies}"
        found[name] = (match.group(1), params)
    return found


def stage_deck(corner, ratio, devices):
    vdd = corner.vdd
    longest = max(STAGE_LOADS_FF) * 1e-15 * vdd / (ratio * REFERENCE_UA * 1e-6)
    width = 2e-9 + 3 * longest
    stop = 1e-9 + 2 * width
    lines = ["starved inverter delay", f".include {corner.header}", f".include {corner.netlist}", f"Vdd vdd 0 {vdd}",
             f"Vin source 0 PULSE(0 {vdd} 1n 100p 100p {width:.4g} {2 * width + 1e-9:.4g})",
             "Rin source stagein 200"]
    for k, load in enumerate(STAGE_LOADS_FF):
        lines += [f"Iref{k} vdd ibias{k} {REFERENCE_UA}u", f"Rref{k} vdd ibias{k} 10meg",
                  f"Vtrim{k} ioff{k} 0 0.9", f"Xbias{k} vdd 0 ibias{k} vbp{k} vbn{k} ioff{k} caulkrail_bias"]
        pins = {"XMh1": f"h{k} vbp{k} vdd vdd", "XMp1": f"out{k} stagein h{k} vdd",
                "XMn1": f"out{k} stagein f{k} 0", "XMf1": f"f{k} vbn{k} 0 0"}
        for name, (model, params) in devices.items():
            if name in ("XMh1", "XMf1"):
                params = re.sub(r"\bm=\d+", f"m={ratio}", params)
            lines.append(f"{name[:-1]}{k} {pins[name]} {model} {params}")
        lines.append(f"Cload{k} out{k} 0 {load}f")
    lines.append(".save v(stagein) " + " ".join(f"v(out{k})" for k in range(len(STAGE_LOADS_FF))))
    lines += [".control", f"tran 1p {stop:.4g} 0 {min(width / 400, 50e-12):.4g}"]
    half = vdd / 2
    lines += [f"meas tran in_rise_s when v(stagein)={half} rise=1", f"meas tran in_fall_s when v(stagein)={half} fall=1"]
    for k in range(len(STAGE_LOADS_FF)):
        lines += [f"meas tran out_fall_s_{k} when v(out{k})={half} fall=1",
                  f"meas tran out_rise_s_{k} when v(out{k})={half} rise=1",
                  f"let fall_ps_{k} = (out_fall_s_{k} - in_rise_s)*1e12",
                  f"let rise_ps_{k} = (out_rise_s_{k} - in_fall_s)*1e12",
                  f'echo "stage_fall_ps_{k} = $&fall_ps_{k}"',
                  f'echo "stage_rise_ps_{k} = $&rise_ps_{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_part(corner, runs):
    rows, summary = [], []
    for ratio, run in runs.items():
        _, figures = run.result()
        for k, load in enumerate(STAGE_LOADS_FF):
            try:
                fall, rise = figures[f"stage_fall_ps_{k}"], figures[f"stage_rise_ps_{k}"]
            except KeyError:
                raise TableError(f"stage delay missing at {corner.name}, ratio {ratio}, load {load} fF") from None
            rows.append([corner.name, ratio, f"{ratio * REFERENCE_UA:g}", load, f"{fall:.4g}", f"{rise:.4g}",
                         f"{(fall + rise) / 2:.4g}"])
            summary.append([ratio, load, fall, rise])
    return {"stage_rows": rows, "stage": summary}


# joining gate

def gate_deck(corner):
    vdd = corner.vdd
    width = GATE_WIDTH
    lines = ["joining gate conductance", f".include {corner.header}", f"Vdd vdd 0 {vdd}", "Vcm a 0 0",
             f"Vgate gate 0 {vdd}", "Vgaten gaten 0 0"]
    parts = {
        "tg": [("nfet_01v8_lvt", 0.15, "n"), ("pfet_01v8_lvt", 0.35, "p")],
        "n": [("nfet_01v8_lvt", 0.15, "n")],
        "p": [("pfet_01v8_lvt", 0.35, "p")],
    }
    for name, devices in parts.items():
        lines.append(f"Vdelta_{name} b_{name} a {GATE_DELTA}")
        for device, length, kind in devices:
            gate, body = ("gate", "0") if kind == "n" else ("gaten", "vdd")
            lines.append(f"XM{name}{kind} a {gate} b_{name} {body} sky130_fd_pr__{device} w={width} l={length} "
                         f"{junctions(width)}")
    lines.append(".save " + " ".join(f"i(Vdelta_{name})" for name in parts))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc Vcm 0 {vdd - GATE_DELTA:.4f} {GATE_STEP}"]
    for name in parts:
        lines.append(f"let g_{name} = abs(i(Vdelta_{name}))/{GATE_DELTA}/{width}*1e3")
    lines += ["wrdata gate.txt " + " ".join(f"g_{name}" for name in parts), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gate_part(corner, run):
    folder, _ = run.result()
    data = read_columns(folder / "gate.txt")
    vcm = data["v-sweep"] + GATE_DELTA / 2
    rows = []
    for k in range(len(vcm)):
        rows.append([corner.name, f"{vcm[k]:.3f}", f"{data['g_tg'][k]:.4g}", f"{data['g_n'][k]:.4g}",
                     f"{data['g_p'][k]:.4g}"])
    return {"gate_rows": rows, "gate": {"vcm": vcm.tolist(), "tg": data["g_tg"].tolist()}}


# band load capacitor

def band_cap_deck(corner, side):
    """benches/delay_line.sp in the low band, with its cells from the run's netlist."""
    bench = ROOT / "benches" / "delay_line.sp"
    text = bench.read_text()
    if not re.search(r"^Xdelay .*caulkrail_delay\s*$", text, re.M):
        raise TableError("benches/delay_line.sp has no plain Xdelay instance to override")
    text = re.sub(r"^(Xdelay .*caulkrail_delay)\s*$", rf"\1 band_cap_side={side}", text, flags=re.M)
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        if re.match(r"^\s*\.lib\s", line, re.I):
            continue
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if match:
            path = (bench.parent / match.group(1)).resolve()
            if path.parent == SPICE:
                continue
            line = f".include {path}"
        body.append(line)

    # Override the band, and move the deck's second det pulse from 11 ns to 20 ns. At 11 ns
    # the 2.85 ns gap after the first pulse is shorter than the delay with the widest band
    # capacitor, which swallows the gap, so fire would not fall in between.
    end = next((i for i in range(len(body) - 1, -1, -1) if body[i].strip().lower() == ".end"), len(body))
    body = body[:end] + [".param band=0", f".param second={BAND_CAP_SECOND_NS}n"] + body[end:]
    head = [lines[0], f".include {corner.header}", f".include {corner.netlist}"]
    return "\n".join(head + body) + "\n"


def band_cap_part(runs):
    rows, summary = [], []
    for side, run in runs.items():
        _, figures = run.result()
        try:
            rise, fall = figures["delay_rise_ns"], figures["delay_fall_ns"]
        except KeyError:
            raise TableError(f"delay line gave no delay with a {side} um band capacitor") from None
        capacitance = 2.0 * side * side
        rows.append([side, f"{capacitance:.4g}", f"{rise:.4g}", f"{fall:.4g}"])
        summary.append([side, capacitance, rise, fall])
    return {"band_cap_rows": rows, "band_cap": summary}


# one corner

def corner_part(corner, pool):
    """Start every simulation of this corner, two at a time, and gather its share of the tables."""
    def start(name, message, text):
        return pool.submit(corner.simulate, name, message, text)

    devices = stage_devices()
    text, probes = gm_id_deck(corner)
    gm_id_run = start("gm_id", f"gm/ID sweep at {corner.name}", text)
    ratios = STAGE_RATIOS if corner.name == "tt" else [DELAY_LINE_RATIO]
    stage_runs = {ratio: start(f"stage_ratio{ratio}",
                               f"starved stage at {corner.name}, copy ratio {ratio} ({ratio * REFERENCE_UA:g} uA)",
                               stage_deck(corner, ratio, devices))
                  for ratio in ratios}
    gate_run = start("joining_gate", f"joining gate conductance at {corner.name}", gate_deck(corner))

    # the band capacitor is swept at tt only
    band_cap_runs = {}
    if corner.name == "tt":
        band_cap_runs = {side: start(f"band_cap_{side}",
                                     f"delay line, low band, band load capacitor {side} um square",
                                     band_cap_deck(corner, side))
                         for side in BAND_CAP_SIDES}

    part = {"corner": corner.name, "vdd": corner.vdd}
    part.update(gm_id_part(corner, probes, gm_id_run))
    part.update(stage_part(corner, stage_runs))
    part.update(gate_part(corner, gate_run))
    part.update(band_cap_part(band_cap_runs))
    return part


def run_corner():
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on the PATH")
    corner = Corner()
    print(f"tables: {corner.name}, {corner.vdd:g} V, runs in {corner.folder}", flush=True)
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        try:
            part = corner_part(corner, pool)
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise
    (corner.folder / PART).write_text(json.dumps(part))

    # print the delay line's own stage at 100 fF and the joining gate at mid-rail
    fall, rise = next((fall, rise) for ratio, load, fall, rise in part["stage"]
                      if ratio == DELAY_LINE_RATIO and load == 100)
    vcm, tg = np.array(part["gate"]["vcm"]), np.array(part["gate"]["tg"])
    print(f"stage_delay_ps = {(fall + rise) / 2:.4g}")
    print(f"gate_mid_ms_per_um = {tg[int(np.argmin(abs(vcm - corner.vdd / 2)))]:.4g}")
    print(f"tables: {corner.name} done", flush=True)


# all corners

def read_parts(folder, corners):
    """Read the part that each corner's run left under folder; every corner asked for must be there once."""
    parts = {}
    for path in sorted(Path(folder).rglob(PART)):
        part = json.loads(path.read_text())
        if part["corner"] in parts:
            raise TableError(f"two runs at {part['corner']} under {folder}")
        parts[part["corner"]] = part
    missing = [corner for corner in corners if corner not in parts]
    if missing:
        raise TableError(f"no run at {', '.join(missing)} under {folder}")
    extra = [corner for corner in parts if corner not in corners]
    if extra:
        raise TableError(f"runs at {', '.join(extra)} under {folder} were not asked for")
    if "tt" not in corners:
        raise TableError("the tables need tt among the corners")
    return parts


def write_tables(parts, corners):
    OUT.mkdir(parents=True, exist_ok=True)
    stage_order = ["tt"] + [corner for corner in corners if corner != "tt"]
    write_csv(OUT / "gm_id_sweep.csv",
              ["corner", "device", "l_um", "w_um", "vgs_v", "id_ua", "id_per_w_ua_um", "gm_id_per_v", "ft_ghz"],
              [row for corner in corners for row in parts[corner]["gm_id_sweep"]])
    write_csv(OUT / "gm_id_steps.csv",
              ["corner", "device", "l_um", "gm_id_per_v", "vgs_v", "id_per_w_ua_um", "ft_ghz"],
              [row for corner in corners for row in parts[corner]["gm_id_steps"]])
    write_csv(OUT / "starved_stage_delay.csv",
              ["corner", "copy_ratio", "stage_current_ua", "load_ff", "fall_ps", "rise_ps", "mean_ps"],
              [row for corner in stage_order for row in parts[corner]["stage_rows"]])
    write_csv(OUT / "joining_gate_conductance.csv",
              ["corner", "vcm_v", "tg_ms_per_um", "nfet_ms_per_um", "pfet_ms_per_um"],
              [row for corner in corners for row in parts[corner]["gate_rows"]])
    write_csv(OUT / "band_cap_delay.csv", ["side_um", "mim_nominal_ff", "delay_rise_ns", "delay_fall_ns"],
              parts["tt"]["band_cap_rows"])

    gm_id = {(device, length, target): found for device, length, target, found in parts["tt"]["gm_id"]}
    stage = {(corner, ratio, load): (fall, rise)
             for corner in corners for ratio, load, fall, rise in parts[corner]["stage"]}
    gate = {corner: (np.array(parts[corner]["gate"]["vcm"]), np.array(parts[corner]["gate"]["tg"]))
            for corner in corners}
    band_cap = {side: (capacitance, rise, fall) for side, capacitance, rise, fall in parts["tt"]["band_cap"]}
    vdd = {corner: parts[corner]["vdd"] for corner in corners}
    write_markdown(gm_id, stage, gate, band_cap, vdd, corners)


def write_markdown(gm_id, stage, gate, band_cap, vdd, corners):
    lines = ["# Sizing tables", "",
             "The tables are simulated with ngspice on the SKY130 models of each corner. "
             "The CSV files beside this one hold every point.", ""]

    lines += ["## gm/ID at tt", "",
              f"Each device is {TABLE_WIDTH:g} um wide with V_DS at half the supply. "
              "A cell gives V_GS in V, I_D/W in uA/um and f_T in GHz (gm over 2 pi C_gg). "
              "An empty cell means the device does not reach that gm/ID.", ""]
    for device in DEVICES:
        lengths = [length for length in LENGTHS if length >= MINIMUM_LENGTH.get(device, 0)]
        lines += [f"### {device}", "", "| gm/ID (1/V) | " + " | ".join(f"L = {length:g} um" for length in lengths) + " |",
                  "|---|" + "---|" * len(lengths)]
        for target in GM_ID_STEPS:
            cells = []
            for length in lengths:
                vgs, density, ft = gm_id[(device, length, target)]
                cells.append("" if vgs is None else f"{vgs:.3f} / {density:.3g} / {ft:.3g}")
            lines.append(f"| {target} | " + " | ".join(cells) + " |")
        lines.append("")

    lines += ["## Starved inverter delay", "",
              "The stage is the first stage of the delay line, biased by its own copy of the bias block from "
              f"a {REFERENCE_UA:g} uA reference, with the header and footer copy ratio swept. "
              "Its input has 100 ps edges. A cell gives the falling and rising output delays in ps, "
              "from input to output at half the supply.", ""]
    lines += ["| Copy ratio (current) | " + " | ".join(f"{load:g} fF" for load in STAGE_LOADS_FF) + " |",
              "|---|" + "---|" * len(STAGE_LOADS_FF)]
    def delay_cells(corner, ratio):
        return " | ".join(f"{stage[(corner, ratio, load)][0]:.0f} / {stage[(corner, ratio, load)][1]:.0f}"
                          for load in STAGE_LOADS_FF)

    for ratio in STAGE_RATIOS:
        lines.append(f"| {ratio} ({ratio * REFERENCE_UA:g} uA) | {delay_cells('tt', ratio)} |")
    lines.append("")
    others = [corner for corner in corners if corner != "tt"]
    if others:
        lines += [f"At copy ratio {DELAY_LINE_RATIO}, the one the delay line uses:", "",
                  "| Corner | " + " | ".join(f"{load:g} fF" for load in STAGE_LOADS_FF) + " |",
                  "|---|" + "---|" * len(STAGE_LOADS_FF)]
        for corner in corners:
            lines.append(f"| {corner} | {delay_cells(corner, DELAY_LINE_RATIO)} |")
        lines.append("")

    lines += ["## Joining gate conductance", "",
              "An lvt transmission gate (nfet_01v8_lvt L = 0.15 um and pfet_01v8_lvt L = 0.35 um, equal widths) "
              "with both terminals at the common-mode voltage. Conductance is in mS per um of the width of each "
              "device.", "",
              "| Corner | at 0 V | at V_DD/2 | at V_DD | Minimum (at V) |", "|---|---|---|---|---|"]
    for corner in corners:
        vcm, tg = gate[corner]
        middle = int(np.argmin(abs(vcm - vdd[corner] / 2)))
        low = int(np.argmin(tg))
        lines.append(f"| {corner} | {tg[0]:.3f} | {tg[middle]:.3f} | {tg[-1]:.3f} | {tg[low]:.3f} ({vcm[low]:.2f}) |")
    lines.append("")

    lines += ["## Band load capacitor", "",
              "Low-band delay of the delay line (benches/delay_line.sp at tt, band = 0) against the side of its "
              "square band load capacitor (band_cap_side, one MIM capacitor on each stage).", "",
              "| Side (um) | MIM at 2 fF/um2 (fF) | Rising delay (ns) | Falling delay (ns) |", "|---|---|---|---|"]
    for side in BAND_CAP_SIDES:
        capacitance, rise, fall = band_cap[side]
        lines.append(f"| {side:g} | {capacitance:.0f} | {rise:.3f} | {fall:.3f} |")
    lines.append("")

    path = OUT / "tables.md"
    path.write_text("\n".join(lines))
    print(f"tables: wrote {path.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--collect", metavar="FOLDER",
                        help="write build/tables from the corner runs that signoff sim left in FOLDER")
    parser.add_argument("--corners", default="tt,ss_cold,ff_cold", help="corners to collect, with commas between them")
    args = parser.parse_args()
    try:
        if args.collect:
            corners = args.corners.split(",")
            write_tables(read_parts(args.collect, corners), corners)
            print("tables: done")
        else:
            run_corner()
    except TableError as error:
        sys.exit(f"tables: {error}")


if __name__ == "__main__":
    main()
