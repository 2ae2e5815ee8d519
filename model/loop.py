"""Loop model: the biquad's node equations with the block benches' rates, both comparators and the park rule.

The biquad is three differential nodes. With each transconductor's gm and
each node's own capacitance and conductance taken in place, the node
equations are

    C1 dx1/dt = gm_i u - (gm_q + g1) x1 - gm_21 x2
    C2 dx2/dt = gm_12 x1 - g2 x2
    Co dy/dt  = gm_o x2 - gL y

and the model carries each term as a rate, a conductance over its node's
capacitance: w_i = gm_i / C1, w_q = (gm_q + g1) / C1, w_21 = gm_21 / C1,
w_12 = gm_12 / C2, w_2 = g2 / C2, w_o = gm_o / Co and w_L = gL / Co. The
output stage's gain is w_o / w_L and its pole w_L. Every rate follows the
fo code through the DAC's current, and w_q follows the q code too.

The rates are small-signal. At the port's 300 mVppd the transistors cross
earlier than at small swing, so every rate is multiplied by one large-signal
speed, the factor that gives the model the frozen filter's own delay on
PRBS-7 at the bench's predicted codes.
"""

import json
import math

import numpy as np

from park import PARK, Adapt
from plant import AMPLITUDE, BIT, EDGE, TARGET, expm, ramp_end, ramp_start
from riofil import measure

STROBE_HIGH = 5.0e-9
RATES = ("w_i", "w_q", "w_21", "w_12", "w_2", "w_o", "w_L")
CODES = 64


class ParameterError(ValueError):
    pass


# block parameters

