#!/usr/bin/env python3
"""Delay trim of caulkrail: the joining gates against the trough of a band-centre sine, per code."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


CODES = range(8)
BAND_CENTRE_HZ = {1: 99.96e6, 0: 40.81e6}
# the full passive ring of the rail network, where the first firing is phase-timed
AMPLITUDE_MV = 97.0
# Gates land this far before the trough on the full ring. Settled firings come
# later, because near threshold the level crossing times them, so the first
# firing is aimed a little early.
TARGET_NS = -0.2
LEAD_CYCLES = 5
MEASURE_CYCLE = 12

DECK = """caulkrail chain, joining gates against a band-centre sine
.include {header}
.include {netlist}
* the trim point of every process corner, unless a caller gives another
.temp {temp}
.param vdd={vdd}
.param band={band} code={code} dcode=0
.param f0={f0} amp={amp}m tlead={tlead} tstop={tstop}
.csparam f0={{f0}}
.csparam tstop={{tstop}}
.csparam vddv={{vdd}}

* rail sine from its crest, growing over its first cycles, through the package resistance
Bsup supply 0 v = {{vdd}} + amp*min(time/tlead, 1)*cos(6.283185307*f0*time)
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
Vd0 d0in 0 {{vdd*(dcode - 2*floor(dcode/2))}}
Vd1 d1in 0 {{vdd*(floor(dcode/2) - 2*floor(dcode/4))}}
Vd2 d2in 0 {{vdd*floor(dcode/4)}}
Rd0 d0in dtrim0 1k
Rd1 d1in dtrim1 1k
Rd2 d2in dtrim2 1k
Ven enin 0 {{vdd}}
Ren enin en 1k
Rend 0 enoff 1k

Xdet rail 0 band trim0 trim1 trim2 ioff det ph caulkrail_detector
Xdelay rail 0 band dtrim0 dtrim1 dtrim2 vbp vbn det fire caulkrail_delay

* one pair restacks; the other two drivers load fire as in the top level
Xdrv rail 0 fire en ph sn sp pn pp hn hp caulkrail_driver
Xsw rail 0 a b sn sp pn pp hn hp 0 0 0 0 caulkrail_switch
XC1 rail a sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XC2 b 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Cwa a 0 1p
Xdrv1 rail 0 fire enoff ph sn1 sp1 pn1 pp1 hn1 hp1 caulkrail_driver
Xdrv2 rail 0 fire enoff ph sn2 sp2 pn2 pp2 hn2 hp2 caulkrail_driver

.control
save v(sn) v(sp) v(fire) v(det)
let tmax = 0.005/f0
let tstart = {measure}/f0
let trough = ({measure} + 0.5)/f0
let hi = 0.9*vddv
let lo = 0.1*vddv
foreach dcode {codes}
  alterparam dcode = $dcode
  reset
  tran $&tmax $&tstop 0 $&tmax
  meas tran tsn when v(sn)=$&hi rise=1 td=$&tstart
  meas tran tsp when v(sp)=$&lo fall=1 td=$&tstart
  let error_ns = (max(tsn, tsp) - trough)*1e9
  echo "code $dcode error_ns = $&error_ns"
end
.endc
.end
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


# header lines of the generated code file
TABLE_REASON = (
    'Each code puts the joining gates nearest the target before the trough of',
    'the full band-centre ring at 27 C and 1.8 V, high band, mismatch off.',
)

SimulationError = trim_table.SimulationError


def run_codes(header, netlist, workdir, band, trim_code, amplitude_mv=AMPLITUDE_MV, codes=CODES,
              temp=27.0, vdd=1.8):
    """Gate time less trough, in ns, for each delay code, at the trim point unless told."""
    f0 = BAND_CENTRE_HZ[band]
    name = f"chain_b{band}_{amplitude_mv:g}mv"
    print(f"chain: band {band}, {amplitude_mv:g} mV, V_SW code {trim_code}, delay codes {list(codes)}", flush=True)
    text = DECK.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                      band=band, code=trim_code, f0=f0, amp=amplitude_mv, temp=temp, vdd=vdd,
                      tlead=LEAD_CYCLES / f0, tstop=(MEASURE_CYCLE + 1.5) / f0,
                      measure=MEASURE_CYCLE, codes=" ".join(str(c) for c in codes))
    log = trim_table.run_deck(workdir, name, text)
    errors = {}
    for line in log.splitlines():
        match = re.match(r"^\s*code (\d) error_ns = ([-+0-9.eE]+)\s*$", line)
        if match:
            errors[int(match.group(1))] = float(match.group(2))
    missing = [code for code in codes if code not in errors]
    if missing:
        raise SimulationError(f"no gate time for delay codes {missing}; see {workdir / (name + '.log')}")
    for code in codes:
        print(f"  code {code}: gates {errors[code]:+.3f} ns from the trough", flush=True)
    return errors


def trim_code_of(process):
    text = (ROOT / "benches" / "trim_code.inc").read_text()
    found = re.search(rf"^\.param trim_code_{process} = (\d+)$", text, re.M)
    if not found:
        raise SimulationError(f"benches/trim_code.inc has no trim_code_{process}")
    return int(found.group(1))


def choose(errors):
    return min(errors, key=lambda code: abs(errors[code] - TARGET_NS))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", action="store_true",
                        help="choose the code at each process corner through signoff sim and write benches/dtrim_code.inc")
    args = parser.parse_args()
    try:
        if args.table:
            codes = trim_table.table_codes("chain")
            trim_table.write_codes(ROOT / "benches" / "dtrim_code.inc", "delay trim", "benches/chain.py",
                                   TABLE_REASON, codes)
            for process, code in codes.items():
                print(f"dtrim_code_{process} = {code}")
            return
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_PROCESS")
                   if not os.environ.get(name)]
        if missing:
            sys.exit(f"chain: {', '.join(missing)} not set; run it through signoff sim signoff/caulkrail.toml chain")
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        process = os.environ["SIGNOFF_PROCESS"]
        trim_code = trim_code_of(process)
        errors = run_codes(header, netlist, workdir, 1, trim_code)
        code = choose(errors)
        print(f"code = {code}")
        print(f"error_ns = {errors[code]:.4f}")
    except (SimulationError, trim_table.TableError) as error:
        sys.exit(f"chain: {error}")


if __name__ == "__main__":
    main()
