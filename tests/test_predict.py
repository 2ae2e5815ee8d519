"""Start-code prediction from the frozen filter's bandpass response."""

import math

import pytest

from riofil import predict


def probes(centre, q_low, q_high):
    """-3 dB points of bandpasses with one centre and the two probe Qs."""
    points = []
    for quality in (q_low, q_high):
        half = centre / quality / 2
        low = math.sqrt(half * half + centre * centre) - half
        points.append((low, low + centre / quality))
    return points


def test_centre_and_q_of_a_known_bandpass():
    (low, high), _ = probes(66e6, 1.2, 0.65)
    centre, quality = predict.centre_and_q(low, high)
    assert centre == pytest.approx(66e6, rel=1e-9)
    assert quality == pytest.approx(1.2, rel=1e-9)


def test_codes_at_the_target_are_the_probe_codes():
    at_target = predict.codes_from_probes([predict.FO_TARGET_HZ] * 2, [predict.Q_TARGET, 0.5])
    assert at_target == (predict.PROBE_FO, predict.PROBE_Q[0])
    at_high_probe = predict.codes_from_probes([predict.FO_TARGET_HZ] * 2, [1.5, predict.Q_TARGET])
    assert at_high_probe == (predict.PROBE_FO, predict.PROBE_Q[1])


def test_slow_filter_asks_for_a_higher_fo_code_and_damping_order_matters():
    slow = predict.codes_from_probes([66.2e6, 66.2e6], [1.18, 0.649])
    fast = predict.codes_from_probes([100e6, 100e6], [1.18, 0.649])
    assert slow == (53, 35)
    assert fast[0] < predict.PROBE_FO < slow[0]
    # Q that falls with the q code lands between the probes for the target
    swapped = predict.codes_from_probes([66.2e6, 66.2e6], [0.649, 1.18])
    assert swapped[1] != slow[1]


def test_codes_stay_inside_the_limits():
    low, high = predict.LIMITS
    assert predict.codes_from_probes([10e6, 10e6], [1.18, 0.649])[0] == high
    assert predict.codes_from_probes([1e9, 1e9], [1.18, 0.649])[0] == low


def test_garbled_response_fails():
    with pytest.raises(predict.PredictError):
        predict.centre_and_q(90e6, 40e6)
    with pytest.raises(predict.PredictError):
        predict.codes_from_probes([66e6, 66e6], [0.8, 0.8])
    with pytest.raises(predict.PredictError):
        predict.printed("bandpass_low = 4e7\n", "bandpass_high")
