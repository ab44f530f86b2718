"""Charge moved by a restacked pair."""

import math
import numbers

# The equations are those of J. Gu, H. Eom and C. H. Kim, "On-Chip Supply
# Noise Regulation Using a Low-Power Digital Switched Decoupling Capacitor
# Circuit" (IEEE Journal of Solid-State Circuits, 2009), Section II. C is one
# MIM of a pair, Vdd the supply and dV the droop below it where the pair
# restacks (about V_SW).


def number(name, value, unit):
    """value as a finite float; ValueError naming the argument otherwise."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number in {unit}, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number in {unit}, got {value!r}")
    return value


def positive(name, value, unit):
    value = number(name, value, unit)
    if value <= 0:
        raise ValueError(f"{name} must be above 0 {unit}, got {value!r}")
    return value


def droop_below(supply, droop):
    """The supply and a droop from 0 up to the supply, both in V."""
    supply = positive("supply", supply, "V")
    droop = number("droop", droop, "V")
    if droop < 0:
        raise ValueError(f"droop must be 0 V or more, got {droop!r}")
    if droop > supply:
        raise ValueError(f"droop of {droop!r} V is above the supply of {supply!r} V")
    return supply, droop


def pair_count(pairs):
    if isinstance(pairs, bool) or not isinstance(pairs, numbers.Integral) or pairs < 0:
        raise ValueError(f"pairs must be a whole number of 0 or more, got {pairs!r}")
    return int(pairs)


def dump(capacitance, supply, droop):
    """Q_dump = C/2 · (Vdd − dV), in C, with C in F and Vdd, dV in V.

    The charge one pair gives the rail when it restacks from parallel to
    series at a droop dV below the supply (equation 3).
    """
    capacitance = positive("capacitance", capacitance, "F")
    supply, droop = droop_below(supply, droop)
    return capacitance / 2 * (supply - droop)


def restore(capacitance, supply, droop):
    """Q_restore = 2 · Q_dump = C · (Vdd − dV), in C.

    The charge the pair takes back from the rail when it returns to parallel
    (equation 6). Both halves charge, so it is twice the dump.
    """
    return 2 * dump(capacitance, supply, droop)


def passive(capacitance, droop):
    """Q_passive = 2C · dV, in C: the same pair held parallel, for the same droop (equation 7)."""
    capacitance = positive("capacitance", capacitance, "F")
    droop = number("droop", droop, "V")
    if droop < 0:
        raise ValueError(f"droop must be 0 V or more, got {droop!r}")
    return 2 * capacitance * droop


def boost(supply, droop):
    """Q_dump / Q_passive = (Vdd − dV) / (4 dV), dimensionless; C cancels.

    The boost bench integrates from the start of the droop, so it also counts
    the pair's own 2C·dV and its ideal figure is this plus one (9.75 at 1.8 V
    and 50 mV).
    """
    supply, droop = droop_below(supply, droop)
    if droop == 0:
        raise ValueError("boost needs a droop above 0 V")
    return dump(1.0, supply, droop) / passive(1.0, droop)


def suppressible_load(frequency, pairs, capacitance, supply, droop):
    """I_max = pi · f · n · Q_dump, in A, with f in Hz and n enabled pairs.

    The load's charge over the half period in which it droops the rail,
    I_peak / (pi f), against what the n pairs dump once a cycle.
    """
    frequency = positive("frequency", frequency, "Hz")
    return math.pi * frequency * pair_count(pairs) * dump(capacitance, supply, droop)


def suppressible_load_with_restore(frequency, pairs, capacitance, supply, droop):
    """I_max = 3 pi · f · n · C (Vdd − dV) / 4, in A: equation 10.

    Dump and restore together, Q_dump + Q_restore = 3/2 · C · (Vdd − dV) a
    pair (equation 8), against the load's charge over both halves of its
    cycle, 2 I_peak / (pi f) (equation 9), so 1.5 times suppressible_load.
    """
    frequency = positive("frequency", frequency, "Hz")
    per_pair = dump(capacitance, supply, droop) + restore(capacitance, supply, droop)
    return math.pi * frequency * pair_count(pairs) * per_pair / 2


# At 100 MHz, 1.8 V, 50 pF and a 30 mV droop, suppressible_load gives 13.9 mA
# a pair and suppressible_load_with_restore 20.9 mA (21.2 mA at no droop).
# Equation 8 as printed adds 3/2 · C · dV where equations 3 and 6 take it
# away, and with that sign and a 50 mV droop equation 10 gives 21.8 mA, the
# architecture's figure of about 22 mA a pair.
