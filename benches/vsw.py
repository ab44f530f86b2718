#!/usr/bin/env python3
"""Trimmed and untrimmed switching threshold (V_SW) of the caulkrail detector."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


TARGET_MV = 30.0
MIDDLE_CODE = 4
CODES = range(8)
BAND_CENTRE_HZ = {1: 100e6, 0: 40.8e6}
BOX = [(vdd, temp) for vdd in (1.62, 1.98) for temp in (-40.0, 125.0)]


# V_SW step per code for the code arithmetic alone: 3.8 mV a code was read
# from a run of every code at tt with a drawn detector, and the schematic
# gives 3.4 mV (benches/curves.py, 27 C, 1.8 V, high band). Either puts the
# first guess within a code, and the check run measures the step at the
# run's own corner and moves to the nearer neighbour.
STEP_MV = 3.8

# Ramp of the rail sine amplitude (mV), widened once if V_SW falls outside it.
RAMP = (10.0, 50.0)
RAMP_LOW = (2.0, 22.0)
RAMP_HIGH = (40.0, 100.0)
RAMP_CYCLES = 100
LEAD_CYCLES = 20

DECK = """caulkrail V_SW, one ramped-amplitude transient
.include {header}
{nominal}
.temp {temp}
.param vdd={vdd}
.include {netlist}

.param band={band} code={code}
.param f0={f0} astart={astart}m aend={aend}m
.param tlead={tlead} tramp={tramp} tstop={tstop}
.csparam f0={{f0}}
.csparam tlead={{tlead}}
.csparam tramp={{tramp}}
.csparam tstop={{tstop}}
.csparam astart={{astart}}
.csparam aend={{aend}}
.csparam vddv={{vdd}}

* rail sine at band centre, amplitude rising slowly, through the package resistance
Bsup supply 0 v = {{vdd}} + (time < tlead ? astart*time/tlead : astart + (aend-astart)*min(time-tlead, tramp)/tramp) * sin(6.283185307*f0*time)
Rpkg supply rail 0.28

* 10 uA reference with its own output resistance
Iref rail ibias 10u
Rref rail ibias 10meg
Xbias rail 0 ibias vbp vbn ioff caulkrail_bias

* static controls through gate-input resistances
Vband bandin 0 {{band*vdd}}
Rband bandin band 1k
Vt0 t0in 0 {{vdd*(code - 2*floor(code/2))}}
Vt1 t1in 0 {{vdd*(floor(code/2) - 2*floor(code/4))}}
Vt2 t2in 0 {{vdd*floor(code/4)}}
Rt0 t0in trim0 1k
Rt1 t1in trim1 1k
Rt2 t2in trim2 1k

Xdet rail 0 band trim0 trim1 trim2 ioff det ph caulkrail_detector
* delay-line input estimate
Cload det 0 15f

.control
save v(det)
let tmax = 0.02/f0
tran $&tmax $&tstop 0 $&tmax
echo "tran_done = 1"
let thr = 0.9*vddv
* measure the first full pulse only if there is one, so a ramp that never
* fires prints no V_SW instead of failing the run
meas tran detmax max v(det)
if detmax > thr
  meas tran tfire when v(det)=$&thr rise=1
  let trough = (floor(tfire*f0 - 0.75) + 0.75)/f0
  let amp = astart + (aend-astart)*(trough - tlead)/tramp
  let vsw_mv = amp*1e3
  let tfire_ns = tfire*1e9
  let tlead_ns = tlead*1e9
  echo "tfire_ns = $&tfire_ns"
  echo "tlead_ns = $&tlead_ns"
  echo "vsw_mv = $&vsw_mv"
end
.endc
.end
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


# header lines of the generated code file
TABLE_REASON = (
    'Each code is the one the trim procedure selects at 27 C and 1.8 V',
    'with mismatch off, from the middle-code V_SW and one check run.',
)

SimulationError = trim_table.SimulationError


