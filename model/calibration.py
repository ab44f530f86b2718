#!/usr/bin/env python3
"""Loop model against the first circuit: suppression from its block figures."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from loop import Detector, Filter, Loop, Pairs, Rail, Switch, suppression, trough_errors  # noqa: E402

# Block figures of the first circuit (minimum-period timer, H 6 ns after P),
# typed in from schematic runs of its block benches: det_op and an AC run of
# the same deck for the band-pass phase, det_cmp, delay_line, boost and
# tg_sweep. The restore current is read off the pair's a node in the trough
# run at tt, where P discharges it as a 6.4 mA ramp.
FIRST_CIRCUIT = {
    # name: band, corner supply, MIM, filter sections, chain, minimum period, H delay,
    #       TG_m ohms at 0, vdd/4 and vdd/2, restore ohms and saturation, transistor figure
    "tt high": dict(band=1, supply=1.8, capacitance=50e-12,
                    sections=(("high", 5e6), ("low", 1.06e9), ("low", 237e6)),
                    chain=1.39e-9, min_period=9.76e-9, hold_delay=5.8e-9,
                    join=(4.5, 6.4, 17.4), restore=(50.0, 6.4e-3), transistors=7.14),
    "tt low": dict(band=0, supply=1.8, capacitance=50e-12,
                   sections=(("high", 5e6), ("low", 116e6), ("low", 104e6)),
                   chain=3.45e-9, min_period=19.5e-9, hold_delay=5.8e-9,
                   join=(4.5, 6.4, 17.4), restore=(50.0, 6.4e-3), transistors=7.41),
    "ss_cold high": dict(band=1, supply=1.62, capacitance=55.75e-12,
                         sections=(("high", 4e6), ("low", 0.85e9), ("low", 233e6)),
                         chain=1.93e-9, min_period=11.6e-9, hold_delay=8.8e-9,
                         join=(6.5, 10.0, 40.0), restore=(70.0, 5.44e-3), transistors=-1.91),
}

AGREEMENT_DB = 1.5


def join_table(zero, quarter, middle):
    """TG_m conductance against common mode, symmetric about mid-rail."""
    fractions = (0.0, 0.25, 0.5, 0.75, 1.0)
    resistances = (zero, quarter, middle, quarter, zero)
    return fractions, tuple(1 / r for r in resistances)


def first_circuit(figures):
    rail = Rail.band(figures["band"], figures["supply"])
    detector = Detector(level=Filter(figures["sections"]), threshold=0.030,
                        chain_rise=figures["chain"], chain_fall=figures["chain"],
                        min_period=figures["min_period"], hold_delay=figures["hold_delay"])
    resistance, saturation = figures["restore"]
    switch = Switch(join_table=join_table(*figures["join"]), restore_resistance=resistance,
                    restore_saturation=saturation)
    pairs = Pairs(capacitance=figures["capacitance"], enabled=2 if figures["band"] else 1)
    return Loop(rail=rail, pairs=pairs, switch=switch, detector=detector)


def evaluate(name):
    figures = FIRST_CIRCUIT[name]
    loop = first_circuit(figures)
    duration = (300e-9 if figures["band"] else 600e-9) - 20e-9
    db, switched, _ = suppression(loop, duration)
    errors = trough_errors(switched, loop.rail.load_frequency)
    return name, db, figures["transistors"], errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    print("calibration: loop model against the first circuit (schematic, sign-off run)", flush=True)
    failed = 0
    with ProcessPoolExecutor(args.jobs) as pool:
        for name, db, transistors, errors in pool.map(evaluate, FIRST_CIRCUIT):
            difference = db - transistors
            verdict = "agrees" if abs(difference) <= AGREEMENT_DB else "differs"
            failed += verdict != "agrees"
            settled = (f"settled firings {1e9 * min(errors):+.2f} to {1e9 * max(errors):+.2f} ns"
                       if errors else "no settled firing")
            print(f"  {name}: model {db:.2f} dB, transistors {transistors:.2f} dB, "
                  f"difference {difference:+.2f} dB ({verdict}), {settled}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
