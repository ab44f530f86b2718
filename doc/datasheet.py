#!/usr/bin/env python3
"""caulkrail datasheet writer."""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trim_table  # noqa: E402

RUN = Path("build/signoff/caulkrail")
CONFIG = Path("signoff/caulkrail.toml")
PENDING = Path("signoff/pending")
CURVES = Path("build/curves")
STUDIES = Path("build/model/studies.csv")
OUT = Path("doc/datasheet.md")
SIGNOFF_COMMAND = "signoff run signoff/caulkrail.toml"

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
STATUS_WORDS = ("met", "missed", "measured", "not measured")

VERDICTS = {
    "PASS": "every check passed",
    "OPEN": "every item that failed stands in signoff/pending",
    "FAIL": "an item failed that signoff/pending does not list",
    "PARTIAL": "some checks were left out of the run",
}

# studies.csv columns, each under the names that the model may give it
STUDY_COLUMNS = {
    "case": ("case", "name"),
    "band": ("band",),
    "load": ("load_peak_ma", "load_ma", "load_amplitude_ma", "amplitude_ma"),
    "suppression": ("suppression_db", "supp_db"),
}
SINE_STUDIES = ("amplitude", "largest")
BAND_NAMES = {"1": "high", "1.0": "high", "high": "high", "0": "low", "0.0": "low", "low": "low"}
SPEC_LOAD_MA = {"high": 32, "low": 5.3}
RECOMMENDED_PAIRS = {"high": 2, "low": 1}
PAIR_COLOURS = {1: "tab:blue", 2: "tab:orange", 3: "tab:green"}

TOP_PINS = [
    ("vdd", "supply", "Die rail. The damper draws from it and dumps into it"),
    ("vss", "supply", "Ground"),
    ("ibias", "input", "10 uA reference current into the pin, for the bias block"),
    ("band", "input", "1 for the high band (near 100 MHz), 0 for the low band (near 41 MHz)"),
    ("en0", "input", "Enable of pair 0. A change is latched only while the pair is idle"),
    ("en1", "input", "Enable of pair 1"),
    ("en2", "input", "Enable of pair 2"),
    ("trim0", "input", "V_SW trim code, least significant bit"),
    ("trim1", "input", "V_SW trim code"),
    ("trim2", "input", "V_SW trim code, most significant bit"),
    ("dtrim0", "input", "Delay trim code from the comparators to the joining gates, least significant bit"),
    ("dtrim1", "input", "Delay trim code"),
    ("dtrim2", "input", "Delay trim code, most significant bit"),
    ("rtrim0", "input", "Restore trim code, the resistance from each moving node to its rail, least significant bit"),
    ("rtrim1", "input", "Restore trim code, most significant bit"),
    ("fire", "output", "High while a droop is being damped"),
]

CTRL_PINS = [
    ("clk", "input", 1, "Register and sequencer clock"),
    ("rst_n", "input", 1, "Reset, active low. Hold it low across at least one rising edge of clk, "
                          "because the fire catcher clears on that edge"),
    ("psel", "input", 1, "Port select"),
    ("penable", "input", 1, "Access phase. A write takes effect at the rising edge of clk with psel, "
                            "penable and pwrite high"),
    ("pwrite", "input", 1, "1 for a write, 0 for a read"),
    ("paddr", "input", 4, "Register address"),
    ("pwdata", "input", 8, "Write data"),
    ("prdata", "output", 8, "Read data, decoded from paddr without a clock"),
    ("fire", "input", 1, "fire of the analog top level, caught on its rising edge with no clock"),
    ("en", "output", 3, "To en2, en1 and en0"),
    ("band", "output", 1, "To band"),
    ("trim", "output", 3, "To trim2, trim1 and trim0"),
    ("dtrim", "output", 3, "To dtrim2, dtrim1 and dtrim0"),
    ("rtrim", "output", 2, "To rtrim1 and rtrim0"),
]

REGISTERS = [
    ("0x0", "CTRL", "0x08", [
        ("2:0", "en", "R/W", "Pair enables, which reach the pins at the next clk edge unless a setting change is under way"),
        ("3", "band", "R/W", "1 for the high band, 0 for the low band"),
        ("7:4", "", "R", "Read as 0")]),
    ("0x1", "TRIM", "0x04", [
        ("2:0", "trim", "R/W", "V_SW trim code"),
        ("3", "", "R", "Read as 0"),
        ("6:4", "dtrim", "R/W", "Delay trim code"),
        ("7", "", "R", "Read as 0")]),
    ("0x2", "RTRIM", "0x00", [
        ("1:0", "rtrim", "R/W", "Restore trim code"),
        ("7:2", "", "R", "Read as 0")]),
    ("0x3", "STATUS", "0x00", [
        ("0", "busy", "R", "1 while a setting change is under way"),
        ("1", "sticky", "R/W1C", "Set by every caught fire. Write 1 to clear it"),
        ("7:2", "", "R", "Read as 0")]),
    ("0x4", "COUNT", "0x00", [
        ("7:0", "count", "R, write clears", "Clock cycles in which the synchronised fire catch is high, three for each isolated fire, saturating at 255. Any write clears it")]),
]