class Bench:
    def __init__(self, header, netlist, workdir, cycles=RAMP_CYCLES):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.workdir = Path(workdir).resolve()
        self.cycles = cycles
        self.count = 0

    def run_once(self, band, code, vdd, temp, nominal, ramp):
        f0 = BAND_CENTRE_HZ[band]
        self.count += 1
        name = f"vsw_{self.count:02d}_b{band}_c{code}"
        text = DECK.format(
            header=self.header, netlist=self.netlist,
            nominal=".param MC_MM_SWITCH=0" if nominal else "* mismatch as the header sets it",
            temp=temp, vdd=vdd, band=band, code=code, f0=f0,
            astart=ramp[0], aend=ramp[1], tlead=LEAD_CYCLES / f0,
            tramp=self.cycles / f0, tstop=(LEAD_CYCLES + self.cycles + 2) / f0)
        log = trim_table.run_deck(self.workdir, name, text)
        figures = {}
        for line in log.splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        return figures

    def vsw(self, band, code, vdd, temp, nominal):
        """Ramp the amplitude; widen the ramp once when V_SW lies outside it."""
        ramps = [RAMP]
        for attempt in range(3):
            ramp = ramps[-1]
            figures = self.run_once(band, code, vdd, temp, nominal, ramp)
            if "tran_done" not in figures:
                raise SimulationError("the transient did not finish")
            if "vsw_mv" not in figures:
                # det never gave a full pulse inside this ramp
                if ramp == RAMP:
                    ramps.append(RAMP_HIGH)
                    continue
                raise SimulationError(f"no full det pulse up to {ramp[1]} mV")
            early = figures["tfire_ns"] < figures["tlead_ns"] + 1e9 / BAND_CENTRE_HZ[band]
            if early:
                if ramp == RAMP:
                    ramps.append(RAMP_LOW)
                    continue
                raise SimulationError(f"det fired before the ramp started at {ramp[0]} mV")
            mode = "nominal" if nominal else "sample"
            print(f"  band {band}, code {code}, {vdd} V, {temp:g} C, {mode}: "
                  f"V_SW {figures['vsw_mv']:.1f} mV", flush=True)
            return figures["vsw_mv"]
        raise SimulationError("ramp search did not converge")


def choose_code(bench):
    """Code nearest the target at 27 C and 1.8 V on the nominal circuit."""
    print("trim: middle code, 27 C, 1.8 V, mismatch off", flush=True)
    middle = bench.vsw(1, MIDDLE_CODE, 1.8, 27.0, nominal=True)
    step = STEP_MV
    code = MIDDLE_CODE + round((TARGET_MV - middle) / step)
    code = min(max(code, CODES[0]), CODES[-1])
    print(f"trim: {middle:.1f} mV at code {MIDDLE_CODE}, {step:.2f} mV a step, code {code}", flush=True)
    measured = {MIDDLE_CODE: middle}
    if code not in measured:
        measured[code] = bench.vsw(1, code, 1.8, 27.0, nominal=True)
    # the check gives the step as measured; move one step when the neighbour is nearer
    if code != MIDDLE_CODE:
        step = (middle - measured[code]) / (MIDDLE_CODE - code)
    error = measured[code] - TARGET_MV
    if abs(error) > abs(step) / 2:
        neighbour = code - 1 if error > 0 else code + 1
        if neighbour in CODES:
            if neighbour not in measured:
                measured[neighbour] = bench.vsw(1, neighbour, 1.8, 27.0, nominal=True)
            if abs(measured[neighbour] - TARGET_MV) < abs(error):
                code = neighbour
    print(f"trim: code {code} gives {measured[code]:.1f} mV", flush=True)
    return code, measured


def signoff_run(bench, temp_nominal=27.0, vdd_nominal=1.8):
    code, _ = choose_code(bench)
    print("untrimmed: middle code, 27 C, 1.8 V, high band, own sample", flush=True)
    untrimmed = bench.vsw(1, MIDDLE_CODE, vdd_nominal, temp_nominal, nominal=False)
    print(f"trimmed: code {code} over supply, temperature and both bands", flush=True)
    values = []
    for band in (1, 0):
        for vdd, temp in BOX:
            value = bench.vsw(band, code, vdd, temp, nominal=False)
            values.append(value)
    return {
        "trimmed_max_mv": max(values),
        "trimmed_min_mv": min(values),
        "untrimmed_mv": untrimmed,
        "code": code,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", action="store_true",
                        help="choose the code at each process corner through signoff sim and write benches/trim_code.inc")
    args = parser.parse_args()

    try:
        if args.table:
            codes = trim_table.table_codes("vsw")
            trim_table.write_codes(ROOT / "benches" / "trim_code.inc", "V_SW trim", "benches/vsw.py",
                                   TABLE_REASON, codes)
            for process, code in codes.items():
                print(f"trim_code_{process} = {code}")
            return

        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(name)]
        if missing:
            sys.exit(f"vsw: {', '.join(missing)} not set; run it through signoff sim signoff/caulkrail.toml vsw")
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        print(f"vsw: header {header}, work in {workdir}", flush=True)
        bench = Bench(header, netlist, workdir)

        # choose the code alone under --at table=1, with mismatch off
        if float(os.environ.get("SIGNOFF_TABLE", "0")):
            if os.environ.get("SIGNOFF_SEED"):
                sys.exit("vsw: the code choice runs with mismatch off; give signoff sim --samples 0")
            code, measured = choose_code(bench)
            figures = {"code": code, "code_vsw_mv": measured[code]}
        else:
            figures = signoff_run(bench)
    except (SimulationError, trim_table.TableError) as error:
        sys.exit(f"vsw: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:g}" if name == "code" else f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
