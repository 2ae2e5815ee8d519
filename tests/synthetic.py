"""Synthetic loop-bench waveforms with known delays, for the measurement tests."""

import numpy as np

from riofil.prbs import BIT_NS, TARGET_NS, prbs7

VDD = 1.2


def ramp_wave(time, edges, low, high, width):
    """Levels switching with linear ramps of the given width centred on each edge."""
    value = np.full(time.shape, low, dtype=float)
    level = low
    for instant, direction in edges:
        target = high if direction > 0 else low
        start = level
        fraction = np.clip((time - (instant - width / 2)) / width, 0.0, 1.0)
        value = np.where(time >= instant - width / 2, start + (target - start) * fraction, value)
        level = target
    return value


def loop_waveforms(rise_ps, fall_ps, bits=160, window_start_bit=10, window_bits=127,
                   start_ns=20.0, step_ns=0.01, single_ps=0.0):
    """Output, strobe, data and window, with crossings late by rise_ps and fall_ps.

    A crossing that ends a single-bit run is single_ps later still.
    """
    pattern = prbs7(bits)
    stop = (start_ns + bits * BIT_NS) * 1e-9
    time = np.arange(0.0, stop, step_ns * 1e-9)
    output_edges, data_edges = [], []
    for index in range(1, bits):
        if pattern[index] == pattern[index - 1]:
            continue
        boundary = (start_ns + index * BIT_NS) * 1e-9
        direction = 1 if pattern[index] else -1
        late = (rise_ps if direction > 0 else fall_ps) * 1e-12
        if index >= 2 and pattern[index - 1] != pattern[index - 2]:
            late += single_ps * 1e-12
        output_edges.append((boundary + TARGET_NS * 1e-9 + late, direction))
        data_edges.append((boundary, direction))
    first = -1 if pattern[0] == 0 else 1
    output = ramp_wave(time, [(0.0, first)] + output_edges, -0.15, 0.15, 2e-9)
    data = ramp_wave(time, [(0.0, first)] + data_edges, 0.0, VDD, 0.15e-9)
    strobe_edges = []
    for index in range(bits):
        rise = (start_ns + index * BIT_NS + TARGET_NS) * 1e-9
        strobe_edges += [(rise, 1), (rise + 5e-9, -1)]
    strobe = ramp_wave(time, strobe_edges, 0.0, VDD, 0.05e-9)
    window_rise = (start_ns + window_start_bit * BIT_NS + TARGET_NS + 5.0) * 1e-9
    window_fall = window_rise + window_bits * BIT_NS * 1e-9
    window = ramp_wave(time, [(window_rise, 1), (window_fall, -1)], 0.0, VDD, 0.1e-9)
    return {"time": time, "output": output, "strobe": strobe, "data": data, "window": window}