DIAGRAM = """\
 vdd (die rail) ──┬───────────────────────────────────────────────────────────────┬─────────────┐
                  │                                                               │             │
           ┌──────┴──────┐ det ┌────────────┐  fire   ┌─────────────┐ S,P,H ┌─────┴──────┐     ─┴─
           │ detector    ├────►│ delay line ├────┬───►│ driver ×3   ├──────►│ switch ×3  │     ─┬─ C1, 50 pF
           │ level and   │     │            │    │    │ en latch,   │       │ S: a to b  ├──────┘ a
           │ phase paths │     └────────────┘    │    │ non-overlap │       │ P, H: a to │        one of 3 pairs
           └─────────────┘        ▲  ▲    ▲      │    └─────────────┘       │ floor, b   ├──────┐ b
             ▲   ▲   ▲        vbp │  │vbn │      │           ▲              │ to vdd     │     ─┴─
             │   │   │ioff        │  │    │      │           │              └────────────┘     ─┬─ C2, 50 pF
             │   │   │       ┌────┴──┴──┐ │      │           │                    ▲             │
             │   │   └───────┤ bias     │ │      │           │                    │            vss
             │   │           └──────────┘ │      │           │                    │
             │   │               ▲        │dtrim,│           │                    │
        trim │   │band      ibias┘        │band  │fire       │en[2:0]             │rtrim[1:0]
             │   │                        │      │           │                    │
             │   │                        │      ▼           │                    │
          ┌──┴───┴────────────────────────┴──────────────────┴────────────────────┴────────┐
 APB ────►│ caulkrail_ctrl: registers, setting sequence, fire flag and count               │
          └────────────────────────────────────────────────────────────────────────────────┘
"""


class DatasheetError(Exception):
    pass


def fail(message):
    raise DatasheetError(message)


# inputs

def read_text(path, remedy):
    if not path.is_file():
        fail(f"{path} is missing; {remedy}")
    return path.read_text()


def load_config(path, seen=()):
    """A configuration and everything that it includes, specs and corners in order."""
    if path in seen:
        fail(f"{path} includes itself")
    try:
        data = tomllib.loads(read_text(ROOT / path, "the sign-off configuration is part of the project"))
    except tomllib.TOMLDecodeError as error:
        fail(f"{path}: {error}")
    specs, corners = [], []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner_specs, inner_corners = load_config(Path(include), seen + (path,))
        specs += inner_specs
        corners += inner_corners
    specs += data.get("spec", [])
    corners += [corner["name"] for corner in data.get("corner", [])]
    return specs, corners


