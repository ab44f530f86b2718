#!/usr/bin/env python3
"""Control logic bench of caulkrail."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "caulkrail_ctrl.sv"
BENCH = ROOT / "rtl" / "bench"


def simulate(name, sources, figure, folder):
    """Compile and run one Icarus bench, echo its progress and return its figure."""
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    print(f"compiling {name}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    log.write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.exit(f"iverilog failed on {name} (exit {compiled.returncode}):\n{compiled.stderr.strip()}")

    print(f"running {name}", flush=True)
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    with log.open("a") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        sys.exit(f"vvp failed on {name} (exit {ran.returncode}), see {log}")

    # echo the bench's own lines except its figure, which is printed once at the end
    for line in ran.stdout.splitlines():
        if not line.startswith(f"{figure} ="):
            print(f"  {line}", flush=True)
    values = re.findall(rf"(?m)^{figure} = (\d+)$", ran.stdout)
    if len(values) != 1:
        sys.exit(f"{name} printed {len(values)} values of {figure}, see {log}")
    return int(values[0])


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"{tool} is not installed")

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    failures = simulate("testbench", [BENCH / "testbench.sv", BENCH / "reference_model.sv", DESIGN],
                        "failures", folder)
    unknown = simulate("reset_test", [BENCH / "reset_test.sv", DESIGN], "unknown_outputs", folder)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
