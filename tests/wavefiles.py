"""Waveform files and tones for the testbench post-processing tests."""

import numpy as np


def write_waves(path, time, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in columns])
    with open(path, "w") as output:
        output.write(" ".join(names) + "\n")
        for row in rows:
            output.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def tone(time, amplitude, freq, phase=0.0):
    return amplitude * np.cos(2 * np.pi * freq * time + phase)