def read_table(path):
    """Rows of spec/table.md, as dictionaries keyed by its columns."""
    text = read_text(path, f"run {SIGNOFF_COMMAND}, which writes it")
    lines = [line for line in text.splitlines() if line.strip()]
    while lines and not lines[0].lstrip().startswith("|"):
        lines.pop(0)
    if len(lines) < 2:
        fail(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")]
    if header != TABLE_COLUMNS:
        missing = [column for column in TABLE_COLUMNS if column not in header]
        fail(f"{path}: its columns are {header}; the datasheet needs {TABLE_COLUMNS} (missing {missing})")
    rows = []
    for line_number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not line.strip().startswith("|") or len(cells) != len(TABLE_COLUMNS):
            fail(f"{path} line {line_number} is not a row of {len(TABLE_COLUMNS)} cells: {line!r}")
        row = dict(zip(TABLE_COLUMNS, cells))
        for column in ("Worst", "Least", "Greatest"):
            try:
                if row[column] and not math.isfinite(float(row[column])):
                    raise ValueError
            except ValueError:
                fail(f"{path} line {line_number}: {column} {row[column]!r} is not a finite number")
        if not row["Status"].startswith(STATUS_WORDS):
            fail(f"{path} line {line_number}: unknown status {row['Status']!r}")
        rows.append(row)
    return rows


def read_values(path, names, corners):
    """Figures of spec/values.csv by row, each with its corner and place."""
    lines = read_text(path, f"run {SIGNOFF_COMMAND}, which writes it").splitlines()
    skipped = 0
    while skipped < len(lines) and lines[skipped].startswith("#"):
        skipped += 1
    reader = csv.reader(lines[skipped:])
    header = next(reader, None)
    if header != VALUE_COLUMNS:
        fail(f"{path}: its header is {header}; the datasheet needs {VALUE_COLUMNS}")
    values = {}
    for cells in reader:
        line_number = reader.line_num + skipped
        if len(cells) != len(VALUE_COLUMNS):
            fail(f"{path} line {line_number} has {len(cells)} fields, not {len(VALUE_COLUMNS)}: {cells}")
        name, where, value, unit, netlist = cells
        if name not in names:
            fail(f"{path} line {line_number}: row {name!r} is not a [[spec]] of {CONFIG}")
        corner = re.split(r"[ ,]", where, maxsplit=1)[0]
        if corner not in corners:
            fail(f"{path} line {line_number}: {where!r} names no corner of {CONFIG}")
        try:
            figure = float(value)
        except ValueError:
            fail(f"{path} line {line_number}: {value!r} is not a number")
        if not math.isfinite(figure):
            fail(f"{path} line {line_number}: {value!r} is not a finite number")
        values.setdefault(name, []).append({"corner": corner, "where": where, "value": figure,
                                            "unit": unit, "netlist": netlist})
    return values


def read_pending(path):
    """Keys and reasons of signoff/pending, in order."""
    pending = {}
    for line_number, line in enumerate(read_text(path, "the pending list is part of the project").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            fail(f"{path} line {line_number} has a key and no reason: {line!r}")
        pending[parts[0]] = parts[1].strip()
    return pending


def read_report(path):
    """Verdict, signoff version and the report's time."""
    try:
        report = json.loads(read_text(path, f"run {SIGNOFF_COMMAND}, which writes it"))
    except json.JSONDecodeError as error:
        fail(f"{path}: {error}")
    if "verdict" not in report:
        fail(f"{path} holds no verdict")
    stamp = report.get("time")
    if stamp is None:
        stamp = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return report["verdict"], report.get("version"), stamp


def run_netlists(folder):
    """The run's cells, each extracted or on the schematic, from the netlists that signoff wrote."""
    files = sorted(folder.glob("*.spice")) if folder.is_dir() else []
    if not files:
        fail(f"{folder} lists no netlists; run {SIGNOFF_COMMAND}")
    extracted = [path.stem for path in files if not path.name.endswith(".schematic.spice")]
    schematic = [path.name[:-len(".schematic.spice")] for path in files if path.name.endswith(".schematic.spice")]
    return extracted, schematic


def read_codes(path):
    """The per-process codes of one generated .inc file and the reason lines of its header."""
    text = read_text(path, "the trim procedures write it")
    codes = dict(re.findall(rf"^\.param {path.stem}_(\w+) = (\d+)\s*$", text, re.M))
    processes = [process for _, process in trim_table.TABLE_CORNERS]
    if sorted(codes) != sorted(processes):
        fail(f"{path} gives codes for {sorted(codes)}, not for {processes}")
    comments = [line[1:].strip() for line in text.splitlines() if line.startswith("*")]
    generator = next((line for line in comments if line.startswith("Generated by")), None)
    if generator is None:
        fail(f"{path} does not say what generated it")
    reason = " ".join(comments[comments.index(generator) + 1:])
    return {process: int(code) for process, code in codes.items()}, reason


def read_curve(path, columns):
    """A curve CSV: its two comment lines (command and run; conditions and netlists) and its rows."""
    lines = read_text(path, "run python3 benches/curves.py, which writes it").splitlines()
    if len(lines) < 4 or not lines[0].startswith("# ") or not lines[1].startswith("# "):
        fail(f"{path} does not begin with its two comment lines")
    command, _, run = lines[0][2:].rpartition("; run ")
    conditions, _, netlists = lines[1][2:].rpartition("; ")
    if not command or not run or not conditions or not netlists:
        fail(f"{path}: the comment lines do not name the command, run, conditions and netlists")
    reader = csv.reader(lines[2:])
    header = next(reader)
    if header != list(columns):
        fail(f"{path}: its columns are {header}, not {list(columns)}")
    rows = []
    for cells in reader:
        if len(cells) != len(columns):
            fail(f"{path} line {reader.line_num + 2} has {len(cells)} fields: {cells}")
        try:
            row = [float(cell) for cell in cells]
            if not all(math.isfinite(value) for value in row):
                raise ValueError
        except ValueError:
            fail(f"{path} line {reader.line_num + 2} holds a field that is not a finite number: {cells}")
        rows.append(row)
    if not rows:
        fail(f"{path} holds no points")
    return {"command": command, "run": run, "conditions": conditions, "netlists": netlists, "rows": rows}


def read_studies(path):
    """Band-centre sine cases of the model's study table: suppression against load peak, by band and pairs."""
    text = read_text(path, "run make model, which writes it")
    comments = [line[1:].strip() for line in text.splitlines() if line.startswith("#")]
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    header = reader.fieldnames or []
    chosen = {}
    for column, names in STUDY_COLUMNS.items():
        found = [name for name in names if name in header]
        if not found:
            fail(f"{path} has no {column} column (one of {', '.join(names)}); its columns are {', '.join(header)}")
        chosen[column] = found[0]

    curves = {}
    for line_number, row in enumerate(reader, start=2):
        if None in row or any(value is None for value in row.values()):
            fail(f"{path} data line {line_number} does not have {len(header)} fields")

        # keep the sines at band centre: the amplitude sweep and the largest-load search
        case = row[chosen["case"]].strip()
        study = row["study"].strip() if "study" in header else case.split("_")[0]
        if study not in SINE_STUDIES:
            continue

        band = BAND_NAMES.get(row[chosen["band"]].strip().lower())
        if band is None:
            fail(f"{path} data line {line_number}: band {row[chosen['band']]!r} is neither high (1) nor low (0)")
        try:
            load = float(row[chosen["load"]])
            suppression = float(row[chosen["suppression"]])
            pairs = int(row["pairs"]) if "pairs" in header else None
            if not math.isfinite(load) or not math.isfinite(suppression):
                raise ValueError
        except ValueError:
            fail(f"{path} data line {line_number}: load, suppression or pairs is not a finite number")
        curves.setdefault((band, pairs), []).append((load, suppression))
    if not curves:
        fail(f"{path} holds no band-centre sine cases (study {' or '.join(SINE_STUDIES)})")
    stamp = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return {"curves": curves, "comments": comments, "stamp": stamp}


def subckt_pins(path, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.+)$", read_text(path, "the top level is part of the project"),
                      re.M | re.I)
    if not match:
        fail(f"{path} defines no subcircuit {name}")
    return match.group(1).split()


def rtl_ports(path):
    text = read_text(path, "the control logic is part of the project")
    ports = re.findall(r"\b(input|output|inout)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", text)
    return [(name, direction, int(high) - int(low) + 1 if high else 1) for direction, high, low, name in ports]


def settle_wait(rtl, sdc):
    """The fixed wait of a setting change: SETTLE_CYCLES periods of the flow's clock."""
    cycles = re.search(r"SETTLE_CYCLES\s*=\s*(\d+)", read_text(rtl, "the control logic is part of the project"))
    period = re.search(r"set\s+clock_period\s+([0-9.]+)", read_text(sdc, "the flow's constraints are part of the project"))
    if not cycles or not period:
        fail(f"no SETTLE_CYCLES in {rtl} or no clock_period in {sdc}")
    return int(cycles.group(1)), float(period.group(1))


# figures

def number(value):
    """Three significant digits, with no exponent between 0.001 and a million."""
    magnitude = abs(value)
    if value == int(value) and magnitude < 1e6:
        return str(int(value))
    if magnitude >= 100:
        return f"{value:.0f}"
    if magnitude >= 1e-3:
        return f"{value:.{2 - math.floor(math.log10(magnitude))}f}"
    return f"{value:.3g}"


def signed(value):
    return ("+" if value >= 0 else "") + number(value)


def bounds(spec):
    return spec.get("min"), spec.get("max")


def margin(value, spec):
    """Distance inside the limit (negative outside), or None for a row with no limit."""
    low, high = bounds(spec)
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    return min(sides) if sides else None


def worst_and_best(entries, spec):
    if margin(entries[0]["value"], spec) is None:
        return None, None
    ranked = sorted(entries, key=lambda entry: margin(entry["value"], spec))
    return ranked[0], ranked[-1]


def series(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def with_unit(value, unit):
    return f"{number(value)} {unit}".strip()


def status_cell(row, spec, entries, pending_reason):
    status = row["Status"]
    if spec.get("figure", "").split(".")[0] == "model" and "model" not in status:
        status += " (model)"
    unit = spec.get("unit", "")
    if status.startswith("missed"):
        _, best = worst_and_best(entries, spec)
        best_text = f", best {with_unit(best['value'], unit)} at {best['where']}" if best else ""
        return f"**unmet**, {status}{best_text}"
    if status.startswith("not measured"):
        reason = f"; {pending_reason}" if pending_reason else "; no figure and no pending reason"
        return f"**unmet**, {status}{reason}"
    return status


def result_rows(table, specs, values, pending):
    by_about = {}
    for spec in specs:
        by_about.setdefault(spec.get("about", spec["name"]), []).append(spec)
    rows = []
    for row in table:
        matches = by_about.get(row["Row"], [])
        if len(matches) != 1:
            fail(f"table row {row['Row']!r} matches {len(matches)} [[spec]] rows of {CONFIG}; "
                 f"rerun {SIGNOFF_COMMAND}")
        spec = matches[0]
        entries = values.get(spec["name"], [])
        if row["Worst"] and not entries:
            fail(f"row {spec['name']} has a worst figure in table.md and none in values.csv")
        reason = pending.get(f"caulkrail:spec:{spec['name']}")
        rows.append((spec, row, entries, status_cell(row, spec, entries, reason)))
    named = {spec["name"] for spec, *_ in rows}
    absent = [spec["name"] for spec in specs if spec["name"] not in named]
    if absent:
        fail(f"rows {', '.join(absent)} of {CONFIG} are not in the run's table; rerun {SIGNOFF_COMMAND}")
    return rows


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Software": None})
    import matplotlib.pyplot as plt
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} "
          f"({path.stat().st_size // 1024} kB)", flush=True)


