"""Tests of the whole-circuit measurements on waveforms with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(HERE / "cases"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from synthetic import SUPPLY, damped, pulse_train, write_marks, write_table  # noqa: E402

F_HIGH = measure.resonance(1)
F_LOW = measure.resonance(0)
CASES = HERE / "cases"


def grid(stop, step=10e-12):
    return np.arange(0, stop, step)


def peak_to_peak_exact(amplitude, decay, frequency, start, stop, phase=0.0):
    """Dense brute-force peak-to-peak of a damped cosine, independent of measure.window."""
    t = np.linspace(start, stop, 400001)
    v = amplitude * np.exp(-t / decay) * np.cos(2 * math.pi * frequency * t + phase)
    return v.max() - v.min()


# resonance and file reading

def test_resonances_match_the_rail_networks():
    assert F_HIGH == pytest.approx(99.96e6, rel=1e-3)
    assert F_LOW == pytest.approx(40.81e6, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.resonance(2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_waves(tmp_path / "suppression.txt", ["v(rail)"])


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="not numeric"):
        measure.read_waves(CASES / "garbled.txt", ["v(rail)"])


def test_truncated_line_fails():
    with pytest.raises(MeasureError, match="fields"):
        measure.read_waves(CASES / "truncated.txt", ["v(rail)"])


def test_missing_vector_fails():
    with pytest.raises(MeasureError, match="no vector v\\(twin\\)"):
        measure.read_waves(CASES / "no_twin.txt", ["v(rail)", "v(twin)"])


def test_garbled_marks_fail():
    with pytest.raises(MeasureError, match="not 'name value'"):
        measure.read_marks(CASES / "bad.marks")


def test_command_line_fails_without_waveform(tmp_path, capsys):
    write_marks(tmp_path / "suppression.marks", {"unused": 0})
    assert measure.main(["suppression", "--dir", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


# suppression

def suppression_waves(switched_amplitude, switched_decay, stop=300e-9):
    time = grid(stop)
    twin = SUPPLY + damped(time, 0.1, 1e-6, F_HIGH)
    rail = SUPPLY + damped(time, switched_amplitude, switched_decay, F_HIGH, phase=0.7)
    plain = SUPPLY + damped(time, 0.12, 1e-6, F_HIGH)
    return {"time": time, "v(rail)": rail, "v(twin)": twin, "v(plain)": plain,
            "v(band)": np.full_like(time, SUPPLY)}


def expected_suppression(switched_amplitude, switched_decay, passive_amplitude=0.1, stop=300e-9):
    start = stop - 10 / F_HIGH
    switched = peak_to_peak_exact(switched_amplitude, switched_decay, F_HIGH, start, stop, 0.7)
    passive = peak_to_peak_exact(passive_amplitude, 1e-6, F_HIGH, start, stop)
    return 20 * math.log10(passive / switched)


def test_suppression_of_half_amplitude_is_six_db():
    figures = measure.suppression(suppression_waves(0.05, 1e-6), F_HIGH)
    assert figures["supp_db"] == pytest.approx(expected_suppression(0.05, 1e-6), abs=0.01)
    assert figures["supp_db"] == pytest.approx(6.0, abs=0.1)
    assert figures["supp_plain_db"] == pytest.approx(expected_suppression(0.05, 1e-6, 0.12), abs=0.01)


def test_suppression_sign_follows_which_rail_is_larger():
    figures = measure.suppression(suppression_waves(0.2, 1e-6), F_HIGH)
    assert figures["supp_db"] == pytest.approx(expected_suppression(0.2, 1e-6), abs=0.01)
    assert figures["supp_db"] == pytest.approx(-6.0, abs=0.1)


def test_suppression_uses_the_last_ten_cycles_of_a_damped_ring():
    decay = 100e-9
    waves = suppression_waves(0.1, decay)
    figures = measure.suppression(waves, F_HIGH)
    expected = expected_suppression(0.1, decay, stop=waves["time"][-1])
    assert figures["supp_db"] == pytest.approx(expected, abs=0.02)
    assert expected > 15
    # a decrement this fast makes the later half of the window clearly smaller
    assert figures["envelope_change_pct"] < -30


def test_suppression_command_line(tmp_path, capsys):
    waves = suppression_waves(0.05, 1e-6)
    write_table(tmp_path / "suppression.txt", waves["time"],
                {name: waves[name] for name in ["v(rail)", "v(twin)", "v(plain)", "v(band)"]})
    write_marks(tmp_path / "suppression.marks", {"band": 1})
    assert measure.main(["suppression", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["supp_db"]) == pytest.approx(expected_suppression(0.05, 1e-6), abs=0.01)


# trough timing

def trough_waves(first_offset, settled_offset, enable=60e-9, stop=250e-9):
    """Twin and switched rails ringing at f0, gates placed at known offsets from their troughs."""
    period = 1 / F_HIGH
    time = grid(stop, 5e-12)
    twin_phase, rail_phase = 0.3, -0.9
    twin = SUPPLY + damped(time, 0.1, 2e-6, F_HIGH, twin_phase)
    rail = SUPPLY + damped(time, 0.04, 2e-6, F_HIGH, rail_phase)
    # troughs: 2 pi f t + phase = pi (mod 2 pi)
    twin_trough = (math.pi - twin_phase) / (2 * math.pi * F_HIGH)
    rail_trough = (math.pi - rail_phase) / (2 * math.pi * F_HIGH)
    first_cycle = math.ceil((enable - twin_trough) / period)
    first_gate = twin_trough + first_cycle * period + first_offset
    later = [rail_trough + k * period + settled_offset for k in range(first_cycle + 1, 40)]
    later = [t for t in later if t < stop - period]
    edge = 100e-12
    # the gate reaches 90 % at start + 0.9 edge; place that instant on the target
    starts = [first_gate - 0.9 * edge] + [t - 0.9 * edge for t in later]
    sn = pulse_train(time, starts, 3e-9, edge)
    sp = SUPPLY - pulse_train(time, [t - 0.2 * edge for t in starts], 3e-9, edge)
    waves = {"time": time, "v(rail)": rail, "v(twin)": twin, "sn": sn, "sp": sp,
             "v(band)": np.full_like(time, SUPPLY)}
    return waves, enable


def test_trough_first_and_settled_errors():
    waves, enable = trough_waves(0.3e-9, -0.2e-9)
    errors = measure.trough_errors(waves, F_HIGH, enable)
    kinds = [kind for kind, _, _ in errors]
    assert kinds[0] == "first" and kinds.count("settled") >= 8
    assert errors[0][2] == pytest.approx(0.3e-9, abs=20e-12)
    for _, _, error in errors[1:]:
        assert error == pytest.approx(-0.2e-9, abs=20e-12)


def test_trough_settled_firings_use_the_switched_rail_not_the_twin():
    # the switched rail leads the twin by 1.2 rad, about 1.9 ns: the twin would misread it
    waves, enable = trough_waves(0.0, 0.5e-9)
    errors = measure.trough_errors(waves, F_HIGH, enable)
    assert all(error == pytest.approx(0.5e-9, abs=20e-12) for _, _, error in errors[1:])


def test_trough_settled_firing_at_a_sawtooth_trough_reads_zero():
    # a damped rail that falls slowly and jumps up at each dump: the dump sits
    # exactly at its lowest point, a quarter period after a fitted sine's trough
    period = 1 / F_HIGH
    time = grid(250e-9, 5e-12)
    enable = 60e-9
    phase = (time % period) / period
    rail = SUPPLY + 0.04 * (0.5 - phase)
    twin = SUPPLY + damped(time, 0.1, 2e-6, F_HIGH)
    dumps = [k * period for k in range(7, 25)]
    edge = 100e-12
    starts = [t - 0.9 * edge for t in dumps]
    sn = pulse_train(time, starts, 3e-9, edge)
    sp = SUPPLY - pulse_train(time, [t - 0.2 * edge for t in starts], 3e-9, edge)
    waves = {"time": time, "v(rail)": rail, "v(twin)": twin, "sn": sn, "sp": sp,
             "v(band)": np.full_like(time, SUPPLY)}
    errors = measure.trough_errors(waves, F_HIGH, enable)
    assert len(errors) >= 9
    for _, _, error in errors[1:]:
        assert error == pytest.approx(0.0, abs=30e-12)


def test_trough_settled_firing_late_after_its_own_trough():
    # firing 34 degrees after the switched rail's own trough reads about +0.95 ns
    waves, enable = trough_waves(0.0, 34 / 360 / F_HIGH)
    errors = measure.trough_errors(waves, F_HIGH, enable)
    for _, _, error in errors[1:]:
        assert error == pytest.approx(0.945e-9, abs=30e-12)


def test_trough_takes_the_later_of_the_two_gates():
    waves, enable = trough_waves(0.3e-9, -0.2e-9)
    # delay the pfet gate by 0.4 ns: the swing is complete only when it has fallen
    waves["sp"] = np.interp(waves["time"] - 0.4e-9, waves["time"], waves["sp"])
    errors = measure.trough_errors(waves, F_HIGH, enable)
    # the pfet gate reaches 10 % 0.2 edge before the target, then 0.4 ns later
    assert errors[0][2] == pytest.approx(0.3e-9 + 0.4e-9 - 20e-12, abs=20e-12)


def test_trough_worst_is_picked_in_either_order(tmp_path, capsys):
    for first, settled in [(0.6e-9, -0.1e-9), (-0.1e-9, 0.6e-9)]:
        waves, enable = trough_waves(first, settled)
        write_table(tmp_path / "trough.txt", waves["time"],
                    {name: waves[name] for name in ["v(rail)", "v(twin)", "sn", "sp", "v(band)"]})
        write_marks(tmp_path / "trough.marks", {"enable": enable})
        assert measure.main(["trough", "--dir", str(tmp_path)]) == 0
        printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
        worst = float(dict(printed)["error_worst_ns"])
        assert worst == pytest.approx(0.6, abs=0.03)
        assert sum(1 for name, _ in printed if name == "error_ns") >= 9


def damped_sine_troughs(first_offset, settled_offset, decay=200e-9, enable=60e-9, stop=300e-9):
    """One damped sine on both rails, gates placed at known offsets from its lowest points."""
    period = 1 / F_HIGH
    omega = 2 * math.pi * F_HIGH
    phase = 0.4
    time = grid(stop, 5e-12)
    ring = SUPPLY + damped(time, 0.05, decay, F_HIGH, phase)

    # find the lowest points, at omega t + phase = pi - atan(1 / (omega decay)), just ahead of the cosine's
    first_trough = (math.pi - math.atan(1 / (omega * decay)) - phase) / omega
    troughs = [first_trough + k * period for k in range(int(stop / period) + 1)]
    troughs = [t for t in troughs if enable < t < stop - period]
    targets = [troughs[0] + first_offset] + [t + settled_offset for t in troughs[1:]]

    # bring sn to 90 % on each target and sp to its 10 % a little before
    edge = 100e-12
    sn = pulse_train(time, [t - 0.9 * edge for t in targets], 3e-9, edge)
    sp = SUPPLY - pulse_train(time, [t - 1.1 * edge for t in targets], 3e-9, edge)
    waves = {"time": time, "v(rail)": ring, "v(twin)": ring.copy(), "sn": sn, "sp": sp,
             "v(band)": np.full_like(time, SUPPLY)}
    return waves, enable


@pytest.mark.parametrize("offset", [-1e-9, 1e-9], ids=["early", "late"])
def test_trough_first_firing_on_a_damped_sine(offset):
    waves, enable = damped_sine_troughs(offset, 0.0)
    errors = measure.trough_errors(waves, F_HIGH, enable)
    assert errors[0][0] == "first"
    print(f"first firing placed {1e9 * offset:+.1f} ns from the trough reads {1e9 * errors[0][2]:+.3f} ns")
    assert errors[0][2] == pytest.approx(offset, abs=0.1e-9)


@pytest.mark.parametrize("offset", [-1e-9, 1e-9], ids=["early", "late"])
def test_trough_settled_firings_on_a_damped_sine(offset):
    waves, enable = damped_sine_troughs(0.0, offset)
    errors = measure.trough_errors(waves, F_HIGH, enable)
    settled = [error for kind, _, error in errors if kind == "settled"]
    assert len(settled) >= 8
    print(f"settled firings placed {1e9 * offset:+.1f} ns from their troughs read "
          f"{1e9 * min(settled):+.3f} to {1e9 * max(settled):+.3f} ns")
    for error in settled:
        assert error == pytest.approx(offset, abs=0.1e-9)


def test_trough_without_firing_fails():
    waves, enable = trough_waves(0.3e-9, -0.2e-9)
    waves["sn"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="never fired"):
        measure.trough_errors(waves, F_HIGH, enable)


# false triggers

def false_trigger_waves(ring_amplitude, burst=True, spikes=()):
    time = grid(400e-9, 5e-12)
    start, length = 50e-9, 200e-9
    sine = np.where((time >= start) & (time < start + length),
                    0.06 * np.cos(2 * math.pi * 1e9 * (time - start)), 0.0)
    twin = SUPPLY + sine + damped(time, ring_amplitude, 1e-6, F_LOW, -math.pi / 2, start)
    fires = list(spikes) + ([300e-9, 324.5e-9] if burst else [])
    sn = pulse_train(time, fires, 3e-9, 100e-12)
    waves = {"time": time, "v(rail)": twin, "v(twin)": twin, "sn": sn,
             "v(band)": np.zeros_like(time)}
    return waves, start, length


def test_false_trigger_counts_edges_in_the_window_only():
    waves, start, length = false_trigger_waves(0.0, spikes=[100e-9, 180e-9])
    figures = measure.false_trigger(waves, F_LOW, start, length)
    assert figures["fires"] == 2
    assert figures["burst_fires"] == 2
    assert figures["twin_ring_mv"] < 1


def test_false_trigger_refuses_a_ringing_start():
    # a sine-phase start leaves a ring of tens of mV at resonance
    waves, start, length = false_trigger_waves(0.049)
    with pytest.raises(MeasureError, match="rings"):
        measure.false_trigger(waves, F_LOW, start, length)


def test_false_trigger_needs_the_burst_to_fire():
    waves, start, length = false_trigger_waves(0.0, burst=False)
    with pytest.raises(MeasureError, match="burst"):
        measure.false_trigger(waves, F_LOW, start, length)


# load step

def test_step_ringing_and_late_fires():
    period = 1 / F_HIGH
    time = grid(400e-9, 5e-12)
    step = 50e-9
    twin = SUPPLY + damped(time, 0.1, 1e-6, F_HIGH, start=step)
    rail = SUPPLY + damped(time, 0.1, 10e-9, F_HIGH, start=step)
    late = [step + 16 * period, step + 24.5 * period]
    early = [step + 3 * period, step + 14 * period]
    sn = pulse_train(time, early + late, 3e-9, 100e-12)
    waves = {"time": time, "v(rail)": rail, "v(twin)": twin, "sn": sn,
             "v(band)": np.full_like(time, SUPPLY)}
    figures = measure.step_response(waves, F_HIGH, step)
    expected = 20 * math.log10(peak_to_peak_exact(0.1, 1e-6, F_HIGH, period, 2 * period)
                               / peak_to_peak_exact(0.1, 10e-9, F_HIGH, period, 2 * period))
    assert figures["ring2_db"] == pytest.approx(expected, abs=0.1)
    assert figures["ring2_db"] > 8
    assert figures["late_fires"] == 2


# start-up

def test_startup_takes_the_slowest_node_in_either_order():
    time = grid(3e-6, 1e-9)
    ramp_end = 1e-6
    after = np.clip(time - ramp_end, 0, None)
    fast = 0.7 * (1 - np.exp(-after / 20e-9))
    slow = 1.1 * (1 - np.exp(-after / 100e-9))
    rail = np.full_like(time, SUPPLY)
    sn = np.zeros_like(time)
    expected = 100e-9 * math.log(100)
    for first, second in [(fast, slow), (slow, fast)]:
        waves = {"time": time, "v(rail)": rail, "sn": sn, "a": first, "b": second}
        figures = measure.startup(waves, ramp_end, ["a", "b"])
        assert figures["ready_ns"] == pytest.approx(1e9 * expected, abs=2)


def test_startup_waits_for_a_late_switch_event():
    time = grid(3e-6, 1e-9)
    ramp_end = 1e-6
    node = np.full_like(time, 0.7)
    sn = pulse_train(time, [2.0e-6], 3e-9, 1e-9)
    waves = {"time": time, "v(rail)": np.full_like(time, SUPPLY), "sn": sn, "a": node}
    figures = measure.startup(waves, ramp_end, ["a"])
    assert figures["ready_ns"] == pytest.approx(1000, abs=2)
    assert figures["startup_fires"] == 1


def test_startup_fails_when_a_node_is_still_moving():
    time = grid(3e-6, 1e-9)
    node = 0.5 + 0.1 * time / 3e-6
    # within 1 % of the last value only over its last 180 ns
    waves = {"time": time, "v(rail)": np.full_like(time, SUPPLY), "sn": np.zeros_like(time), "a": node}
    with pytest.raises(MeasureError, match="never settles"):
        measure.startup(waves, 1e-6, ["a"])
