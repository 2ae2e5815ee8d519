"""Crossing times of the four pattern classes: rising or falling, after a single-bit run or a longer one."""

import numpy as np

from .measure import BIT_S, MeasureError, crossings, rising_edges
from .prbs import PERIOD_BITS

CLASSES = ("rise_single", "rise_long", "fall_single", "fall_long")
LABELS = {"rise_single": "rising after a single bit", "rise_long": "rising after a longer run",
          "fall_single": "falling after a single bit", "fall_long": "falling after a longer run"}
# each class holds a quarter of the 64 crossings of a PRBS-7 period
PER_PERIOD = 16


def class_crossings(time, output, strobe, strobe_threshold, window, hysteresis=0.01):
    """Each output zero crossing in the window less its nearest strobe edge, in ps, by class.

    Crossings are paired with the strobe as in measure.settled_delay, so the
    mean of the four class means is its delay. A crossing less than 1.5 bits
    after the one before it ends a single-bit run.
    """
    start, end = window
    targets = rising_edges(time, strobe, strobe_threshold)
    targets = targets[(targets > start) & (targets < end)]
    if targets.size == 0 or targets.size % PERIOD_BITS:
        raise MeasureError(f"window holds {targets.size} strobes, not whole PRBS-7 periods")
    cross_times, directions = crossings(time, output, 0.0, hysteresis)
    found = {name: [] for name in CLASSES}
    for index, (cross, direction) in enumerate(zip(cross_times, directions)):
        nearest = targets[np.argmin(np.abs(targets - cross))]
        if abs(cross - nearest) > 5e-9:
            continue
        if index == 0:
            raise MeasureError("a crossing in the window has no crossing before it to class it by")
        run = "single" if cross - cross_times[index - 1] < 1.5 * BIT_S else "long"
        edge = "rise" if direction > 0 else "fall"
        found[f"{edge}_{run}"].append(1e12 * (cross - nearest))

    expected = PER_PERIOD * (targets.size // PERIOD_BITS)
    wrong = [f"{name} {len(values)}" for name, values in found.items() if len(values) != expected]
    if wrong:
        raise MeasureError(f"class counts {', '.join(wrong)}, expected {expected} each")
    return {name: np.array(values) for name, values in found.items()}


def class_means(by_class):
    """Mean crossing time of each class, in ps."""
    missing = [name for name in CLASSES if name not in by_class or len(by_class[name]) == 0]
    if missing:
        raise MeasureError(f"no crossings of class {', '.join(missing)}")
    return {name: float(np.mean(by_class[name])) for name in CLASSES}


def class_spread(means):
    """Latest less earliest class mean, in ps, with the earliest and the latest class."""
    missing = [name for name in CLASSES if name not in means]
    if missing:
        raise MeasureError(f"no mean of class {', '.join(missing)}")
    earliest = min(CLASSES, key=lambda name: means[name])
    latest = max(CLASSES, key=lambda name: means[name])
    return means[latest] - means[earliest], earliest, latest
