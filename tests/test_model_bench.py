"""Tests of the model bench's block figures and decks, and of the en-write measurement, without a simulator."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import circuit  # noqa: E402
import measure  # noqa: E402

# model/bench.py, under a name of its own: benches/ has a bench.py too
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "model" / "bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def test_typical_figures_build_a_loop_of_the_recommended_pairs():
    assert circuit.typical(1).pairs.enabled == 2
    assert circuit.typical(0).pairs.enabled == 1


@pytest.mark.parametrize("key", circuit.KEYS)
def test_a_missing_block_figure_fails_by_name(key):
    figures = dict(circuit.TYPICAL[1])
    del figures[key]
    with pytest.raises(circuit.FigureError, match=f"'{key}' is missing"):
        circuit.loop(1, figures)


@pytest.mark.parametrize("value", ["31 mV", float("nan"), -0.03, 0.0, float("inf"), True])
def test_a_garbled_block_figure_fails_by_name(value):
    figures = dict(circuit.TYPICAL[1], threshold=value)
    with pytest.raises(circuit.FigureError, match="'threshold'"):
        circuit.loop(1, figures)


def test_a_garbled_entry_of_a_pair_fails():
    figures = dict(circuit.TYPICAL[1], join=(4.5, "6.4", 17.4))
    with pytest.raises(circuit.FigureError, match="'join'"):
        circuit.check(figures)


def test_decision_lead_of_a_lone_high_pass_at_band_centre():
    # A high-pass with its corner at f0 leads 45 degrees; low poles far above add
    # nothing. The filtered sine falls through zero 90 + 45 degrees before the
    # trough: 135/360 of a period, 3.75 ns at 99.96 MHz.
    figures = dict(circuit.TYPICAL[1], phase_high=99.96e6, level_low=(1e15, 1e15))
    assert bench.phase_lead(figures, 1) == pytest.approx(0.375 / 99.96e6, rel=1e-3)


def test_bench_deck_replaces_a_parameter_and_inlines_the_top_level(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt caulkrail_detector a b\n.ends\n.subckt caulkrail_bias a b\n.ends\n"
                       ".subckt caulkrail_delay a b\n.ends\n.subckt caulkrail_driver a b\n.ends\n"
                       ".subckt caulkrail_switch a b\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    text = bench.bench_deck(ROOT / "benches" / "suppression.sp", header, netlist, {"band": 0})
    lines = text.splitlines()
    assert ".param band=0" in lines
    assert ".param band=1" not in lines
    # the top level is no cell, so its schematic comes in; the cells' do not
    assert any(line.startswith(".subckt caulkrail ") for line in lines)
    assert not any(line.startswith(".subckt caulkrail_detector_core") for line in lines)


def test_bench_deck_fails_on_a_parameter_the_deck_lacks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt caulkrail_switch a b\n.ends\n")
    with pytest.raises(bench.BenchError, match="no parameter nosuch"):
        bench.bench_deck(ROOT / "benches" / "tg_sweep.sp", tmp_path / "h", netlist, {"nosuch": 1})


def en_write_waves(write, cut=False, overlap=False):
    """Pair 0 fires every 10 ns from 5 ns for 2.5 ns; pair 1 alike until the write.

    With cut, pair 1's pulse that the write falls in ends 1 ns after it
    starts instead of 2.5 ns; with overlap, pair 0's P stays on 0.5 ns into
    its S pulse at 25 ns.
    """
    supply = 1.8
    time = np.arange(0, 60e-9, 10e-12)
    waves = {"time": time, "v(rail)": np.full_like(time, supply)}
    for pair in (0, 1):
        s_on = np.zeros_like(time, dtype=bool)
        for start in np.arange(5e-9, 60e-9, 10e-9):
            end = start + 2.5e-9
            if pair == 1 and start > write:
                continue
            if pair == 1 and cut and start < write < end:
                end = start + 1e-9
            s_on |= (time >= start) & (time < end)
        p_on = ~s_on
        if overlap and pair == 0:
            p_on = p_on | ((time >= 25e-9) & (time < 25.5e-9))
        waves[f"sn{pair}"] = np.where(s_on, supply, 0.0)
        waves[f"sp{pair}"] = np.where(s_on, 0.0, supply)
        waves[f"pn{pair}"] = np.where(p_on, supply, 0.0)
        waves[f"pp{pair}"] = np.where(p_on, 0.0, supply)
        waves[f"hn{pair}"] = np.zeros_like(time)
        waves[f"hp{pair}"] = np.full_like(time, supply)
    return waves


def test_en_write_reads_a_write_between_pulses_as_clean():
    figures = measure.en_write(en_write_waves(31e-9), 31e-9, 1.8)
    assert figures["cut_pulses"] == 0
    assert figures["overlap_ns"] == pytest.approx(0.0, abs=1e-6)
    assert figures["pair1_pulses_after_write"] == 0


def test_en_write_keeps_a_pulse_the_write_falls_in_when_it_runs_its_length():
    figures = measure.en_write(en_write_waves(25.5e-9), 25.5e-9, 1.8)
    assert figures["cut_pulses"] == 0


def test_en_write_counts_a_pulse_cut_by_the_write():
    figures = measure.en_write(en_write_waves(25.5e-9, cut=True), 25.5e-9, 1.8)
    assert figures["cut_pulses"] == 1


def test_en_write_times_an_overlap_of_s_and_p():
    figures = measure.en_write(en_write_waves(31e-9, overlap=True), 31e-9, 1.8)
    assert figures["overlap_ns"] == pytest.approx(0.5, abs=0.02)
