"""Ideal biquad with the output pole on PRBS-7 NRZ, exactly discretised per code pair."""

import numpy as np

BIT = 10.0e-9
EDGE = 150e-12
TARGET = 3.33e-9
STROBE_FALL = TARGET + 5.0e-9
AMPLITUDE = 0.15
VREF_RATIO = 0.84
TAU = 0.27e-9
PRBS_LENGTH = 127


def prbs7(phase=0):
    """PRBS-7 (x^7 + x^6 + 1) as booleans, rotated by phase bits."""
    state = 0x7F
    bits = []
    for _ in range(PRBS_LENGTH):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(bool(new))
    return bits[phase:] + bits[:phase]


def expm(matrix):
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(np.ceil(np.log2(norm / 0.25))) if norm > 0 else 0)
    scaled = matrix / 2.0 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 14):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def augmented(wo, q):
    """State x1 (bandpass, X1), x2 (lowpass), y (output), u (input), du (input slope)."""
    m = np.zeros((5, 5))
    m[0, 0] = -wo / q
    m[0, 1] = -wo
    m[0, 3] = wo
    m[1, 0] = wo
    m[2, 1] = 1.0 / TAU
    m[2, 2] = -1.0 / TAU
    m[3, 4] = 1.0
    return m


class Biquad:
    """Code laws and cached transition matrices. fo_scale and q_scale place the optimum between codes."""

    def __init__(self, fo_scale, q_scale, lag=0.0, base=17.0, exponent=0.5):
        self.fo_scale = fo_scale
        self.q_scale = q_scale
        self.lag = lag
        self.base = base
        self.exponent = exponent
        self.cache = {}

    def wo(self, fo_code):
        return self.fo_scale * (self.base + fo_code) ** self.exponent

    def q(self, q_code):
        return self.q_scale * 1.02 ** (-q_code)

    def matrices(self, fo_code, q_code):
        key = (fo_code, q_code)
        if key not in self.cache:
            m = augmented(self.wo(fo_code), self.q(q_code))
            sample = TARGET + self.lag + EDGE / 2
            self.cache[key] = (
                expm(m * EDGE),
                expm(m * (sample - EDGE)),
                expm(m * (STROBE_FALL + EDGE / 2 - sample)),
                expm(m * (BIT - STROBE_FALL - EDGE / 2)),
            )
        return self.cache[key]


def ramp_start(z, previous, new):
    z = z.copy()
    z[3] = AMPLITUDE if previous else -AMPLITUDE
    z[4] = (AMPLITUDE if new else -AMPLITUDE) - z[3]
    z[4] /= EDGE
    return z


def ramp_end(z, new):
    z = z.copy()
    z[3] = AMPLITUDE if new else -AMPLITUDE
    z[4] = 0.0
    return z


def settled_response(wo, q, phase=0, grid_step=2e-12, lag=0.0):
    """Crossing delays and X1 at the sample for every transition of one period at fixed wo and Q."""
    bits = prbs7(phase)
    m = augmented(wo, q)
    ramp = expm(m * EDGE)
    rest = expm(m * (BIT - EDGE))
    z = np.zeros(5)
    z[:3] = -AMPLITUDE if bits[-1] is False else AMPLITUDE
    starts = []
    for period in range(3):
        for n, bit in enumerate(bits):
            previous = bits[n - 1]
            z = ramp_start(z, previous, bit)
            if period == 2:
                starts.append(z.copy())
            z = ramp_end(ramp @ z, bit)
            z = rest @ z

    # y(t) on a fine grid after the ramp, from each bit's ramp start
    times = np.arange(1.5e-9, 5.5e-9, 20e-12)
    step = expm(m * 20e-12)
    row = expm(m * (times[0] - EDGE))
    rows = []
    for _ in times:
        rows.append(row)
        row = step @ row
    rows = np.array(rows)
    sample_matrix = expm(m * (TARGET + lag + EDGE / 2 - EDGE))

    delays, x1, classes = [], [], []
    for n, bit in enumerate(bits):
        if bit == bits[n - 1]:
            continue
        z = ramp_end(ramp @ starts[n], bit)
        y = rows[:, 2, :] @ z
        sign = 1.0 if bit else -1.0
        index = np.nonzero(sign * y > 0)[0][0]
        t0, t1 = times[index - 1], times[index]
        y0, y1 = y[index - 1], y[index]
        crossing = t0 + (t1 - t0) * y0 / (y0 - y1)
        delays.append(crossing - EDGE / 2)
        x1.append((sample_matrix @ z)[0] * sign)
        classes.append((2 if bit else 0) + (1 if bits[n - 1] != bits[n - 2] else 0))
    return np.array(delays), np.array(x1), np.array(classes)
