"""Measurements on the loop bench's waveforms: delay, settling and code wander."""

import numpy as np

from .prbs import BIT_NS, PERIOD_BITS

BIT_S = BIT_NS * 1e-9

WRONG_PARK = 9999


class MeasureError(RuntimeError):
    pass


def crossings(time, value, level=0.0, hysteresis=0.0):
    """Times and directions (+1 rising, -1 falling) where value crosses level.

    A crossing counts only once the signal has gone past level +- hysteresis,
    and its time is the last linear-interpolated crossing before that.
    """
    time = np.asarray(time, dtype=float)
    offset = np.asarray(value, dtype=float) - level
    if time.shape != offset.shape or time.size < 2:
        raise MeasureError("crossings need two arrays of equal length, at least two samples")
    state = 0
    last_raw = None
    times, directions = [], []
    for index in range(1, time.size):
        before, after = offset[index - 1], offset[index]
        if (before < 0 <= after) or (before > 0 >= after):
            span = after - before
            fraction = 0.0 if span == 0 else -before / span
            last_raw = time[index - 1] + fraction * (time[index] - time[index - 1])
        if after > hysteresis and state <= 0:
            if state < 0 and last_raw is not None:
                times.append(last_raw)
                directions.append(+1)
            state = +1
        elif after < -hysteresis and state >= 0:
            if state > 0 and last_raw is not None:
                times.append(last_raw)
                directions.append(-1)
            state = -1
    return np.array(times), np.array(directions, dtype=int)


def rising_edges(time, value, threshold):
    times, directions = crossings(time, value, threshold, 0.0)
    return times[directions > 0]


def window_span(time, flag, threshold=0.5):
    """Start and end of the single high stretch of a flag waveform."""
    times, directions = crossings(time, flag, threshold, 0.0)
    starts = times[directions > 0]
    ends = times[directions < 0]
    if starts.size != 1:
        raise MeasureError(f"window rises {starts.size} times, expected once")
    end = ends[ends > starts[0]]
    if end.size == 0:
        raise MeasureError("window never falls")
    return starts[0], end[0]


def high_spans(time, flag, threshold=0.5):
    """Start and end of every high stretch of a flag waveform, end None while still high."""
    times, directions = crossings(time, flag, threshold, 0.0)
    spans = []
    for instant, direction in zip(times, directions):
        if direction > 0:
            spans.append([instant, None])
        elif spans and spans[-1][1] is None:
            spans[-1][1] = instant
    return [tuple(span) for span in spans]


def strobe_phase_ps(strobe_rises):
    """Mean place of the strobe's rising edges within their bit, in ps."""
    rises = np.asarray(strobe_rises, dtype=float)
    if rises.size == 0:
        raise MeasureError("no strobe edges to place")
    return 1e12 * float(np.mean(rises - BIT_S * np.floor(rises / BIT_S)))


def settled_delay(time, output, strobe, strobe_threshold, window, hysteresis=0.01):
    """Mean zero-crossing delay of the output against the strobe, in ps.

    The strobe's rising edges inside the window mark the target instants.
    Each output crossing is paired with its nearest target. Delay is the mean
    of the rising and the falling crossings' mean, which needs whole PRBS-7
    periods, so equal counts of each are demanded. The crossings that end a
    single-bit run and the others are also averaged apart (the pattern split).
    """
    start, end = window
    targets = rising_edges(time, strobe, strobe_threshold)
    targets = targets[(targets > start) & (targets < end)]
    if targets.size % PERIOD_BITS:
        raise MeasureError(f"window holds {targets.size} strobes, not whole PRBS-7 periods")
    cross_times, directions = crossings(time, output, 0.0, hysteresis)
    errors = {+1: [], -1: []}
    runs = {"single": [], "long": []}
    for index, (cross, direction) in enumerate(zip(cross_times, directions)):
        nearest = targets[np.argmin(np.abs(targets - cross))] if targets.size else None
        if nearest is None or abs(cross - nearest) > 5e-9:
            continue
        errors[int(direction)].append(cross - nearest)
        # a crossing one bit after the previous one ends a single-bit run
        single = index > 0 and cross - cross_times[index - 1] < 1.5 * BIT_S
        runs["single" if single else "long"].append(cross - nearest)
    rise, fall = errors[+1], errors[-1]
    periods = targets.size // PERIOD_BITS
    expected = 32 * periods
    if periods == 0 or len(rise) != expected or len(fall) != expected:
        raise MeasureError(f"{len(rise)} rising and {len(fall)} falling crossings, "
                           f"expected {expected} of each")
    rise_ps = 1e12 * float(np.mean(rise))
    fall_ps = 1e12 * float(np.mean(fall))
    single_ps = 1e12 * float(np.mean(runs["single"]))
    long_ps = 1e12 * float(np.mean(runs["long"]))
    return {"delay_ps": (rise_ps + fall_ps) / 2, "rise_ps": rise_ps,
            "fall_ps": fall_ps, "crossings": len(rise) + len(fall),
            "single_run_ps": single_ps, "long_run_ps": long_ps}


