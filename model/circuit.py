"""The present circuit as a loop model: block figures in, a Loop out.

The figures are those that block runs give at one corner (the model bench
measures them; TYPICAL holds a typed-in set for studies that run without a
simulator). Each key, its unit and the block run that gives it:

    supply        V    the corner's supply
    capacitance   F    one MIM of a pair at the corner (cap_mim_m3_1, 50 pF nominal)
    threshold     V    V_SW of the band at the corner's trim code (vsw)
    level_high    Hz   the level path's high-pass corner (det_op, kit RC)
    level_low     Hz   its low-pass corners, a pair (det_op, kit RC)
    phase_high    Hz   the phase path's coupling corner (det_op)
    chain         s    phase event to the joining gates at 90 % (chain run)
    join          ohm  TG_m at a common mode of 0, vdd/4 and vdd/2 (tg_sweep)
    restore       ohm  the soft restore at the corner's restore code (restore)
    hold_delay    s    last firing to H (driver)

and, where the band restores to a floor (the high band), one more:

    floor         V    the restore floor above ground, the supply less the
                       floor's level and never below 0 (floor)
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from loop import Detector, Filter, Loop, Pairs, Rail, Switch  # noqa: E402

KEYS = ("supply", "capacitance", "threshold", "level_high", "level_low", "phase_high",
        "chain", "join", "restore", "hold_delay")

# pairs enabled by band: the recommended settings, en = 011 high and 001 low
ENABLED = {1: 2, 0: 1}

# Typed-in typical figures of the present circuit at tt, for studies that run
# without a simulator. V_SW, the chain, TG_m, the restore and the MIM come
# from the model bench's block runs at tt (signoff sim signoff/caulkrail.toml
# model --corner tt: trim code 5, delay code 1, restore code 1; detector and
# switches on the schematic, bias, delay line and drivers extracted). The
# filter corners are the model's own constants, which no block run measures:
# the level path's high-pass at f0 with the first stage's and the rail
# filter's poles, and the phase path's coupling corner, CC against z's input
# resistance, near 6 MHz in both bands (caulkrail_detector's schematic). The
# bench keeps these constants and replaces the measured figures.
TYPICAL = {
    1: dict(supply=1.8, capacitance=50.02e-12, threshold=0.0311, level_high=100e6,
            level_low=(1.06e9, 500e6), phase_high=6e6, chain=1.91e-9,
            join=(4.5, 6.4, 17.4), restore=111.6, hold_delay=41e-9),
    0: dict(supply=1.8, capacitance=50.02e-12, threshold=0.0327, level_high=40.8e6,
            level_low=(400e6, 200e6), phase_high=6e6, chain=4.85e-9,
            join=(4.5, 6.4, 17.4), restore=111.6, hold_delay=41e-9),
}


class FigureError(ValueError):
    """A block figure is missing, not a number, or out of its physical range."""


def check(figures):
    """Every key present and positive; raises FigureError naming the first bad one."""
    for key in KEYS:
        if key not in figures:
            raise FigureError(f"block figure '{key}' is missing")
        values = figures[key] if isinstance(figures[key], (tuple, list)) else (figures[key],)
        for value in values:
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise FigureError(f"block figure '{key}' is not a number: {value!r}")
            if not value > 0 or value != value or value == float("inf"):
                raise FigureError(f"block figure '{key}' is not a positive finite number: {value!r}")


def join_table(zero, quarter, middle):
    """TG_m conductance against common mode, symmetric about mid-rail."""
    fractions = (0.0, 0.25, 0.5, 0.75, 1.0)
    resistances = (zero, quarter, middle, quarter, zero)
    return fractions, tuple(1 / r for r in resistances)


def loop(band, figures, enabled=None):
    """The loop of the present circuit: level and phase paths ANDed, soft restore, H after hold_delay."""
    check(figures)
    low = tuple(("low", corner) for corner in figures["level_low"])
    detector = Detector(level=Filter((("high", figures["level_high"]),) + low),
                        phase=Filter((("high", figures["phase_high"]),) + low),
                        combine="and", threshold=figures["threshold"],
                        chain_rise=figures["chain"], chain_fall=figures["chain"],
                        hold_delay=figures["hold_delay"])
    switch = Switch(join_table=join_table(*figures["join"]), restore_resistance=figures["restore"],
                    restore_saturation=1.0, restore_floor=figures.get("floor", 0.0))
    pairs = Pairs(capacitance=figures["capacitance"], enabled=ENABLED[band] if enabled is None else enabled)
    return Loop(rail=Rail.band(band, figures["supply"]), pairs=pairs, switch=switch, detector=detector)


def typical(band, enabled=None):
    return loop(band, TYPICAL[band], enabled)
