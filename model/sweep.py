"""The loop model's runs: acquisition, long parked records over comparator offsets, and the drift case."""

import numpy as np

import loop as model
from park import CODE_MAX, Adapt
from plant import prbs7
from riofil import measure

ACQUIRE_LIMIT = 400
RECORD_TRANSITIONS = 20000
PHASES = (0, 31, 63, 95)


class ModelError(RuntimeError):
    pass


def offset_grid(sigma_lp, sigma_bp):
    """Both comparators' offsets at 0 and +-3 sigma: each sign alone and both together."""
    return [(lp, bp) for lp in (-3 * sigma_lp, 0.0, 3 * sigma_lp) for bp in (-3 * sigma_bp, 0.0, 3 * sigma_bp)]


def acquire(parameters, phase=0, lp_offset=0.0, bp_offset=0.0, seed=1, scale=None, preset=None, timing=None,
            bits=None):
    """A loop acquired from reset (or from preset codes) to its park; ModelError if it never parks.

    scale multiplies each rate, and timing replaces the comparators' lag,
    offset and reference error, for the ends of the drift case. bits
    replaces PRBS-7 at the phase with other data.
    """
    filter_ = model.Filter(parameters, scale)
    comparators = model.Comparators(parameters, lp_offset, bp_offset, seed, timing=timing)
    loop = model.Loop(filter_, comparators, prbs7(phase) if bits is None else bits, Adapt(1, 2))
    for _ in range(4):
        loop.bit(frozen=True)
    if preset is not None:
        preset = tuple(min(max(code, 0), CODE_MAX) for code in preset)
    transitions = loop.settle(ACQUIRE_LIMIT, preset)
    if transitions is None:
        raise ModelError(f"the model never parked within {ACQUIRE_LIMIT} transitions "
                         f"(phase {phase}, offsets {lp_offset * 1e3:+.2f} and {bp_offset * 1e3:+.2f} mV)")
    return loop, transitions


def parked_record(parameters, phase, lp_offset, bp_offset, seed, transitions=RECORD_TRANSITIONS):
    """fo codes after each falling strobe edge over a long record from the park, and the acquisition."""
    loop, count = acquire(parameters, phase, lp_offset, bp_offset, seed)
    held = loop.run(transitions)
    return [codes[0] for codes in held], [codes[1] for codes in held], count


def wander_sweep(parameters, sigma_lp, sigma_bp, phases=PHASES, transitions=RECORD_TRANSITIONS):
    """One record per offset pair and PRBS-7 phase, each with its own fixed seed."""
    rows = []
    for index, (lp, bp) in enumerate(offset_grid(sigma_lp, sigma_bp)):
        for phase in phases:
            fo, q, count = parked_record(parameters, phase, lp, bp, seed=1 + 1000 * index + phase,
                                         transitions=transitions)
            rows.append({"lp_offset_mv": lp * 1e3, "bp_offset_mv": bp * 1e3, "phase": phase,
                         "wander_lsb": measure.code_wander(fo), "q_wander_lsb": measure.code_wander(q),
                         "acquire_transitions": count, "fo_code": int(np.median(fo))})
    return rows


def worst_wander(rows):
    if not rows:
        raise ModelError("no wander records")
    return max(int(row["wander_lsb"]) for row in rows)


def delay_ps(parameters, codes, scale=None):
    """Mean delay over a set of held code pairs (a pair park's two codes), each over one PRBS-7 period."""
    filter_ = model.Filter(parameters, scale)
    bits = prbs7(0)
    delays = []
    for fo, q in codes:
        time, output, strobe, _ = model.output_waveform(filter_, fo, q, bits)
        delays.append(measure.settled_delay(time, output, strobe, 0.5, (time[0] - 1e-12, time[-1]))["delay_ps"])
    return float(np.mean(delays))


def large_signal_speed(parameters, codes, delay_target_ps, low=0.8, high=1.25, steps=40):
    """The factor on every rate that gives the model this delay at these codes, by bisection."""
    def delay_at(speed):
        return delay_ps(dict(parameters, large_signal_speed=speed), [codes])

    if not delay_at(high) <= delay_target_ps <= delay_at(low):
        raise ModelError(f"a delay of {delay_target_ps:.1f} ps at codes {codes} needs a speed outside "
                         f"{low} to {high}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if delay_at(middle) > delay_target_ps:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def transition_samples(bits, first_boundary, bit_time, target):
    """The strobe instant after every transition of one period of bits, and the new bit's sign."""
    instants, signs = [], []
    for n, bit in enumerate(bits):
        if bit != bits[n - 1]:
            instants.append(first_boundary + n * bit_time + target)
            signs.append(1.0 if bit else -1.0)
    return np.array(instants), np.array(signs)


def bandpass_at_strobe(parameters, codes):
    """Mean X1 at the strobe after each transition, signed by the new bit, one PRBS-7 period."""
    bits = prbs7(0)
    time, _, _, x1 = model.output_waveform(model.Filter(parameters), *codes, bits)
    instants, signs = transition_samples(bits, 0.0, model.BIT, model.TARGET)
    return measure.signed_mean(time, x1, instants, signs)


def drift_case(parameters, sigma_lp, sigma_bp):
    """Park at one end of the supply and temperature range, then hold the parked codes at the other.

    Each end of parameters['drift'] holds every rate's scale against the
    bench's conditions and the comparators' timing there. The delay is taken
    with the other end's filter at the codes held at the park, for every
    sign pair of 3-sigma offsets, in both directions.
    """
    if set(parameters.get("drift", {})) != {"low", "high"}:
        raise ModelError("the parameters hold no drift ends")
    ends = parameters["drift"]
    results = []
    for lp in sorted({-3 * sigma_lp, 3 * sigma_lp}):
        for bp in sorted({-3 * sigma_bp, 3 * sigma_bp}):
            for start, end in (("low", "high"), ("high", "low")):
                loop, _ = acquire(parameters, 0, lp, bp, seed=7, scale=ends[start]["scale"],
                                  timing=ends[start]["comparators"])
                codes = loop.codes()
                results.append({"start": start, "lp_offset_mv": lp * 1e3, "bp_offset_mv": bp * 1e3,
                                "fo_code": codes[0], "q_code": codes[1],
                                "delay_ps": delay_ps(parameters, [codes], ends[end]["scale"])})
    return results
