#!/usr/bin/env python3
"""Datasheet curves through signoff sim."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from datetime import datetime, timezone
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import vsw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = Path("build") / "curves"
CORNER = "tt"

CODES = range(8)
CODE_BAND = 1
CODE_VDD = 1.8
CODE_TEMP = 27.0
DROOPS_MV = range(10, 101, 10)

# The code sweep is one more command bench on top of the sign-off
# configuration, with the cells of its vsw bench, so it simulates exactly the
# netlists that the vsw rows do. It lives under build/ because CI runs every
# configuration in signoff/.
SIGNOFF_CONFIG = "signoff/caulkrail.toml"
CONFIG = OUT / "curves.toml"
CONFIG_TEXT = """# caulkrail datasheet curves: the sign-off configuration and the code sweep
include = "{include}"
name = "caulkrail_curves"

[[bench]]
name = "vsw_codes"
command = "python3 benches/curves.py --sweep-codes"
cell = [{cells}]
minutes = 10
"""

PRINTED = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<figures>.+)$")
FIGURE = re.compile(r"^([A-Za-z_]\w*)=([-+0-9.eE]+|nan|inf)$")


class CurveError(Exception):
    pass


def printed_figures(output, bench):
    """Map each run's place (tt droop=0.01) to the figures that signoff sim printed for it."""
    runs = {}
    for line in output.splitlines():
        match = PRINTED.match(line.strip())
        if not match or match.group("bench") != bench:
            continue
        figures = {}
        for item in match.group("figures").split(", "):
            pair = FIGURE.match(item.strip())
            if not pair:
                figures = None
                break
            figures[pair.group(1)] = float(pair.group(2))
            if not math.isfinite(figures[pair.group(1)]):
                raise CurveError(f"{bench} at {match.group('where')}: {item.strip()} is not a finite number")
        if figures:
            runs[match.group("where")] = figures
    return runs


def netlists(run_folder):
    """Say which cells the run simulated from their extraction and which from the schematic."""
    folder = ROOT / run_folder / "netlists"
    files = sorted(folder.glob("*.spice")) if folder.is_dir() else []
    if not files:
        raise CurveError(f"{folder} lists no netlists, so the run did not get as far as its cells")
    words = []
    for path in files:
        if path.name.endswith(".schematic.spice"):
            words.append(f"{path.name[:-len('.schematic.spice')]} schematic")
        else:
            words.append(f"{path.stem} extracted")
    return ", ".join(words)


def simulate(command, bench, label, rows=False):
    """Run one signoff sim; return its printed figures by place and the seconds it took."""
    print(" ".join(command), flush=True)
    started = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise CurveError("the signoff command is not on the PATH") from None
    seconds = time.monotonic() - started
    output = done.stdout + done.stderr
    print(output, end="", flush=True)

    # Exit 1 also means that a row fed by the bench was judged away from its
    # own operating point and missed, so there the figures decide.
    if done.returncode not in ((0, 1) if rows else (0,)):
        raise CurveError(f"{label}: signoff sim exited with {done.returncode}")
    runs = printed_figures(output, bench)
    if not runs:
        raise CurveError(f"{label}: signoff sim exited with {done.returncode} and printed no figures for {bench}")
    if done.returncode:
        print(f"{label}: signoff sim exited with 1, as a row judged away from its own operating point "
              "also makes it; every run printed its figures", flush=True)
    print(f"{label}: {len(runs)} runs in {seconds:.0f} s", flush=True)
    return runs, seconds


def write_csv(path, command, run_folder, conditions, header, rows):
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"# {' '.join(command)}; run {run_folder}, {stamp}",
             f"# {conditions}; {netlists(run_folder)}",
             ",".join(header)]
    lines += [",".join(str(value) for value in row) for row in rows]
    (ROOT / path).write_text("\n".join(lines) + "\n")
    print(f"wrote {path}", flush=True)


def vsw_cells():
    benches = tomllib.loads((ROOT / SIGNOFF_CONFIG).read_text()).get("bench", [])
    cells = [bench.get("cell") for bench in benches if bench.get("name") == "vsw"]
    if len(cells) != 1 or not cells[0]:
        raise CurveError(f"{SIGNOFF_CONFIG} has no vsw bench with its cells")
    return [cells[0]] if isinstance(cells[0], str) else cells[0]


