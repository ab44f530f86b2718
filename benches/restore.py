#!/usr/bin/env python3
"""Restore trim of caulkrail: the soft restore's time constant per code, at 27 C and 1.8 V."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


CODES = range(4)
# The loop model puts the best restore near R_P·C_d = 5 ns at every corner
# (5.3 ns by this measure, which counts the plate and wiring loads),
# with an early-trough cliff below about 4 ns and a gentler fall above.
TARGET_NS = 5.3

DECK = """caulkrail restore, one pair restored through P from the series state
.include {header}
.include {netlist}
* the trim point of every process corner, unless a caller gives another
.temp {temp}
.param vdd={vdd}
.param rcode=0
.param band={band}
.csparam vddv={{vdd}}

* rail through its strap, stiff enough that the pair alone moves a and b
Vrail rs 0 {{vdd}}
Rrail rs rail 0.05

* fire joins the pair at 5 ns and lets it go at 15 ns, through a real edge
Vfire fsrc 0 PWL(0 0 5n 0 5.15n {{vdd}} 15n {{vdd}} 15.15n 0)
Rfire fsrc fire 200
Ven enin 0 {{vdd}}
Ren enin en 1k

* restore trim code
Vr0 r0in 0 {{vdd*(rcode - 2*floor(rcode/2))}}
Vr1 r1in 0 {{vdd*floor(rcode/2)}}
Rr0 r0in rtrim0 1k
Rr1 r1in rtrim1 1k

* band, with the floor node held at vss
Vband bandin 0 {{band*vdd}}
Rband bandin band 1k

Xdrv rail 0 fire en 0 sn sp pn pp hn hp caulkrail_driver
Xsw rail 0 a b sn sp pn pp hn hp rtrim0 rtrim1 band 0 caulkrail_switch
XC1 rail a sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XC2 b 0 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
Cwa a 0 1p

.control
save v(a) v(b) v(rail) v(fire)
foreach rcode {codes}
  alterparam rcode = $rcode
  reset
  tran 10p 45n 0 20p
  * starting points just before P closes, then one time constant of each side
  meas tran a0 find v(a) at=15.1n
  meas tran b0 find v(b) at=15.1n
  let rail0 = v(rail)[length(v(rail))-1]
  let a_start = 0.98*a0
  let a_end = a0*exp(-1)
  let b_start = rail0 - 0.98*(rail0 - b0)
  let b_end = rail0 - (rail0 - b0)*exp(-1)
  meas tran ta1 when v(a)=$&a_start fall=1 td=15n
  meas tran ta2 when v(a)=$&a_end fall=1 td=15n
  meas tran tb1 when v(b)=$&b_start rise=1 td=15n
  meas tran tb2 when v(b)=$&b_end rise=1 td=15n
  let tau_a = (ta2 - ta1)*1e9/(1 - ln(1/0.98))
  let tau_b = (tb2 - tb1)*1e9/(1 - ln(1/0.98))
  echo "code $rcode tau_a_ns = $&tau_a tau_b_ns = $&tau_b"
end
.endc
.end
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


# header lines of the generated code file
TABLE_REASON = (
    "Each code puts the soft restore's time constant nearest the target at",
    '27 C and 1.8 V, mismatch off.',
)

SimulationError = trim_table.SimulationError


def run_codes(header, netlist, workdir, codes=CODES, temp=27.0, vdd=1.8, band=0):
    """Restore time constant of a and of b, in ns, for each restore code, at the trim point unless told.

    The trim is taken in the low band, where the restore ends on vss; the high
    band's bypass makes every code two steps stronger.
    """
    name = "restore" if band == 0 else "restore_high"
    print(f"restore: restore codes {list(codes)}, {'high' if band else 'low'} band", flush=True)
    text = DECK.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                      codes=" ".join(str(c) for c in codes), temp=temp, vdd=vdd, band=band)
    log = trim_table.run_deck(workdir, name, text)
    taus = {}
    for line in log.splitlines():
        match = re.match(r"^\s*code (\d) tau_a_ns = ([-+0-9.eE]+) tau_b_ns = ([-+0-9.eE]+)\s*$", line)
        if match:
            taus[int(match.group(1))] = (float(match.group(2)), float(match.group(3)))
    missing = [code for code in codes if code not in taus]
    if missing:
        raise SimulationError(f"no time constant for restore codes {missing}; see {workdir / (name + '.log')}")
    for code in codes:
        print(f"  code {code}: tau {taus[code][0]:.3f} ns on a, {taus[code][1]:.3f} ns on b", flush=True)
    return taus


def choose(taus):
    """The code whose mean of the two sides' time constants is nearest the target."""
    return min(taus, key=lambda code: abs(sum(taus[code]) / 2 - TARGET_NS))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", action="store_true",
                        help="choose the code at each process corner through signoff sim and write benches/rtrim_code.inc")
    args = parser.parse_args()
    try:
        if args.table:
            codes = trim_table.table_codes("restore")
            trim_table.write_codes(ROOT / "benches" / "rtrim_code.inc", "restore trim", "benches/restore.py",
                                   TABLE_REASON, codes)
            for process, code in codes.items():
                print(f"rtrim_code_{process} = {code}")
            return
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(name)]
        if missing:
            sys.exit(f"restore: {', '.join(missing)} not set; run it through signoff sim signoff/caulkrail.toml restore")
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        taus = run_codes(header, netlist, Path(os.environ["SIGNOFF_DIR"]))
        code = choose(taus)
        print(f"code = {code}")
        print(f"tau_a_ns = {taus[code][0]:.4f}")
        print(f"tau_b_ns = {taus[code][1]:.4f}")
    except (SimulationError, trim_table.TableError) as error:
        sys.exit(f"restore: {error}")


if __name__ == "__main__":
    main()
