"""Start codes for an acquisition, from the frozen filter's bandpass response at two Q codes.

A start near the park saves the loop the walk from mid-scale. The loop still
finds and parks on its own codes from there, so a poor prediction costs
time and nothing else.
"""

import math

from . import bench
from .frozen import frozen

DAC_BASE = 16
FO_EXPONENT = 0.58
FO_TARGET_HZ = 82e6
Q_TARGET = 0.79
PROBE_FO = 32
PROBE_Q = (16, 48)
LIMITS = (4, 59)

AC_CONTROL = """
.control
set num_threads=1
option sparse
ac dec 200 10meg 1g
let bandpass = mag(v(xdut.x1p) - v(xdut.x1n))
meas ac bandpass_peak max bandpass
let bandpass_half = bandpass_peak / sqrt(2)
meas ac bandpass_low when bandpass = bandpass_half rise = 1
meas ac bandpass_high when bandpass = bandpass_half fall = 1
echo "bandpass_low = $&bandpass_low"
echo "bandpass_high = $&bandpass_high"
.endc
"""


class PredictError(bench.BenchError):
    pass


def printed(output, name):
    return bench.printed(output, name, "predict", PredictError)


def centre_and_q(low, high):
    """Centre and Q of a second-order bandpass from its -3 dB points."""
    if not 0 < low < high:
        raise PredictError(f"predict: -3 dB points {low:g} and {high:g} Hz are not a passband")
    centre = math.sqrt(low * high)
    return centre, centre / (high - low)


def codes_from_probes(centres, qualities):
    """fo and q codes that the probes at PROBE_FO and PROBE_Q point to.

    fo follows the DAC current (base plus code) to FO_EXPONENT. 1/Q is taken
    as linear in the q code between the two probes.
    """
    centre = math.sqrt(centres[0] * centres[1])
    ratio = (FO_TARGET_HZ / centre) ** (1 / FO_EXPONENT)
    fo_code = (DAC_BASE + PROBE_FO) * ratio - DAC_BASE
    slope = (1 / qualities[1] - 1 / qualities[0]) / (PROBE_Q[1] - PROBE_Q[0])
    if abs(slope) < 1e-6:
        raise PredictError("predict: Q does not follow the q code")
    q_code = PROBE_Q[0] + (1 / Q_TARGET - 1 / qualities[0]) / slope
    low, high = LIMITS
    return (min(high, max(low, round(fo_code))), min(high, max(low, round(q_code))))


def start_codes(bench_name, directory, root, conditions="", name="predict"):
    """Predicted (fo, q) codes for the loop at the bench's corner and conditions."""
    centres, qualities = [], []
    for q_code in PROBE_Q:
        body = (conditions + "\n" + frozen(root, PROBE_FO, q_code, "vdatasig datasig 0 dc 0 ac 1")
                + AC_CONTROL)
        output = bench.run_deck(bench_name, directory, f"{name}_q{q_code}", body, root)
        centre, quality = centre_and_q(printed(output, "bandpass_low"), printed(output, "bandpass_high"))
        centres.append(centre)
        qualities.append(quality)
    return codes_from_probes(centres, qualities)