def plot_codes(curve, tt_code, path):
    plt = pyplot()
    codes = [row[0] for row in curve["rows"]]
    vsw = [row[1] for row in curve["rows"]]
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.axhspan(18, 42, color="tab:green", alpha=0.08, label="specification window, 18 to 42 mV")
    axis.axhline(30, color="tab:green", linewidth=0.8, linestyle="--", label="target, 30 mV")
    axis.plot(codes, vsw, "o-", color="tab:blue", markersize=4, label="V_SW")
    if tt_code in codes:
        axis.plot([tt_code], [vsw[codes.index(tt_code)]], "o", color="tab:red", markersize=7,
                  fillstyle="none", label=f"code chosen at tt ({tt_code})")
    axis.set_xlabel("trim code")
    axis.set_ylabel("V_SW (mV)")
    axis.set_xticks(codes)
    axis.legend(loc="upper left", fontsize=7)
    save(figure, path)


def plot_charge(curve, path):
    plt = pyplot()
    droop = [row[0] for row in curve["rows"]]
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot(droop, [row[1] for row in curve["rows"]], "o-", color="tab:blue", markersize=4, label="restacked pair")
    axis.plot(droop, [row[2] for row in curve["rows"]], "s-", color="0.5", markersize=4, label="held in H")
    axis.set_xlabel("droop (mV)")
    axis.set_ylabel("charge in 5 ns (pC)")
    ratio_axis = axis.twinx()
    ratio_axis.plot(droop, [row[3] for row in curve["rows"]], "^--", color="tab:red", markersize=4,
                    label="boost ratio")
    ratio_axis.plot([50], [5], "x", color="tab:red", markersize=8, label="limit, 5 at 50 mV")
    ratio_axis.set_ylim(bottom=0)
    ratio_axis.set_ylabel("boost ratio")
    ratio_axis.grid(False)
    handles = axis.get_legend_handles_labels()
    ratio_handles = ratio_axis.get_legend_handles_labels()
    axis.legend(handles[0] + ratio_handles[0], handles[1] + ratio_handles[1], loc="center right", fontsize=7)
    save(figure, path)