def load_parameters(path):
    """Block-bench parameters of one corner, checked for every field the model reads."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"parameters: {path}: {error}") from error
    check_parameters(data)
    return data


def check_parameters(data):
    def number(value, name):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ParameterError(f"parameters: {name} is not a finite number")

    for key in ("dac_current", "rates", "comparators", "noise", "vref"):
        if key not in data:
            raise ParameterError(f"parameters: no '{key}'")
    current = data["dac_current"]
    if not isinstance(current, list) or len(current) != CODES:
        raise ParameterError(f"parameters: dac_current must hold {CODES} values")
    for code, value in enumerate(current):
        number(value, f"dac_current[{code}]")
    if any(b <= a for a, b in zip(current, current[1:])):
        raise ParameterError("parameters: the DAC's current does not rise with the code")
    rates = data["rates"]
    if not isinstance(rates, list) or len(rates) < 4:
        raise ParameterError("parameters: rates need at least two fo codes at two q codes")
    for index, entry in enumerate(rates):
        for key in ("fo", "q", *RATES):
            if key not in entry:
                raise ParameterError(f"parameters: rates[{index}] has no '{key}'")
            number(entry[key], f"rates[{index}].{key}")
    for key in ("lag_lp", "lag_bp", "offset_lp", "offset_bp", "vref_error", "memory_lp", "memory_bp"):
        if key not in data["comparators"]:
            raise ParameterError(f"parameters: comparators has no '{key}'")
        number(data["comparators"][key], f"comparators.{key}")
    for end, values in data.get("drift", {}).items():
        if set(values) != {"scale", "comparators"} or set(values["scale"]) != set(RATES):
            raise ParameterError(f"parameters: drift end '{end}' needs a scale of every rate and its comparators")
        for name, value in values["scale"].items():
            number(value, f"drift.{end}.scale.{name}")
        for key in ("lag_lp", "lag_bp", "offset_lp", "offset_bp", "vref_error"):
            number(values["comparators"].get(key), f"drift.{end}.comparators.{key}")
    for key in ("lp", "bp"):
        if key not in data["noise"]:
            raise ParameterError(f"parameters: noise has no '{key}'")
        number(data["noise"][key], f"noise.{key}")
    number(data["vref"], "vref")
    if "large_signal_speed" in data:
        number(data["large_signal_speed"], "large_signal_speed")
        if not 0.5 < data["large_signal_speed"] < 2.0:
            raise ParameterError("parameters: large_signal_speed is not a plausible factor")


class Filter:
    """Node rates at any code pair, from the rates measured on a grid of fo and q codes.

    Between measured codes each rate is linear in the DAC's current along
    fo and linear in the q code along q.
    """

    def __init__(self, parameters, scale=None):
        self.current = np.asarray(parameters["dac_current"], dtype=float)
        grid = {(int(entry["fo"]), int(entry["q"])): entry for entry in parameters["rates"]}
        self.fo_codes = sorted({fo for fo, _ in grid})
        self.q_codes = sorted({q for _, q in grid})
        if len(self.fo_codes) < 2 or len(self.q_codes) < 2:
            raise ParameterError("parameters: rates need at least two fo codes and two q codes")
        missing = [(fo, q) for fo in self.fo_codes for q in self.q_codes if (fo, q) not in grid]
        if missing or len(grid) != len(parameters["rates"]):
            raise ParameterError("parameters: the rates do not fill one grid of fo and q codes once each")
        self.grid_current = self.current[self.fo_codes]
        self.tables = {name: np.array([[grid[fo, q][name] for q in self.q_codes] for fo in self.fo_codes])
                       for name in RATES}
        self.scale = dict(scale or {})
        self.speed = float(parameters.get("large_signal_speed", 1.0))

    def rates(self, fo_code, q_code):
        current = self.current[min(max(fo_code, 0), CODES - 1)]
        values = {}
        for name in RATES:
            along_fo = [np.interp(current, self.grid_current, column) for column in self.tables[name].T]
            values[name] = float(np.interp(q_code, self.q_codes, along_fo)) * self.scale.get(name, 1.0) * self.speed
        return values


def state_matrix(rates):
    """Augmented state x1, x2, y, u, du (input and its slope, for the data's ramps)."""
    m = np.zeros((5, 5))
    m[0, 0] = -rates["w_q"]
    m[0, 1] = -rates["w_21"]
    m[0, 3] = rates["w_i"]
    m[1, 0] = rates["w_12"]
    m[1, 1] = -rates["w_2"]
    m[2, 1] = rates["w_o"]
    m[2, 2] = -rates["w_L"]
    m[3, 4] = 1.0
    return m


def settled_state(m, bit):
    """The augmented state long after an edge to this bit: the three nodes at their DC levels."""
    z = np.zeros(5)
    z[:3] = np.linalg.solve(m[:3, :3], -m[:3, 3] * (AMPLITUDE if bit else -AMPLITUDE))
    return z


# comparators

class Comparators:
    """Both decisions at their own sampling instants, with offset, memory of the last decision and noise.

    Each comparator's threshold is its offset, moved by memory towards the
    side of its previous decision (a decision that follows the last one is
    easier to repeat when memory is positive).
    """

    def __init__(self, parameters, lp_offset=0.0, bp_offset=0.0, seed=1, noise=True, timing=None):
        comparators = dict(parameters["comparators"], **(timing or {}))
        self.lag_lp = comparators["lag_lp"]
        self.lag_bp = comparators["lag_bp"]
        self.offset_lp = comparators["offset_lp"] + lp_offset
        self.offset_bp = comparators["offset_bp"] + bp_offset
        self.memory_lp = comparators["memory_lp"]
        self.memory_bp = comparators["memory_bp"]
        self.vref = parameters["vref"] + comparators["vref_error"]
        self.noise_lp = parameters["noise"]["lp"] if noise else 0.0
        self.noise_bp = parameters["noise"]["bp"] if noise else 0.0
        self.rng = np.random.default_rng(seed)
        self.last_lp = False
        self.last_bp = False

    def decide(self, y, x1, bit):
        noise_lp, noise_bp = self.rng.normal(0.0, 1.0, 2)
        threshold_lp = self.offset_lp - self.memory_lp * (1 if self.last_lp else -1)
        dec_lp = y - threshold_lp + self.noise_lp * noise_lp > 0
        reference = self.vref if bit else -self.vref
        threshold_bp = self.offset_bp + reference - self.memory_bp * (1 if self.last_bp else -1)
        dec_bp = x1 - threshold_bp + self.noise_bp * noise_bp > 0
        self.last_lp, self.last_bp = dec_lp, dec_bp
        return dec_lp, dec_bp


# the loop, one bit per update

class Loop:
    """Filter, comparators and park rule on PRBS-7, exactly discretised per bit at the bit's codes."""

    def __init__(self, filter_, comparators, bits, adapt=None):
        self.filter = filter_
        self.comparators = comparators
        self.bits = list(bits)
        self.adapt = adapt if adapt is not None else Adapt(1, 2)
        self.cache = {}
        self.z = settled_state(state_matrix(filter_.rates(*self.codes())), self.bits[-1])
        self.n = 0
        self.log = []
        self.trace = []

    def matrices(self, fo_code, q_code):
        key = (fo_code, q_code)
        if key not in self.cache:
            m = state_matrix(self.filter.rates(fo_code, q_code))
            lag_lp, lag_bp = self.comparators.lag_lp, self.comparators.lag_bp
            first = min(lag_lp, lag_bp)
            sample = TARGET + EDGE / 2
            self.cache[key] = {
                "ramp": expm(m * EDGE),
                "to_first": expm(m * (sample + first - EDGE)),
                "between": expm(m * (max(lag_lp, lag_bp) - first)),
                "to_fall": expm(m * (STROBE_HIGH - max(lag_lp, lag_bp))),
                "to_next": expm(m * (BIT - sample - STROBE_HIGH)),
            }
        return self.cache[key]

    def codes(self):
        return self.adapt.fo.code, self.adapt.q.code

    def parked(self):
        return self.adapt.fo.state == PARK and self.adapt.q.state == PARK

    def bit(self, preset=None, frozen=False):
        """One bit: the edge, both samples, the falling strobe edge and the rest of the bit."""
        bits = self.bits
        bit = bits[self.n % len(bits)]
        previous = bits[(self.n - 1) % len(bits)]
        fo, q = self.codes()
        m = self.matrices(fo, q)
        z = ramp_end(m["ramp"] @ ramp_start(self.z, previous, bit), bit)
        z = m["to_first"] @ z
        first = z
        z = m["between"] @ z
        if self.comparators.lag_lp <= self.comparators.lag_bp:
            y, x1 = first[2], z[0]
        else:
            y, x1 = z[2], first[0]
        dec_lp, dec_bp = self.comparators.decide(y, x1, bit)
        z = m["to_fall"] @ z
        if not frozen:
            self.log.append((bit, dec_lp, dec_bp, preset))
            self.adapt.step(bit, dec_lp, dec_bp, preset)
        fo, q = self.codes()
        self.trace.append((fo, q))
        self.z = self.matrices(fo, q)["to_next"] @ z
        self.n += 1
        return bit != previous

    def settle(self, limit, preset=None):
        return settle(self, limit, preset)

    def run(self, transitions):
        """Bits for at least this many transitions; the codes after each falling strobe edge."""
        start = len(self.trace)
        count = 0
        while count < transitions:
            if self.bit():
                count += 1
        return self.trace[start:]


def settle(loop, limit, preset=None):
    """Transitions until both codes park, None past the limit; for any loop with bit() and parked()."""
    transitions = 0
    if preset is not None:
        loop.bit(preset)
    while transitions < limit:
        if loop.bit():
            transitions += 1
        if loop.parked():
            return transitions
    return None


# output waveform at fixed codes, for the delay measurement

def output_waveform(filter_, fo_code, q_code, bits, step=5e-12, periods=3):
    """Port output over the last of several PRBS-7 periods at fixed codes, with the strobe at its pin.

    Returns time, output, a strobe with its rising edges exactly at the
    target (so that riofil.measure.settled_delay reads the model as it
    reads a transistor run) and X1.
    """
    m = state_matrix(filter_.rates(fo_code, q_code))
    ramp = expm(m * EDGE)
    points = int(round((BIT - EDGE) / step))
    rest = expm(m * step)
    powers = np.empty((points, 5, 5))
    powers[0] = np.eye(5)
    for k in range(1, points):
        powers[k] = rest @ powers[k - 1]
    whole = rest @ powers[-1]
    z = settled_state(m, bits[-1])
    times, values, bandpass = [], [], []
    for period in range(periods):
        for n, bit in enumerate(bits):
            z = ramp_end(ramp @ ramp_start(z, bits[n - 1], bit), bit)
            if period == periods - 1:
                times.append(n * BIT + EDGE / 2 + step * np.arange(points))
                values.append(powers[:, 2, :] @ z)
                bandpass.append(powers[:, 0, :] @ z)
            z = whole @ z
    time = np.concatenate(times)
    strobe = measure.target_strobe(time, TARGET, BIT, STROBE_HIGH, 4 * step)
    return time, np.concatenate(values), strobe, np.concatenate(bandpass)
