#!/usr/bin/env python3
"""Loop candidates on the model: suppression, trough timing and self-firing over corners and V_SW."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from loop import (Detector, Filter, Loop, Pairs, Rail, Switch, first_firing_error,  # noqa: E402
                  late_fires, refires, suppression, trough_errors)

# Block spread of the first circuit's chain and filters. The chain (comparator,
# delay line and driver to the gates at 90 %) is 0.82, 1.16 and 1.67 ns at
# ff_cold, tt and ss_cold in the high band (det_cmp, delay_line and boost,
# schematic); RC moves the filter corners by the factor given.
CORNERS = {
    "ss": dict(chain=1.67e-9, rc=1.18, join=5.5, supply=1.62, capacitance=55.75e-12),
    "tt": dict(chain=1.16e-9, rc=1.0, join=6.0, supply=1.8, capacitance=50e-12),
    "ff": dict(chain=0.82e-9, rc=0.87, join=7.0, supply=1.98, capacitance=44.5e-12),
}
THRESHOLDS_MV = (24, 32, 40)


def sections(band, level_high_pass, rc):
    poles = (1.06e9, 237e6) if band else (116e6, 104e6)
    return (("high", level_high_pass / rc),) + tuple(("low", pole / rc) for pole in poles)


def candidate(name, band, corner, threshold_mv):
    """The loop of one candidate, with the corner's block spread."""
    spread = CORNERS[corner]
    f0 = 99.96e6 if band else 40.81e6
    extra = {"ss": 0.0, "tt": 0.3e-9, "ff": 0.6e-9}[corner] if "trimmed" in name else 0.3e-9
    chain = (spread["chain"] + extra) * (1 if band else 2.45)
    detector = Detector(threshold=threshold_mv * 1e-3, chain_rise=chain, chain_fall=chain, hold_delay=37e-9)
    if name.startswith("level, high-pass at f0"):
        detector.level = Filter(sections(band, f0, spread["rc"]))
    else:
        detector.level = Filter(sections(band, f0, spread["rc"]))
        detector.phase = Filter(sections(band, 5e6, spread["rc"]))
        detector.combine = "and"
    if "second pair" in name:
        detector.pair_floors = (0.0, 0.033)
    switch = Switch(join_resistance=spread["join"], restore_resistance=100.0, restore_saturation=1.0)
    pairs = Pairs(capacitance=spread["capacitance"], enabled=2 if band else 1)
    return Loop(rail=Rail.band(band, spread["supply"]), pairs=pairs, switch=switch, detector=detector)


NAMES = (
    "level, high-pass at f0",
    "level and phase",
    "level and phase, trimmed chain",
    "level and phase, trimmed chain, second pair above 33 mV",
)


def evaluate(case):
    name, band, corner, threshold_mv = case
    loop = candidate(name, band, corner, threshold_mv)
    duration = (300e-9 if band else 600e-9) - 20e-9
    db, switched, _ = suppression(loop, duration)
    settled = trough_errors(switched, loop.rail.load_frequency)
    first, _ = first_firing_error(loop) if band else (None, None)
    return case, db, first, settled, late_fires(loop), refires(loop)[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    cases = [(name, band, corner, mv) for name in NAMES for band in (1, 0)
             for corner in CORNERS for mv in THRESHOLDS_MV]
    print("candidates: loop model, 100 ohm restore, no H while firing, V_SW in mV", flush=True)
    with ProcessPoolExecutor(args.jobs) as pool:
        for (name, band, corner, mv), db, first, settled, late, again in pool.map(evaluate, cases):
            band_name = "high" if band else "low"
            first_text = f"first {1e9 * first:+.2f} ns" if first is not None else "first -"
            settled_text = (f"settled {1e9 * min(settled):+.2f} to {1e9 * max(settled):+.2f} ns"
                            if settled else "settled -")
            print(f"  {name}; {band_name} {corner} {mv} mV: {db:.2f} dB, {first_text}, {settled_text}, "
                  f"late after step {late}, after a burst {again}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