def plot_studies(studies, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7, 3))
    for axis, band in zip(axes, ("high", "low")):
        for (curve_band, pairs), points in sorted(studies["curves"].items(), key=lambda item: str(item[0])):
            if curve_band != band:
                continue
            points = sorted(points)
            recommended = pairs == RECOMMENDED_PAIRS[band]
            label = "model" if pairs is None else f"{pairs} pair{'s' if pairs > 1 else ''}"
            axis.plot([load for load, _ in points], [db for _, db in points], "-" if recommended else "--",
                      color=PAIR_COLOURS.get(pairs, "0.3"), marker="o", markersize=2.5,
                      linewidth=1.6 if recommended else 0.9,
                      label=label + (" (recommended)" if recommended else ""))
        axis.axhline(6, color="tab:green", linewidth=0.8, linestyle=":", label="specification, 6 dB")
        axis.axvline(SPEC_LOAD_MA[band], color="0.5", linewidth=0.8, linestyle=":",
                     label=f"specification's load, {SPEC_LOAD_MA[band]:g} mA")
        axis.set_title(f"{band} band", fontsize=8)
        axis.set_xscale("log")
        axis.set_xlabel("band-centre sine load (mA peak)")
        axis.set_ylabel("suppression (dB)")
        axis.legend(fontsize=6, loc="best")
    save(figure, path)


# document

def run_text(curve):
    folder, _, stamp = curve["run"].partition(", ")
    return (f"Run `{folder}` of {stamp}, made by `{curve['command']}`, on the transistors with "
            f"{curve['netlists']}.")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def image(out, path, alt):
    return f"![{alt}]({os.path.relpath(path, out.parent)})"


