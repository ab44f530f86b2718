"""Tests of the loop studies' loads, search and noise arithmetic."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import circuit  # noqa: E402
import studies  # noqa: E402


def test_burst_clock_is_on_in_the_high_half_of_its_enabled_cycles():
    # 400 MHz, 2 of every 4 cycles: current in cycles 0, 1, 4, 5, ... and only in their first 1.25 ns
    clock = studies.GatedClock(400e6, 2, 4, peak=0.1, start=0.0)
    period = 1 / 400e6
    high = [clock((k + 0.25) * period) for k in range(8)]
    low = [clock((k + 0.75) * period) for k in range(8)]
    assert high == [0.1, 0.1, 0.0, 0.0, 0.1, 0.1, 0.0, 0.0]
    assert low == [0.0] * 8
    assert clock.line == pytest.approx(100e6)


def test_spread_clock_spaces_its_enabled_cycles():
    # 2 of every 5, spread: cycles 2 and 4 of each five, gaps of 2 and 3 cycles, line at 250 MHz * 2 / 5
    clock = studies.GatedClock(250e6, 2, 5, spread=True, start=20e-9)
    assert [clock.enabled(k) for k in range(10)] == [False, False, True, False, True] * 2
    assert clock(19.9e-9) == 0.0
    assert clock(20e-9 + 2.25 / 250e6) == 1.0
    assert clock.line == pytest.approx(100e6)


def test_burst_line_amplitude_is_its_fourier_coefficient():
    # two half-cycle pulses at u = 0 and 1 in a 4-cycle period: each integrates to
    # |1 - exp(-j pi/4)| / (pi/2) = 0.7654 / 1.5708 = 0.4873, a quarter period apart, so
    # the sum is 0.4873 * sqrt(2) = 0.6891, and the amplitude is 2/4 of that, 0.3446
    clock = studies.GatedClock(400e6, 2, 4)
    assert clock.line_amplitude() == pytest.approx(0.3446, abs=0.0005)
    # one pulse in one cycle (a plain half-duty square): 2 / pi = 0.6366
    assert studies.GatedClock(100e6, 1, 1).line_amplitude() == pytest.approx(2 / math.pi, abs=0.0005)


def test_sine_load_starts_at_its_start():
    load = studies.Sine(0.032, 100e6, start=20e-9)
    assert load(10e-9) == 0.0
    assert load(20e-9 + 2.5e-9) == pytest.approx(0.032)
    assert load(20e-9 + 7.5e-9) == pytest.approx(-0.032)


def test_bracket_takes_the_largest_load_that_holds_the_floor():
    # 0 dB at light load, 8 dB, a dip to 5, 7 dB again, then under 6: the bracket is (3, 4)
    points = [(4.0, 4.0), (0.5, 0.0), (1.0, 8.0), (2.0, 5.0), (3.0, 7.0)]
    assert studies.bracket(points) == (3.0, 4.0)
    assert studies.bracket(list(reversed(points))) == (3.0, 4.0)
    assert studies.bracket([(1.0, 2.0), (2.0, 1.0)]) is None
    assert studies.bracket([(1.0, 9.0), (2.0, 7.0)]) == (2.0, None)


def test_bisection_narrows_to_the_crossing():
    # suppression falling as 12 - 4 I crosses 6 dB at I = 1.5
    low, high = 1.0, 2.0
    for _ in range(10):
        middle = 0.5 * (low + high)
        low, high = studies.narrow(low, high, middle, 12 - 4 * middle)
    assert low <= 1.5 <= high
    assert high - low == pytest.approx(1 / 1024)


NOISE_TEXT = "\n".join((
    "det_noise tt band=1.0: gain_y_db=10, onoise_total_uv=300, resistor_noise_uv=100, noise_low_mhz=1, "
    "noise_high_mhz=300, spectral_frms_mhz=900",
    "det_noise tt band=0.0: gain_y_db=20, onoise_total_uv=500, resistor_noise_uv=200, noise_low_mhz=1, "
    "noise_high_mhz=150, spectral_frms_mhz=800",
    "Not a sign-off. Schematic of caulkrail_bias, caulkrail_detector; runs in build/model/det_noise/spec",
)) + "\n"


def test_noise_lines_are_parsed_by_band():
    figures = studies.parse_noise(NOISE_TEXT)
    assert figures[1]["onoise_total_uv"] == 300.0
    assert figures[0]["gain_y_db"] == 20.0


@pytest.mark.parametrize("text, message", [
    ("det_noise tt band=1.0: ngspice: Error: indexing a scalar (gain); see run.log\n", "unparsed"),
    (NOISE_TEXT.replace("onoise_total_uv=300", "onoise_total_uv=abc"), "not a number"),
    (NOISE_TEXT.replace("onoise_total_uv=300", "onoise_total_uv=nan"), "not finite"),
    (NOISE_TEXT.replace(", spectral_frms_mhz=800", ""), "spectral_frms_mhz missing"),
    (NOISE_TEXT.splitlines()[0] + "\n", "low band"),
    ("", "high band"),
])
def test_garbled_noise_output_fails(text, message):
    with pytest.raises(ValueError, match=message):
        studies.parse_noise(text)


def test_rms_frequency_of_a_flat_band():
    # flat from 0 to f: sqrt(f^3 / (3 f)) = f / sqrt(3)
    assert studies.rms_frequency(0.0, 300e6) == pytest.approx(300e6 / math.sqrt(3))
    # 100 to 200 MHz: sqrt((8e24 - 1e24) / (3 * 1e8)) = sqrt(2.333e16) = 152.75 MHz
    assert studies.rms_frequency(100e6, 200e6) == pytest.approx(152.75e6, rel=1e-4)
    with pytest.raises(ValueError):
        studies.rms_frequency(200e6, 100e6)


def test_rice_rate_of_a_level_two_sigma_out():
    # V = 2 sigma: nu = f exp(-2), log10 nu = 8 - 2 / ln 10 = 7.1314 at 100 MHz
    assert studies.crossing_rate_log10(0.002, 0.001, 1e8) == pytest.approx(8 - 2 / math.log(10), rel=1e-12)
    with pytest.raises(ValueError):
        studies.crossing_rate_log10(0.03, 0.0, 1e8)


def test_noise_is_referred_to_the_rail_by_the_band_centre_gain():
    # high band: 300 uV at y over a 10 dB gain (3.162) is 94.9 uV at the rail; the
    # margin is the typical V_SW over that (31.1 mV / 94.9 uV = 328 sigma)
    lines = studies.noise_lines(studies.parse_noise(NOISE_TEXT))
    rail = next(line for line in lines if line.startswith("noise_high_rail:"))
    margin = next(line for line in lines if line.startswith("noise_high_margin:"))
    assert rail.startswith("noise_high_rail: 94.9 uV rms")
    sigmas = circuit.TYPICAL[1]["threshold"] / (300e-6 / 10 ** (10 / 20))
    assert margin.startswith(f"noise_high_margin: {sigmas:.0f} sigma")
    assert any(line.startswith("false_trigger_low_rate: 10^") and "estimate from .noise" in line for line in lines)


def test_silent_resistors_fail_the_noise_estimate():
    with pytest.raises(ValueError, match="no noise"):
        studies.noise_lines(studies.parse_noise(NOISE_TEXT.replace("resistor_noise_uv=100", "resistor_noise_uv=0")))


def test_dips_are_lighter_loads_that_miss_the_floor():
    # 0 dB below threshold does not count; 5 dB at 2 between 8 dB at 1 and 7 dB at 3 does
    points = [(0.5, 0.0), (1.0, 8.0), (2.0, 5.0), (3.0, 7.0), (4.0, 4.0)]
    assert studies.dips(points, 3.0) == [2.0]
    assert studies.dips(list(reversed(points)), 3.0) == [2.0]
    assert studies.dips([(1.0, 2.0)], 1.0) == []
