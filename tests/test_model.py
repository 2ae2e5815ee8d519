"""Known answers for the loop model's measurements: delay, wander, drift and its parameters."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(1, str(ROOT))

import loop as model  # noqa: E402
import sweep  # noqa: E402
from plant import prbs7  # noqa: E402
from riofil import measure  # noqa: E402

CASE = ROOT / "tests/cases/model/parameters_tt.json"


def first_order(tau):
    """Parameters whose port output is a unity-gain first-order lowpass of the input with time constant tau."""
    fast = 1e13
    entry = {"w_i": 1 / tau, "w_q": 1 / tau, "w_21": 0.0, "w_12": fast, "w_2": fast, "w_o": fast, "w_L": fast}
    rates = [dict(entry, fo=fo, q=q) for fo in (0, 63) for q in (16, 48)]
    comparators = {"lag_lp": 0.0, "lag_bp": 0.0, "offset_lp": 0.0, "offset_bp": 0.0, "vref_error": 0.0,
                   "memory_lp": 0.0, "memory_bp": 0.0}
    return {"dac_current": [1e-6 * (16 + code) for code in range(64)], "rates": rates,
            "comparators": comparators, "noise": {"lp": 0.0, "bp": 0.0}, "vref": 0.114}


def first_order_delay_ps(tau):
    """Zero crossing of a first-order lowpass after a linear edge of EDGE centred on the boundary, less the target."""
    edge = model.EDGE
    from_ramp_start = tau * math.log(2 * tau * (math.exp(edge / tau) - 1) / edge)
    return 1e12 * (from_ramp_start - edge / 2 - model.TARGET)


@pytest.mark.parametrize("tau", [0.5e-9, 1.0e-9])
def test_delay_of_a_first_order_lowpass(tau):
    parameters = first_order(tau)
    model.check_parameters(parameters)
    got = sweep.delay_ps(parameters, [(32, 32)])
    assert got == pytest.approx(first_order_delay_ps(tau), abs=0.5)


def test_delay_follows_the_filter_speed():
    # a filter twice as fast crosses at the first-order answer of half the time constant
    parameters = first_order(1.0e-9)
    slow = sweep.delay_ps(parameters, [(32, 32)])
    fast = sweep.delay_ps(parameters, [(32, 32)], scale={"w_i": 2.0, "w_q": 2.0})
    assert fast < slow
    assert fast == pytest.approx(first_order_delay_ps(0.5e-9), abs=0.5)


def test_a_faster_filter_parks_at_a_lower_fo_code():
    parameters = model.load_parameters(CASE)
    loop, count = sweep.acquire(parameters)
    faster = {name: 1.03 for name in model.RATES}
    loop_fast, _ = sweep.acquire(parameters, scale=faster)
    assert count <= 100
    assert loop_fast.codes()[0] < loop.codes()[0]


def test_parked_record_is_quiet_on_the_nominal_die():
    parameters = model.load_parameters(CASE)
    fo, q, _ = sweep.parked_record(parameters, 0, 0.0, 0.0, seed=1, transitions=2000)
    assert len(fo) >= 2000
    assert measure.code_wander(fo) <= 1


def test_memory_moves_the_lowpass_threshold_towards_the_last_decision():
    parameters = first_order(1e-9)
    parameters["comparators"]["memory_lp"] = 5e-3
    comparators = model.Comparators(parameters, noise=False)
    comparators.last_lp = True
    assert comparators.decide(-4e-3, 0.0, True)[0]
    comparators.last_lp = False
    assert not comparators.decide(4e-3, 0.0, True)[0]


@pytest.mark.parametrize("rows", [[0, 2, 1], [2, 1, 0], [1, 0, 2]])
def test_worst_wander_in_every_order(rows):
    assert sweep.worst_wander([{"wander_lsb": value} for value in rows]) == 2


def test_worst_wander_needs_records():
    with pytest.raises(sweep.ModelError):
        sweep.worst_wander([])


def test_drift_delay_picks_the_worst_sign():
    assert measure.worst_signed([-150.0, 120.0]) == -150.0
    assert measure.worst_signed([120.0, -150.0]) == -150.0


def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load_parameters(tmp_path / "parameters.json")


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(CASE.read_text()[:-200])
    with pytest.raises(model.ParameterError):
        model.load_parameters(path)


@pytest.mark.parametrize("damage", ["no_rates", "short_dac", "falling_dac", "text_lag", "nan_rate", "one_q"])
def test_damaged_parameters_fail(tmp_path, damage):
    data = json.loads(CASE.read_text())
    if damage == "no_rates":
        del data["rates"]
    elif damage == "short_dac":
        data["dac_current"] = data["dac_current"][:40]
    elif damage == "falling_dac":
        data["dac_current"][10] = data["dac_current"][9] * 0.5
    elif damage == "text_lag":
        data["comparators"]["lag_lp"] = "fast"
    elif damage == "nan_rate":
        data["rates"][3]["w_12"] = float("nan")
    elif damage == "one_q":
        for entry in data["rates"]:
            entry["q"] = 16
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError):
        model.Filter(model.load_parameters(path))


def test_offset_grid_holds_each_sign_and_both():
    grid = sweep.offset_grid(1e-3, 2e-3)
    assert len(grid) == 9
    assert (3e-3, 0.0) in grid and (0.0, -6e-3) in grid and (-3e-3, 6e-3) in grid
    assert np.isclose(max(abs(lp) for lp, _ in grid), 3e-3)