def write(args):
    out = (ROOT / args.out).resolve()
    run = ROOT / args.run

    # sign-off run
    print(f"reading the sign-off run in {args.run}", flush=True)
    specs, corners = load_config(args.config)
    names = {spec["name"] for spec in specs}
    spec_table = read_table(run / "spec" / "table.md")
    values = read_values(run / "spec" / "values.csv", names, corners)
    verdict, version, stamp = read_report(run / "report.json")
    extracted, schematic = run_netlists(run / "netlists")
    pending = read_pending(ROOT / args.pending)
    results = result_rows(spec_table, specs, values, pending)

    # ports, codes and control logic
    pins = subckt_pins(ROOT / "spice" / "caulkrail.sp", "caulkrail")
    if pins != [pin for pin, *_ in TOP_PINS]:
        fail(f"spice/caulkrail.sp has the pins {' '.join(pins)}; the datasheet describes "
             f"{' '.join(pin for pin, *_ in TOP_PINS)}")
    ports = rtl_ports(ROOT / "rtl" / "caulkrail_ctrl.sv")
    if ports != [(name, direction, width) for name, direction, width, _ in CTRL_PINS]:
        fail(f"rtl/caulkrail_ctrl.sv has the ports {ports}; the datasheet describes "
             f"{[(name, direction, width) for name, direction, width, _ in CTRL_PINS]}")
    settle_cycles, clock_ns = settle_wait(ROOT / "rtl" / "caulkrail_ctrl.sv", ROOT / "flow" / "constraint.sdc")
    codes = {kind: read_codes(ROOT / "benches" / f"{kind}_code.inc") for kind in ("trim", "dtrim", "rtrim")}

    # curves
    print(f"reading the curves in {args.curves} and the model's studies in {args.studies}", flush=True)
    vsw_curve = read_curve(ROOT / args.curves / "vsw_codes.csv", ("code", "vsw_mv"))
    charge_curve = read_curve(ROOT / args.curves / "charge_droop.csv", ("droop_mv", "dump_pc", "held_pc", "ratio"))
    if [row[0] for row in vsw_curve["rows"]] != list(range(8)):
        fail(f"{args.curves}/vsw_codes.csv does not hold codes 0 to 7 in order")
    at_50 = [row for row in charge_curve["rows"] if row[0] == 50]
    if not at_50:
        fail(f"{args.curves}/charge_droop.csv has no point at 50 mV")
    studies = read_studies(ROOT / args.studies)

    # linked plots
    doc = ROOT / "doc"
    linked = [doc / "suppression_high_tt.png", doc / "suppression_low_tt.png"]
    layouts = sorted(doc.glob("layout_caulkrail_*.png"))
    for path in linked:
        if not path.is_file():
            fail(f"{path.relative_to(ROOT)} is missing; make bench writes it under build/bench/")
    if not layouts:
        fail("doc/layout_caulkrail_*.png are missing; run make layout-plots")

    # plots of this datasheet
    out.parent.mkdir(parents=True, exist_ok=True)
    plots = {name: out.parent / f"datasheet_{name}.png" for name in ("vsw_codes", "charge_droop", "suppression_model")}
    plot_codes(vsw_curve, codes["trim"][0]["tt"], plots["vsw_codes"])
    plot_charge(charge_curve, plots["charge_droop"])
    plot_studies(studies, plots["suppression_model"])

    step = (vsw_curve["rows"][-1][1] - vsw_curve["rows"][0][1]) / (len(vsw_curve["rows"]) - 1)
    dump, held = at_50[0][1], at_50[0][2]
    text = []
    add = text.append

    # title and design
    add("# caulkrail datasheet")
    add("")
    add("This file is generated by `doc/datasheet.py` from the tables of the sign-off run, the curve runs "
        "and the model's study table. Do not edit it by hand. Run `make datasheet` to write it again.")
    add("")
    add("caulkrail is a switched-decoupling-capacitor resonance damper for the supply rail of a processor die "
        "on SKY130, delivered as analog IP with its control logic. Six 50 pF MIM capacitors sit across the die "
        "rail as three pairs of ordinary decap. When the rail droops past the threshold V_SW (30 mV after trim), "
        "each enabled pair is restacked from parallel into series, so its two middle nodes move and it dumps "
        f"charge into the rail. At a 50 mV droop one pair delivers {number(dump)} pC within 5 ns, where the same "
        f"pair held passive gives {number(held)} pC (tt, charge curve below). "
        "When the detector releases, the pair returns to parallel and recharges from the rail through a trimmed "
        "resistor. No node leaves the rails. The technique follows J. Gu, H. Eom and C. H. Kim, \"On-Chip Supply "
        "Noise Regulation Using a Low-Power Digital Switched Decoupling Capacitor Circuit\" (IEEE Journal of "
        "Solid-State Circuits, 2009), Section II.")
    add("")
    add("The detector fires when its level path and its phase path agree, so a large ring is timed on its "
        "phase and a small one on its level. The delay line places the restack at the trough, each driver "
        "latches its enable only while its pair is idle and makes the non-overlapping switch phases (S joins "
        "the pair in series, P restores it through the trimmed resistor, H holds it as low-resistance decap), "
        "and caulkrail_ctrl holds the settings behind an APB-style port. In the high band P takes plate a to a "
        "floor at the supply less about 1.6 V instead of to vss, and restores two trim steps stronger, so that "
        "a pair's kick holds over the supply range. The floor's level comes from the 10 uA reference through a "
        "resistor (caulkrail_floor), and each pair's sink holds it only while that pair fires (caulkrail_sink). "
        "In the low band, and whenever H holds a pair, the floor is at vss.")
    add("")
    add("```")
    add(DIAGRAM.rstrip("\n"))
    add("```")
    add("")

    # pins
    add("## Pins")
    add("")
    add("The analog top level is the subcircuit `caulkrail` in `spice/caulkrail.sp`. Every digital input is a "
        "CMOS level between vss and vdd, driven by the control logic.")
    add("")
    add(table(["Pin", "Direction", "Function"], [(f"`{pin}`", direction, function) for pin, direction, function in TOP_PINS]))
    add("")
    add("The control logic is the module `caulkrail_ctrl` in `rtl/caulkrail_ctrl.sv`. Its outputs drive the "
        "analog pins of the same names.")
    add("")
    add(table(["Pin", "Width", "Direction", "Function"],
              [(f"`{name}`", width, direction, function) for name, direction, width, function in CTRL_PINS]))
    add("")

    # registers
    wait_ns = settle_cycles * clock_ns
    add("## Registers")
    add("")
    add("CTRL, TRIM and RTRIM read back the values written. A write that changes band or any trim code starts "
        f"a setting change: en goes to 000, a fixed wait of {number(wait_ns)} ns follows, the new setting is "
        f"applied, another {number(wait_ns)} ns pass, and en returns to the value in CTRL. Each wait is "
        f"{settle_cycles} cycles of clk ({number(clock_ns)} ns in the flow's constraints). The wait is fixed "
        "because a load locked to a clock can ring the rail and keep fire toggling, so a wait for fire to stay "
        "low could last for ever. A further setting change during the second wait is applied at once and "
        "restarts that wait. A write to en alone reaches the pins at the next clk edge. A fire caught in "
        "the cycle of a write that clears STATUS.sticky or COUNT is kept, so no firing is lost.")
    add("")
    register_rows = []
    for address, register, reset, fields in REGISTERS:
        for index, (bits, field, access, function) in enumerate(fields):
            first = index == 0
            register_rows.append((address if first else "", register if first else "", reset if first else "",
                                  bits, f"`{field}`" if field else "", access, function))
    add(table(["Address", "Register", "Reset", "Bits", "Field", "Access", "Function"], register_rows))
    add("")

    # operating settings
    add("## Recommended operating settings")
    add("")
    add("The damper must not deliver more charge per cycle than the load takes. With the specification's "
        "loads (32 mA peak in the high band, 5.3 mA peak in the low band) these settings give the most "
        "suppression, and every bench uses them. The third pair is a reserve for heavier loads.")
    add("")
    add(table(["Band", "band", "Rail network", "Resonance", "en", "Pairs"], [
        ("High", "1", "1.5 nH, 1.69 nF, 0.28 ohm", "100 MHz", "011", "2"),
        ("Low", "0", "9 nH, 1.69 nF, 0.28 ohm", "41 MHz", "001", "1")]))
    add("")
    add("Choose the band whose resonance is nearest the package's own. With the low band set on the high "
        "band's 1.5 nH network, the pairs fire about 3 ns after each trough and the rail rings 238 to 252 mV "
        "peak-to-peak against 179 to 199 mV with every pair held (`reconfig` with change 0 at tt, after en "
        "returns), so a band that does not match the package is worse than en = 000.")
    add("")
    add("Trim each part once at 27 C and 1.8 V. The trim procedures choose the codes for each process, and "
        "every whole-circuit bench uses the codes of its own process. `make trim-codes`, `make dtrim-codes` "
        "and `make rtrim-codes` choose them again and rewrite `benches/trim_code.inc`, `benches/dtrim_code.inc` "
        "and `benches/rtrim_code.inc`, from which this table is printed.")
    add("")
    code_rows = []
    for corner, process in trim_table.TABLE_CORNERS:
        code_rows.append((process, corner, codes["trim"][0][process], codes["dtrim"][0][process],
                          codes["rtrim"][0][process]))
    add(table(["Process", "Corner of the procedure", "trim (V_SW)", "dtrim (delay)", "rtrim (restore)"], code_rows))
    add("")
    for kind, label in (("trim", "V_SW"), ("dtrim", "delay"), ("rtrim", "restore")):
        add(f"- {label} code: {codes[kind][1]}")
    add("")
    add(f"V_SW moves about {step:.1f} mV a code at tt (V_SW curve below). Change band or any code only with "
        "en = 000, which the control logic does by itself.")
    add("")

    # results
    netlist_text = (f"{series(extracted)} extracted from their layouts and "
                    f"{series(schematic)} on the schematic") if extracted and schematic else (
        f"every cell {'extracted' if extracted else 'on the schematic'}")
    add("## Results at every corner")
    add("")
    add(f"Every figure in this section comes from the sign-off run of `{CONFIG}` whose report is dated {stamp}"
        f"{f' (signoff {version})' if version else ''}, simulated in ngspice with {netlist_text}. "
        f"Its verdict is {verdict}{f', so {VERDICTS[verdict]}' if verdict in VERDICTS else ''}. "
        "The margin is the distance inside the limit, negative where the figure misses. "
        "A row judged at one corner only gives no figure at the others. "
        "These figures use the detector's schematic. With the drawn detector extracted, as the specification "
        "requires, the high band misses 6 dB at tt as well, the joining gates land more than 0.8 ns after the "
        "trough at tt, and after the load step the loop keeps oscillating at tt, ss_cold and ff_cold.")
    add("")
    summary = []
    for spec, row, entries, status in results:
        worst = with_unit(float(row["Worst"]), row["Unit"]) if row["Worst"] else "–"
        worst_entry, _ = worst_and_best(entries, spec) if entries else (None, None)
        room = with_unit(margin(worst_entry["value"], spec), row["Unit"]) if worst_entry else "–"
        if worst_entry and not room.startswith("-"):
            room = "+" + room
        summary.append((f"`{spec['name']}`", row["Row"], row["Limit"], worst, row["Where"] or "–", room, status))
    add(table(["Row", "Description", "Limit", "Worst", "Where", "Margin", "Status"], summary))
    add("")
    add("The worst figure and its margin at each corner:")
    add("")
    corner_rows = []
    for spec, row, entries, status in results:
        cells = [f"`{spec['name']}`"]
        for corner in corners:
            here = [entry for entry in entries if entry["corner"] == corner]
            if not here:
                cells.append("–")
                continue
            worst_entry, _ = worst_and_best(here, spec)
            if worst_entry is None:
                low = min(entry["value"] for entry in here)
                high = max(entry["value"] for entry in here)
                span = number(low) if low == high else f"{number(low)} to {number(high)}"
                cells.append(f"{span} {row['Unit']}".strip())
            else:
                cells.append(f"{with_unit(worst_entry['value'], row['Unit'])} "
                             f"({signed(margin(worst_entry['value'], spec))})")
        corner_rows.append(cells)
    add(table(["Row"] + corners, corner_rows))
    add("")

    # curves
    add("## Curves")
    add("")
    add(image(out, plots["vsw_codes"], "V_SW against trim code"))
    add("")
    add(f"V_SW against the trim code ({vsw_curve['conditions']}). {run_text(vsw_curve)}")
    add("")
    add(image(out, plots["charge_droop"], "Charge against droop"))
    add("")
    add(f"Charge delivered within 5 ns against the droop from full charge, and the boost ratio "
        f"({charge_curve['conditions']}). {run_text(charge_curve)}")
    add("")
    add(image(out, plots["suppression_model"], "Suppression against load amplitude, model"))
    note = f" The table says: {' '.join(studies['comments'])}." if studies["comments"] else ""
    add("")
    add(f"Suppression against the peak of a sine load at band centre, from the loop model and not from "
        f"transistors: the amplitude sweep and the largest-load search of `make model`, read from "
        f"`{args.studies}` as written on {studies['stamp']}, for one, two and three pairs.{note}")
    add("")
    add(image(out, linked[0], "High band at tt"))
    add("")
    add(image(out, linked[1], "Low band at tt"))
    add("")
    add("The die rail of `make bench BAND=high CORNER=tt` and `make bench BAND=low CORNER=tt` (the suppression "
        "deck through `signoff sim`), switched against the same decap held passive. Each plot names its "
        "netlists in its lower left corner: the detector and switches on the schematic, the rest extracted.")
    add("")
    add("## Layout")
    add("")
    add("The core's blocks as drawn by their scripts in `layout/` and plotted by `make layout-plots`. The "
        "switches and the MIM array stay outside the core.")
    add("")
    for path in layouts:
        add(image(out, path, path.stem.removeprefix("layout_")))
        add("")

    # open items
    rows_here = {f"caulkrail:spec:{spec['name']}" for spec, *_ in results}
    others = [(key, reason) for key, reason in pending.items() if key not in rows_here]
    if others:
        add("## Open items")
        add("")
        add("These items stand in `signoff/pending` beside the unmet rows above, and CI prints them.")
        add("")
        add(table(["Item", "State"], [(f"`{key}`", reason) for key, reason in others]))
        add("")

    out.write_text("\n".join(text).rstrip("\n") + "\n")
    print(f"wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="folder of the sign-off run")
    parser.add_argument("--config", type=Path, default=CONFIG, help="sign-off configuration")
    parser.add_argument("--pending", type=Path, default=PENDING, help="pending list")
    parser.add_argument("--curves", type=Path, default=CURVES, help="folder of the curve CSVs")
    parser.add_argument("--studies", type=Path, default=STUDIES, help="the model's study table")
    parser.add_argument("--out", type=Path, default=OUT, help="markdown to write; the plots go beside it")
    args = parser.parse_args(argv)
    try:
        write(args)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