def target_strobe(time, first, period=BIT_S, high=5e-9, ramp=20e-12):
    """A 0-to-1 strobe on the given time points with its rising edges exactly at first + k * period.

    For records that carry no strobe of their own (the frozen filter, the
    model), so that settled_delay reads them as it reads a loop run. Each
    edge is a straight ramp of the given width, which the crossing finds
    exactly wherever two time points fall on it.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or period <= 0 or not 0 < high < period:
        raise MeasureError("a target strobe needs time points, a period and a high time inside it")
    phase = np.mod(time - first, period)
    phase = np.where(phase > period - ramp, phase - period, phase)
    rising = np.clip(0.5 + phase / ramp, 0.0, 1.0)
    falling = np.clip(0.5 - (phase - high) / ramp, 0.0, 1.0)
    return np.where(time < first - ramp, 0.0, np.minimum(rising, falling))


def signed_mean(time, value, instants, signs):
    """Mean of value at each instant (interpolated) times that instant's sign, for example X1 at the strobes."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    instants = np.asarray(instants, dtype=float)
    signs = np.asarray(signs, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("signed_mean needs two arrays of equal length")
    if instants.size == 0 or instants.shape != signs.shape:
        raise MeasureError("signed_mean needs instants, each with a sign")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("an instant lies outside the record")
    return float(np.mean(signs * np.interp(instants, time, value)))


def decode_code(bits, threshold):
    """Integer code from its bit waveforms, LSB first."""
    code = np.zeros(np.asarray(bits[0]).shape, dtype=int)
    for weight, bit in enumerate(bits):
        code += (np.asarray(bit) > threshold).astype(int) << weight
    return code


def value_before(time, values, instant):
    index = np.searchsorted(time, instant, side="left") - 1
    if index < 0:
        raise MeasureError("no sample before the requested instant")
    return values[index]


def value_after(time, values, instant, delay=1e-9):
    index = np.searchsorted(time, instant + delay, side="left")
    if index >= len(time):
        raise MeasureError("no sample after the requested instant")
    return values[index]


def count_transitions(time, data, threshold, start, end):
    times, _ = crossings(time, data, threshold, 0.0)
    return int(np.count_nonzero((times > start) & (times <= end)))


def settle_transitions(time, data, data_threshold, restart, done, fo, q, tolerance=1):
    """Transitions from the preset to the re-park, and each code's distance from its first park.

    The count is WRONG_PARK when either code re-parks more than tolerance
    LSB from the code that it had parked at before the preset.
    """
    # the run stops at done, which the wrapper raises a strobe period after
    # both codes parked, so the codes just before it are the parked ones
    count = count_transitions(time, data, data_threshold, restart, done)
    final_fo = int(value_before(time, fo, done))
    final_q = int(value_before(time, q, done))
    fo_error = final_fo - int(value_before(time, fo, restart))
    q_error = final_q - int(value_before(time, q, restart))
    figure = count if max(abs(fo_error), abs(q_error)) <= tolerance else WRONG_PARK
    return {"settle_transitions": figure, "transitions": count,
            "fo_error_lsb": fo_error, "q_error_lsb": q_error,
            "final_fo_code": final_fo, "final_q_code": final_q}


def codes_at(time, codes, instants):
    """Code held at each instant, from the last sample at or before it.

    The code bits switch at slightly different times, so a sample caught
    between them decodes to a code that was never set (31 to 32 can pass
    through 63). Sample only where the codes are still, at the strobe.
    """
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasureError("no instants to sample the code at")
    index = np.searchsorted(time, instants, side="right") - 1
    if index.min() < 0:
        raise MeasureError("an instant lies before the first sample")
    return np.asarray(codes)[index]


def code_wander(codes):
    """Peak-to-peak wander of a code record after parking, in LSB."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise MeasureError("empty code record")
    return int(codes.max() - codes.min())


def kick_mv(time, value, edges, fit_ns=1.0, guard_ns=0.02, span_ns=0.5):
    """Largest deviation of value from its smooth course within span_ns after each edge, in mV.

    The smooth course is a cubic fitted to the fit_ns before each edge (less
    guard_ns) and carried over the span. A step left on an integrating node
    counts in full, since the node keeps it.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("kick needs two arrays of equal length")
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasureError("no clock edges to measure a kick at")
    worst = 0.0
    for edge in edges:
        fit = (time >= edge - fit_ns * 1e-9) & (time <= edge - guard_ns * 1e-9)
        span = (time >= edge) & (time <= edge + span_ns * 1e-9)
        if np.count_nonzero(fit) < 4 or np.count_nonzero(span) < 2:
            raise MeasureError(f"too few samples around the clock edge at {edge * 1e9:.3f} ns")
        scale = 1e-9
        course = np.polyfit((time[fit] - edge) / scale, value[fit], 3)
        deviation = value[span] - np.polyval(course, (time[span] - edge) / scale)
        worst = max(worst, float(np.max(np.abs(deviation))))
    return 1000 * worst


def clock_edges(time, clock, threshold, window):
    """Rising and falling clock edges inside the window, in time order."""
    times, _ = crossings(time, clock, threshold, 0.0)
    return times[(times > window[0]) & (times < window[1])]


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick a worst from")
    return max(values, key=abs)
