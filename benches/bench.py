#!/usr/bin/env python3
"""Whole circuit on the rail network at one band and corner, with a plot."""

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/caulkrail.toml"
OUT = ROOT / "build" / "signoff" / "caulkrail.sim.suppression"
BANDS = {"high": 1, "low": 0}
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def plot(folder, band_name, corner, figures, netlists, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    waves = measure.read_waves(folder / "suppression.txt", ["v(rail)", "v(twin)"])
    time = waves["time"] * 1e9
    figure, axis = plt.subplots(figsize=(8, 3.6), dpi=80)
    axis.plot(time, waves["v(twin)"], color="0.6", linewidth=0.8, label="held passive (en = 000)")
    axis.plot(time, waves["v(rail)"], color="tab:blue", linewidth=0.8, label="switched")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("die rail (V)")
    axis.set_title(f"{band_name} band, {corner}: suppression {figures['supp_db']:.1f} dB", fontsize=11)
    axis.text(0.01, 0.02, netlists, transform=axis.transAxes, fontsize=7, color="0.3")
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def simulate(band, corner, temp):
    """Run the suppression bench through signoff sim and return its run folder."""
    command = ["signoff", "sim", CONFIG, "suppression", "--corner", corner, "--at", f"band={band}"]
    if temp is not None:
        command += ["--at", f"temp={temp!r}"]
    print(" ".join(command), flush=True)

    # put this interpreter's folder first, since the post script needs numpy
    path = str(Path(sys.executable).parent) + os.pathsep + os.environ.get("PATH", "")
    try:
        done = subprocess.run(command, cwd=ROOT, env=dict(os.environ, PATH=path),
                              capture_output=True, text=True)
    except FileNotFoundError:
        sys.exit("bench: the signoff command is not on the PATH")
    print(done.stdout + done.stderr, end="", flush=True)

    # accept exit 1, which a missed row also gives; a failed run is caught below
    if done.returncode not in (0, 1):
        sys.exit(f"bench: signoff sim exited with {done.returncode}")

    # name the run folder as signoff does: the corner, then each condition sorted by name
    where = " ".join([corner, f"band={float(band)}"] + ([f"temp={float(temp)}"] if temp is not None else []))
    folder = OUT / "spec" / "suppression" / re.sub(r"[^\w.+-]", "_", where)
    if not folder.is_dir():
        sys.exit(f"bench: signoff sim made no run folder {folder.relative_to(ROOT)}")
    for name in ("run.sp", "run.log"):
        if not (folder / name).is_file():
            sys.exit(f"bench: no {name} in {folder.relative_to(ROOT)}")

    # require a value at this point, which a run that failed in ngspice or in its post script never gives
    values = OUT / "spec" / "values.csv"
    if not values.is_file():
        sys.exit(f"bench: signoff sim wrote no {values.relative_to(ROOT)}")
    with open(values, newline="") as stream:
        measured = [row for row in csv.DictReader(stream) if row["where"] == where]
    if not measured:
        sys.exit(f"bench: the run at {where} failed; see {(folder / 'run.log').relative_to(ROOT)}")

    # signoff names the blocks it simulated from their schematics; the rest are extracted
    found = re.search(r"Schematic of ([\w, ]+);", done.stdout + done.stderr)
    netlists = f"schematic {found.group(1)}, the rest extracted" if found else "extracted"
    return folder, netlists


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", type=float)
    args = parser.parse_args()
    if args.band not in BANDS:
        sys.exit(f"bench: unknown band '{args.band}'; valid bands: {', '.join(BANDS)}")
    if args.corner not in CORNERS:
        sys.exit(f"bench: unknown corner '{args.corner}'; valid corners: {', '.join(CORNERS)}")

    print(f"simulating the {args.band} band at {args.corner}", flush=True)
    folder, netlists = simulate(BANDS[args.band], args.corner, args.temp)
    print(f"measuring in {folder.relative_to(ROOT)}", flush=True)
    try:
        figures = dict(measure.measure("suppression", folder))
    except measure.MeasureError as error:
        sys.exit(f"bench: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")

    tag = f"{args.band}_{args.corner}" + (f"_{args.temp:g}C" if args.temp is not None else "")
    out = ROOT / "build" / "bench" / f"suppression_{tag}.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    plot(folder, args.band, args.corner, figures, netlists, out)
    print(f"plot: {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
