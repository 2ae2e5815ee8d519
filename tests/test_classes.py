import numpy as np
import pytest

from riofil import classes, measure
from synthetic import VDD, loop_waveforms


def by_class(waves):
    span = measure.window_span(waves["time"], waves["window"], VDD / 2)
    return classes.class_crossings(waves["time"], waves["output"], waves["strobe"], VDD / 2, span)


def test_class_known_answer():
    found = by_class(loop_waveforms(rise_ps=30.0, fall_ps=-20.0, single_ps=60.0))
    assert {name: len(values) for name, values in found.items()} == dict.fromkeys(classes.CLASSES, 16)
    means = classes.class_means(found)
    assert means["rise_single"] == pytest.approx(90.0, abs=1.5)
    assert means["rise_long"] == pytest.approx(30.0, abs=1.5)
    assert means["fall_single"] == pytest.approx(40.0, abs=1.5)
    assert means["fall_long"] == pytest.approx(-20.0, abs=1.5)
    # each crossing of a class sits at its class's delay, not only the mean
    assert np.ptp(found["rise_single"]) < 3.0


def test_class_means_average_to_the_delay():
    waves = loop_waveforms(rise_ps=-45.0, fall_ps=15.0, single_ps=-25.0)
    span = measure.window_span(waves["time"], waves["window"], VDD / 2)
    delay = measure.settled_delay(waves["time"], waves["output"], waves["strobe"], VDD / 2, span)
    means = classes.class_means(by_class(waves))
    assert np.mean(list(means.values())) == pytest.approx(delay["delay_ps"], abs=0.1)
    assert means["rise_single"] == pytest.approx(-70.0, abs=1.5)
    assert means["fall_long"] == pytest.approx(15.0, abs=1.5)


def test_spread_in_both_orders():
    means = {"rise_single": 60.0, "rise_long": 5.0, "fall_single": 20.0, "fall_long": -12.0}
    assert classes.class_spread(means) == (72.0, "fall_long", "rise_single")
    swapped = {"rise_single": -12.0, "rise_long": 5.0, "fall_single": 20.0, "fall_long": 60.0}
    assert classes.class_spread(swapped) == (72.0, "rise_single", "fall_long")


def test_window_of_partial_period_fails():
    waves = loop_waveforms(rise_ps=0.0, fall_ps=0.0, window_bits=100)
    with pytest.raises(measure.MeasureError, match="whole PRBS-7"):
        by_class(waves)


def test_missing_crossings_fail():
    waves = loop_waveforms(rise_ps=0.0, fall_ps=0.0)
    # the output stuck high after the window opens loses every later crossing
    stuck = waves["time"] > 200e-9
    waves["output"] = np.where(stuck, 0.15, waves["output"])
    with pytest.raises(measure.MeasureError, match="class counts"):
        by_class(waves)


def test_empty_or_absent_class_fails():
    with pytest.raises(measure.MeasureError):
        classes.class_means({"rise_single": [1.0], "rise_long": [2.0], "fall_single": [3.0]})
    with pytest.raises(measure.MeasureError):
        classes.class_means({"rise_single": [1.0], "rise_long": [2.0], "fall_single": [3.0],
                             "fall_long": []})
    with pytest.raises(measure.MeasureError):
        classes.class_spread({"rise_single": 1.0, "rise_long": 2.0})