def code_curve():
    run_folder = OUT / "vsw_codes"
    (ROOT / OUT / "vsw_codes.csv").unlink(missing_ok=True)
    (ROOT / CONFIG).parent.mkdir(parents=True, exist_ok=True)
    cells = ", ".join(f'"{cell}"' for cell in vsw_cells())
    (ROOT / CONFIG).write_text(CONFIG_TEXT.format(include=SIGNOFF_CONFIG, cells=cells))
    command = ["signoff", "sim", str(CONFIG), "vsw_codes", "--corner", CORNER,
               "--samples", "0", "-j", "1", "--out", str(run_folder)]
    runs, seconds = simulate(command, "vsw_codes", "V_SW against code")

    # one run at one corner, every code in it
    if list(runs) != [CORNER]:
        raise CurveError(f"V_SW against code: expected one run at {CORNER}, signoff sim printed {sorted(runs)}")
    figures = runs[CORNER]
    missing = [code for code in CODES if f"vsw_code{code}_mv" not in figures]
    if missing:
        raise CurveError(f"V_SW against code: no V_SW at code {', '.join(map(str, missing))}")
    rows = [(code, figures[f"vsw_code{code}_mv"]) for code in CODES]

    write_csv(OUT / "vsw_codes.csv", command, run_folder,
              f"{CORNER}, high band, {CODE_TEMP:g} C, {CODE_VDD} V, mismatch off",
              ("code", "vsw_mv"), rows)
    return seconds


def charge_curve():
    run_folder = OUT / "charge_droop"
    (ROOT / OUT / "charge_droop.csv").unlink(missing_ok=True)
    droops = ",".join(f"{droop / 1000:g}" for droop in DROOPS_MV)
    command = ["signoff", "sim", SIGNOFF_CONFIG, "boost", "--corner", CORNER,
               "--at", f"droop={droops}", "-j", "2", "--out", str(run_folder)]
    runs, seconds = simulate(command, "boost", "charge against droop", rows=True)

    # every droop of the sweep must have printed its charges
    rows = []
    for droop in DROOPS_MV:
        place = f"{CORNER} droop={droop / 1000:g}"
        figures = runs.get(place)
        needed = ("dump_pc", "held_pc", "ratio")
        if figures is None or any(name not in figures for name in needed):
            raise CurveError(f"charge against droop: no {', '.join(needed)} at {place}")
        rows.append((droop, figures["dump_pc"], figures["held_pc"], figures["ratio"]))

    write_csv(OUT / "charge_droop.csv", command, run_folder,
              f"{CORNER}, one pair restacked against the same pair held in H, dump window 5 ns",
              ("droop_mv", "dump_pc", "held_pc", "ratio"), rows)
    return seconds


def sweep_codes():
    """The command bench: V_SW at each code on the run's netlists."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        sys.exit(f"curves: {', '.join(missing)} not set; run python3 benches/curves.py, which calls signoff sim")
    bench = vsw.Bench(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    values = {}
    try:
        for code in CODES:
            values[code] = bench.vsw(CODE_BAND, code, CODE_VDD, CODE_TEMP, nominal=True)
    except vsw.SimulationError as error:
        sys.exit(f"curves: code {code}: {error}")
    for code, value in values.items():
        print(f"vsw_code{code}_mv = {value:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curves", nargs="*", metavar="CURVE",
                        help="codes (V_SW against trim code) or charge (charge against droop); default both")
    parser.add_argument("--sweep-codes", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args()

    if args.sweep_codes:
        sweep_codes()
        return

    # run the two sweeps one after the other, each with at most two simulations
    chosen = args.curves or ["codes", "charge"]
    unknown = [name for name in chosen if name not in ("codes", "charge")]
    if unknown:
        parser.error(f"unknown curve {', '.join(unknown)}; curves are codes and charge")
    try:
        for name in chosen:
            seconds = code_curve() if name == "codes" else charge_curve()
            print(f"curves: {name} took {seconds:.0f} s", flush=True)
    except CurveError as error:
        sys.exit(f"curves: {error}")


if __name__ == "__main__":
    main()
