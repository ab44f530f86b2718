"""Tests of the charge equations against hand-worked cases."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import charge  # noqa: E402


def test_dump_is_half_a_mim_at_the_drooped_supply():
    # 50 pF / 2 * (1.8 V - 0.05 V) = 25 pF * 1.75 V = 43.75 pC
    assert charge.dump(50e-12, 1.8, 0.05) == pytest.approx(43.75e-12, rel=1e-12)
    # no droop: 25 pF * 1.8 V = 45 pC
    assert charge.dump(50e-12, 1.8, 0.0) == pytest.approx(45e-12, rel=1e-12)


def test_restore_takes_back_twice_the_dump():
    # 50 pF * (1.8 V - 0.05 V) = 87.5 pC
    assert charge.restore(50e-12, 1.8, 0.05) == pytest.approx(87.5e-12, rel=1e-12)
    # 1.62 V and 30 mV: 55.75 pF * 1.59 V = 88.6425 pC
    assert charge.restore(55.75e-12, 1.62, 0.03) == pytest.approx(88.6425e-12, rel=1e-12)


def test_held_pair_gives_2c_dv():
    # 2 * 50 pF * 50 mV = 5 pC
    assert charge.passive(50e-12, 0.05) == pytest.approx(5e-12, rel=1e-12)


def test_boost_is_dump_over_passive():
    # 43.75 pC / 5 pC = 8.75; (1.8 - 0.05) / (4 * 0.05) = 8.75
    assert charge.boost(1.8, 0.05) == pytest.approx(8.75, rel=1e-12)
    # 1.62 V and 30 mV: 1.59 / 0.12 = 13.25
    assert charge.boost(1.62, 0.03) == pytest.approx(13.25, rel=1e-12)


def test_suppressible_load_matches_the_dump_against_a_half_period():
    # pi * 100 MHz * 25 pF * (1.8 V - 0.03 V) = pi * 1e8 * 44.25e-12 = 13.90 mA a pair
    one = charge.suppressible_load(100e6, 1, 50e-12, 1.8, 0.03)
    assert one == pytest.approx(math.pi * 4.425e-3, rel=1e-12)
    assert one == pytest.approx(13.90e-3, abs=0.01e-3)
    assert charge.suppressible_load(100e6, 2, 50e-12, 1.8, 0.03) == pytest.approx(2 * one, rel=1e-12)
    # low band, one pair: pi * 40.81 MHz * 44.25 pC = 5.673 mA
    assert charge.suppressible_load(40.81e6, 1, 50e-12, 1.8, 0.03) == pytest.approx(5.673e-3, abs=0.001e-3)


def test_suppressible_load_with_restore_is_equation_10():
    # 3 pi * 50 pF * (1.8 V - 0.03 V) / (4 * 10 ns) = 3 pi * 88.5e-12 / 40e-9 = 20.85 mA
    assert charge.suppressible_load_with_restore(100e6, 1, 50e-12, 1.8, 0.03) == pytest.approx(
        3 * math.pi * 88.5e-12 / 40e-9, rel=1e-12)
    # with no droop, 3 pi * 90 pC / 40 ns = 21.21 mA
    assert charge.suppressible_load_with_restore(100e6, 1, 50e-12, 1.8, 0.0) == pytest.approx(21.21e-3, abs=0.01e-3)
    assert charge.suppressible_load_with_restore(100e6, 3, 50e-12, 1.8, 0.03) == pytest.approx(
        1.5 * charge.suppressible_load(100e6, 3, 50e-12, 1.8, 0.03), rel=1e-12)


@pytest.mark.parametrize("function, arguments, message", [
    (charge.dump, (-50e-12, 1.8, 0.05), "capacitance"),
    (charge.dump, (0.0, 1.8, 0.05), "capacitance"),
    (charge.dump, (50e-12, 1.8, 1.9), "above the supply"),
    (charge.dump, (50e-12, 1.8, -0.01), "droop"),
    (charge.dump, (50e-12, 0.0, 0.0), "supply"),
    (charge.dump, ("50p", 1.8, 0.05), "capacitance"),
    (charge.dump, (50e-12, float("nan"), 0.05), "supply"),
    (charge.dump, (50e-12, 1.8, float("inf")), "droop"),
    (charge.restore, (50e-12, 1.8, None), "droop"),
    (charge.passive, (-1e-12, 0.05), "capacitance"),
    (charge.passive, (50e-12, True), "droop"),
    (charge.boost, (1.8, 0.0), "droop above 0"),
    (charge.boost, (1.8, 2.0), "above the supply"),
    (charge.suppressible_load, (0.0, 1, 50e-12, 1.8, 0.03), "frequency"),
    (charge.suppressible_load, (-100e6, 1, 50e-12, 1.8, 0.03), "frequency"),
    (charge.suppressible_load, (float("nan"), 1, 50e-12, 1.8, 0.03), "frequency"),
    (charge.suppressible_load, (100e6, -1, 50e-12, 1.8, 0.03), "pairs"),
    (charge.suppressible_load, (100e6, 1.5, 50e-12, 1.8, 0.03), "pairs"),
    (charge.suppressible_load_with_restore, (0, 1, 50e-12, 1.8, 0.03), "frequency"),
    (charge.suppressible_load_with_restore, (100e6, 1, 50e-12, 1.8, 3.0), "above the supply"),
])
def test_garbled_arguments_raise_value_error(function, arguments, message):
    with pytest.raises(ValueError, match=message):
        function(*arguments)
