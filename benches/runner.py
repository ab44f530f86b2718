#!/usr/bin/env python3
"""Run one deck at one corner with plain ngspice, outside the sign-off flow."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# corners of the specification, as in signoff/caulkrail.limits.toml
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "rescap": "typical"},
    "ss_hot": {"process": "ss", "vdd": 1.62, "temp": 125, "rescap": "high"},
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": -40, "rescap": "high"},
    "ff_cold": {"process": "ff", "vdd": 1.98, "temp": -40, "rescap": "low"},
}

# the kit's models need hsa compatibility and no model check
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def kit_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("runner: PDK_ROOT is not set")
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        sys.exit(f"runner: no sky130A combined models under {pdk_root}")
    return combined


def header(corner, temp=None, vdd=None, seed=1):
    """The model includes and settings of one corner, as the sign-off flow writes them."""
    setting = CORNERS[corner]
    combined = kit_dir()
    process = setting["process"]
    rescap = setting["rescap"]
    res = {"typical": "nom"}.get(rescap, rescap)
    cap_file = f"res_{rescap}__cap_{rescap}"
    temp = setting["temp"] if temp is None else temp
    vdd = setting["vdd"] if vdd is None else vdd
    lines = [f"* {corner}, {vdd} V, {temp} C"]
    lines += [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    includes = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{res}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{cap_file}.spice",
        f"rescap/{cap_file}__lin.spice",
    ]
    lines += [f".include {combined / name}" for name in includes]
    lines += [f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n", vdd


def prepare(deck, corner, workdir, temp=None, vdd=None, params=None):
    """Write run.sp in workdir: the corner header, the deck with its includes made absolute."""
    deck = Path(deck).resolve()
    text = deck.read_text().splitlines()
    if not text:
        sys.exit(f"runner: {deck} is empty")
    head, vdd = header(corner, temp, vdd)
    body = []
    for line in text[1:]:
        # the models come from the corner header, as in the sign-off flow
        if re.match(r"^\s*\.lib\s", line, re.IGNORECASE):
            continue
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {(deck.parent / match.group(1)).resolve()}"
        body.append(line)
    overrides = [f".param vdd={vdd}"]
    for name, value in (params or {}).items():
        overrides.append(f".param {name}={value}")
    # the title line stays first, the overrides come after the deck's defaults
    end = next((i for i in range(len(body) - 1, -1, -1) if body[i].strip().lower() == ".end"), len(body))
    body = body[:end] + overrides + body[end:]
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / "run.sp").write_text(text[0] + "\n" + head + "\n".join(body) + "\n")
    return workdir / "run.sp"


def run(deck, corner, workdir, temp=None, vdd=None, params=None, post=None, quiet=False):
    """Simulate and return the figures printed as 'name = number', post script included."""
    if shutil.which("ngspice") is None:
        sys.exit("runner: ngspice is not on the PATH")
    path = prepare(deck, corner, workdir, temp, vdd, params)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / "run.log").write_text(log)
    failed = result.returncode != 0 or re.search(r"^\s*Error\b|simulation\(s\) aborted", log, re.M | re.I)
    if failed:
        sys.exit(f"runner: ngspice failed on {deck} at {corner}; see {workdir / 'run.log'}")
    if post:
        env = dict(os.environ, SIGNOFF_DIR=str(workdir), SIGNOFF_CORNER=corner)
        done = subprocess.run(post, shell=True, cwd=ROOT, env=env, capture_output=True, text=True)
        log += done.stdout
        (workdir / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            sys.exit(f"runner: {post} failed: {done.stderr.strip()}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not quiet:
        for name, value in figures.items():
            print(f"{name} = {value:g}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--post", help="command run after the deck, as a [[bench]] post")
    parser.add_argument("--dir", help="run folder (default build/run/DECK/CORNER)")
    args = parser.parse_args()
    if args.corner not in CORNERS:
        sys.exit(f"runner: unknown corner '{args.corner}'; valid corners: {', '.join(CORNERS)}")
    params = dict(item.split("=", 1) for item in args.param)
    name = Path(args.deck).stem
    tag = "_".join([args.corner] + [f"{k}{v}" for k, v in params.items()])
    workdir = Path(args.dir) if args.dir else ROOT / "build" / "run" / name / tag
    print(f"running {args.deck} at {args.corner} in {workdir}", file=sys.stderr)
    run(args.deck, args.corner, workdir.resolve(), args.temp, args.vdd, params, args.post)


if __name__ == "__main__":
    main()
