#!/usr/bin/env python3
"""Whole circuit on the rail network at one band and corner, with a plot."""

import argparse
import sys
from pathlib import Path

import runner
import measure

ROOT = Path(__file__).resolve().parent.parent
BANDS = {"high": 1, "low": 0}


def plot(folder, band_name, corner, figures, out):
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
    axis.set_title(f"{band_name} band, {corner}: suppression {figures['supp_db']:.1f} dB (schematic)")
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", type=float)
    args = parser.parse_args()
    if args.band not in BANDS:
        sys.exit(f"bench: unknown band '{args.band}'; valid bands: {', '.join(BANDS)}")
    if args.corner not in runner.CORNERS:
        sys.exit(f"bench: unknown corner '{args.corner}'; valid corners: {', '.join(runner.CORNERS)}")

    tag = f"{args.band}_{args.corner}" + (f"_{args.temp:g}C" if args.temp is not None else "")
    folder = ROOT / "build" / "bench" / tag
    print(f"simulating the {args.band} band at {args.corner} in {folder}")
    runner.run(ROOT / "benches" / "suppression.sp", args.corner, folder, temp=args.temp,
               params={"band": BANDS[args.band]}, quiet=True)
    print("measuring")
    try:
        figures = dict(measure.measure("suppression", folder))
    except measure.MeasureError as error:
        sys.exit(f"bench: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    out = ROOT / "build" / "bench" / f"suppression_{tag}.png"
    plot(folder, args.band, args.corner, figures, out)
    print(f"plot: {out.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
