"""Tests of the loop model against hand-worked cases."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import loop  # noqa: E402


def test_rail_networks_resonate_where_the_specification_says():
    assert loop.Rail.band(1).load_frequency == pytest.approx(99.96e6, rel=1e-3)
    assert loop.Rail.band(0).load_frequency == pytest.approx(40.81e6, rel=1e-3)


def test_filter_sections_give_their_corner_gains_and_phases():
    high = loop.Filter((("high", 100e6),))
    assert abs(high.response(100e6)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(high.response(100e6))) == pytest.approx(45.0, abs=1e-6)
    low = loop.Filter((("low", 50e6), ("low", 50e6)))
    assert abs(low.response(50e6)) == pytest.approx(0.5, rel=1e-9)
    assert math.degrees(np.angle(low.response(50e6))) == pytest.approx(-90.0, abs=1e-6)


def test_filter_state_equations_follow_the_response():
    # drive a high-pass and low-pass cascade with a sine and compare its settled amplitude
    sections = (("high", 20e6), ("low", 300e6))
    filt = loop.Filter(sections)
    frequency, step = 100e6, 5e-12
    states = filt.rest(0.0)
    outputs = []
    for i in range(int(400e-9 / step)):
        t = i * step
        rail = math.sin(2 * math.pi * frequency * t)
        states = states + step * filt.derivative(states, rail)
        outputs.append(filt.output(states, rail))
    settled = np.array(outputs[-int(20e-9 / step):])
    amplitude = 0.5 * (settled.max() - settled.min())
    assert amplitude == pytest.approx(abs(filt.response(frequency)), rel=0.01)


def test_held_pairs_ring_the_rail_as_passive_decap():
    # 32 mA at resonance on 1.69 nF with Q about 3.4 rings about 200 mV peak-to-peak
    model = loop.Loop(rail=loop.Rail.band(1))
    run = loop.simulate(model, 280e-9, passive=True, load_start=20e-9)
    ring = loop.peak_to_peak(run, model.rail.load_frequency)
    assert 0.18 < ring < 0.21
    assert run.fires == []


def test_switched_and_passive_agree_with_fire_held_off():
    # a threshold no ring reaches leaves the damper held, so suppression reads 0 dB
    model = loop.Loop(rail=loop.Rail.band(1), detector=loop.Detector(threshold=10.0))
    db, switched, _ = loop.suppression(model, 200e-9)
    assert switched.fires == []
    assert db == pytest.approx(0.0, abs=0.01)


def test_a_restore_floor_leaves_held_pairs_on_ground():
    # H holds a pair to ground whatever the floor, so the held-passive ring is unchanged
    plain = loop.Loop(rail=loop.Rail.band(1))
    floored = loop.Loop(rail=loop.Rail.band(1), switch=loop.Switch(restore_floor=0.3))
    held = loop.simulate(plain, 120e-9, passive=True, load_start=20e-9)
    held_floored = loop.simulate(floored, 120e-9, passive=True, load_start=20e-9)
    assert np.array_equal(held.rail, held_floored.rail)


def test_a_restore_floor_changes_the_firing_loop():
    # a firing pair restores a to the floor, so its next dump is smaller and the rail differs
    plain = loop.Loop(rail=loop.Rail.band(1))
    floored = loop.Loop(rail=loop.Rail.band(1), switch=loop.Switch(restore_floor=0.3))
    switched = loop.simulate(plain, 120e-9, load_start=20e-9)
    switched_floored = loop.simulate(floored, 120e-9, load_start=20e-9)
    assert switched.fires
    assert not np.allclose(switched.rail, switched_floored.rail)
