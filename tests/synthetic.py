"""Synthetic loop-bench waveforms with known delays, for the measurement tests."""

import numpy as np

from riofil.prbs import BIT_NS, PERIOD_BITS, TARGET_NS, prbs7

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


def moving_waveforms(late_ps, early_ps, move_ps=100.0, bits=320, step_ns=0.05, start_ns=20.0,
                     late_bit=20, early_bit=170, follow_bits=10, wait_bits=4):
    """A strobe-move run: the strobe moves late after late_bit and early after early_bit.

    Each move holds following high for follow_bits, then after wait_bits one
    PRBS-7 period is marked. The output crosses late_ps after the late strobe
    and early_ps after the early one (zero before the first move).
    """
    pattern = prbs7(bits)
    stop = (start_ns + bits * BIT_NS) * 1e-9
    time = np.arange(0.0, stop, step_ns * 1e-9)

    def shift_ps(index):
        if index > early_bit:
            return -move_ps
        return move_ps if index > late_bit else 0.0

    def error_ps(index):
        if index > early_bit:
            return early_ps
        return late_ps if index > late_bit else 0.0

    def boundary(index):
        return (start_ns + index * BIT_NS) * 1e-9

    output_edges, data_edges, strobe_edges = [], [], []
    for index in range(bits):
        target = boundary(index) + TARGET_NS * 1e-9 + shift_ps(index) * 1e-12
        strobe_edges += [(target, 1), (target + 5e-9, -1)]
        if index and pattern[index] != pattern[index - 1]:
            direction = 1 if pattern[index] else -1
            output_edges.append((target + error_ps(index) * 1e-12, direction))
            data_edges.append((boundary(index), direction))
    first = -1 if pattern[0] == 0 else 1
    waves = {"time": time, "pattern": pattern}
    waves["output"] = ramp_wave(time, [(0.0, first)] + output_edges, -0.15, 0.15, 2e-9)
    waves["data"] = ramp_wave(time, [(0.0, first)] + data_edges, 0.0, VDD, 0.15e-9)
    waves["strobe"] = ramp_wave(time, strobe_edges, 0.0, VDD, 0.2e-9)

    # flags change just after the falling strobe edge, the selects 1 ns later
    def flag_time(index, delay_ns=0.2):
        return boundary(index) + (TARGET_NS + 5.0 + delay_ns) * 1e-9

    follows, windows = [], []
    for move_bit in (late_bit, early_bit):
        follows += [(flag_time(move_bit), 1), (flag_time(move_bit + follow_bits), -1)]
        window_start = move_bit + follow_bits + wait_bits
        windows += [(flag_time(window_start), 1), (flag_time(window_start + PERIOD_BITS), -1)]
    waves["following"] = ramp_wave(time, follows, 0.0, VDD, 0.05e-9)
    waves["window"] = ramp_wave(time, windows, 0.0, VDD, 0.05e-9)
    waves["selectlate"] = ramp_wave(time, [(flag_time(late_bit, 1.2), 1),
                                           (flag_time(early_bit, 1.2), -1)], 0.0, VDD, 0.05e-9)
    waves["selectearly"] = ramp_wave(time, [(flag_time(early_bit, 1.2), 1)], 0.0, VDD, 0.05e-9)
    waves["follow_spans"] = [(flag_time(bit), flag_time(bit + follow_bits))
                             for bit in (late_bit, early_bit)]
    return waves
