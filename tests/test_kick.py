import numpy as np
import pytest

from riofil import measure

EDGES = [20e-9, 30e-9]


def smooth(time):
    return 0.15 * np.sin(2 * np.pi * 70e6 * time) + 0.05 * np.cos(2 * np.pi * 23e6 * time)


def kicked(time, sizes, decay_ns=None):
    value = smooth(time)
    for edge, size in zip(EDGES, sizes):
        after = time >= edge
        shape = np.ones(np.count_nonzero(after))
        if decay_ns is not None:
            shape = np.exp(-(time[after] - edge) / (decay_ns * 1e-9))
        value[after] += size * shape
    return value


TIME = np.linspace(0, 40e-9, 40001)


def test_no_kick_reads_small():
    assert measure.kick_mv(TIME, smooth(TIME), EDGES) < 0.5


def test_step_known_answer_and_sign():
    assert measure.kick_mv(TIME, kicked(TIME, [0.008, 0.0]), EDGES) == pytest.approx(8.0, abs=0.6)
    assert measure.kick_mv(TIME, kicked(TIME, [-0.008, 0.0]), EDGES) == pytest.approx(8.0, abs=0.6)


def test_decaying_kick_counts_its_peak():
    value = kicked(TIME, [0.0, 0.02], decay_ns=0.3)
    assert measure.kick_mv(TIME, value, EDGES) == pytest.approx(20.0, abs=1.0)


def test_worst_edge_in_both_orders():
    assert measure.kick_mv(TIME, kicked(TIME, [0.004, 0.012]), EDGES) == pytest.approx(12.0, abs=0.6)
    assert measure.kick_mv(TIME, kicked(TIME, [0.012, 0.004]), EDGES) == pytest.approx(12.0, abs=0.6)


def test_no_edges_or_no_samples_fail():
    with pytest.raises(measure.MeasureError):
        measure.kick_mv(TIME, smooth(TIME), [])
    with pytest.raises(measure.MeasureError):
        measure.kick_mv(TIME[:100], smooth(TIME[:100]), EDGES)
    with pytest.raises(measure.MeasureError):
        measure.kick_mv(TIME, smooth(TIME)[:-1], EDGES)


def test_clock_edges_in_window():
    clock = np.where((TIME % 10e-9) < 5e-9, 1.2, 0.0)
    edges = measure.clock_edges(TIME, clock, 0.6, (12e-9, 33e-9))
    assert len(edges) == 4
    assert edges[0] == pytest.approx(15e-9, abs=2e-12)
