"""Known-answer waveforms for the measurement tests."""

import math

import numpy as np

SUPPLY = 1.8


def damped(time, amplitude, decay, frequency, phase=0.0, start=0.0):
    """amplitude * exp(-(t - start)/decay) * cos(2 pi f (t - start) + phase), zero before start."""
    shifted = time - start
    value = amplitude * np.exp(-shifted / decay) * np.cos(2 * math.pi * frequency * shifted + phase)
    return np.where(shifted >= 0, value, 0.0)


def pulse_train(time, rise_times, width, edge, high=SUPPLY, low=0.0):
    """Trapezoid pulses starting their rise at each time, 0 to 100 % in one edge."""
    value = np.full_like(time, low)
    for start in rise_times:
        up = np.clip((time - start) / edge, 0, 1)
        down = np.clip((time - start - width) / edge, 0, 1)
        value = value + (high - low) * (up - down)
    return value


def write_table(path, time, columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = ["time"] + list(columns)
    with open(path, "w") as out:
        out.write(" ".join(f"{name:<14}" for name in names) + "\n")
        data = np.column_stack([time] + [columns[name] for name in columns])
        for row in data:
            out.write(" ".join(f"{value: .9e}" for value in row) + "\n")


def write_marks(path, marks):
    with open(path, "w") as out:
        for name, value in marks.items():
            out.write(f"{name} {value:.9e}\n")
