#!/usr/bin/env python3
"""OpenROAD flow of caulkrail_ctrl."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "flow"
CORES = 2

LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

# one corner alone, with the 5% derate on cells and nets, early and late
TIMING = """
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# the flow's own extraction, from the platform's nominal rules, serves both corners
read_spef $::env(TIMING_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# fire has no input delay on purpose, so that check is left out
puts "timing check_setup begin"
check_setup -verbose -unconstrained_endpoints -no_clock -no_output_delay -loops -multiple_clock -generated_clocks
puts "timing check_setup end"

report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
puts "timing setup_slack [worst_slack -max]"
puts "timing hold_slack [worst_slack -min]"
if {$::env(TIMING_ANTENNAS)} {
  puts "timing antenna_nets [check_antennas]"
}
"""


def run(command, log, progress=None, **options):
    """Run a tool with its output in a log, echo the lines that match progress, and stop if it fails."""
    with open(log, "w") as handle, subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                                    text=True, **options) as process:
        for line in process.stdout:
            handle.write(line)
            if progress and (shown := re.match(progress, line)):
                print(f"  {shown[1]}", flush=True)
    if process.returncode != 0:
        tail = "\n".join(Path(log).read_text().splitlines()[-20:])
        sys.exit(f"{command[0]} failed (exit {process.returncode}), see {log}:\n{tail}")
    return Path(log).read_text()


def route_drc_count(report, log):
    """Violations left by detailed routing, from its DRC report and its last count in the log."""
    if not report.exists() or not log.exists():
        sys.exit(f"the detailed router's DRC report {report} or its log {log} is missing")
    counts = re.findall(r"Number of violations = (\d+)\.", log.read_text())
    if not counts:
        sys.exit(f"the detailed router's log {log} gives no count of violations")
    listed = len(re.findall(r"(?m)^\s*violation type:", report.read_text()))
    return max(listed, int(counts[-1]))

def corner_timing(corner, results, antennas):
    """Worst setup and hold slack at one corner, and antenna nets if asked."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / LIBERTY[corner]
    if not library.exists():
        sys.exit(f"missing Liberty {library}")
    script = WORK / "timing.tcl"
    script.write_text(TIMING)
    environment = os.environ | {
        "TIMING_LIBERTY": str(library),
        "TIMING_ODB": str(results / "6_final.odb"),
        "TIMING_SPEF": str(results / "6_final.spef"),
        "TIMING_SDC": str(SDC),
        "TIMING_ANTENNAS": "1" if antennas else "0",
    }
    text = run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], WORK / f"timing_{corner}.log",
               env=environment, cwd=WORK)
    setup_issues = re.search(r"(?ms)^timing check_setup begin$(.*?)^timing check_setup end$", text)
    if setup_issues is None or setup_issues[1].strip():
        sys.exit(f"check_setup at the {corner} corner found unconstrained timing, see timing_{corner}.log")
    found = dict(re.findall(r"(?m)^timing (\w+) (\S+)$", text))
    wanted = ["setup_slack", "hold_slack"] + ["antenna_nets"] * antennas
    if missing := [name for name in wanted if name not in found]:
        sys.exit(f"the timing run at the {corner} corner printed no {', '.join(missing)}, see timing_{corner}.log")
    try:
        return {name: float(found[name]) for name in wanted}
    except ValueError:
        sys.exit(f"the timing run at the {corner} corner printed a value that is not a number: {found}")

def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            sys.exit(f"{name} is not set")
    for tool in ("make", "openroad"):
        if shutil.which(tool) is None:
            sys.exit(f"{tool} is not installed")

    # build afresh, so no stage is taken from an older run
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    print(f"running the OpenROAD flow on {CORES} cores, log in {WORK / 'flow.log'}", flush=True)
    start = time.monotonic()
    run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
         f"NUM_CORES={CORES}", "FLOW_VARIANT=base"], WORK / "flow.log", progress=r"Running \S+, (stage \S+)")
    print(f"flow finished in {time.monotonic() - start:.0f} s", flush=True)

    results = WORK / "results/sky130hd/caulkrail_ctrl/base"
    reports = WORK / "reports/sky130hd/caulkrail_ctrl/base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).exists():
            sys.exit(f"the flow left no {name} in {results}")

    logs = WORK / "logs/sky130hd/caulkrail_ctrl/base"
    drc = route_drc_count(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    slow = corner_timing("slow", results, antennas=True)
    fast = corner_timing("fast", results, antennas=False)
    for corner, found in (("slow", slow), ("fast", fast)):
        print(f"{corner} corner: setup slack {found['setup_slack']:.3f} ns, hold slack {found['hold_slack']:.3f} ns",
              flush=True)
    print(f"detailed routing left {drc} DRC violations, check_antennas found {slow['antenna_nets']:.0f} nets", flush=True)

    print(f"route_violations = {drc + int(slow['antenna_nets'])}")
    print(f"setup_wns_ns = {min(slow['setup_slack'], fast['setup_slack']):.3f}")
    print(f"hold_wns_ns = {min(slow['hold_slack'], fast['hold_slack']):.3f}")


if __name__ == "__main__":
    main()
