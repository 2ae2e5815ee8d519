import numpy as np
import pytest

from riofil.spectrum import SpectrumError, harmonic_dbc


def record(third_dbc, second_dbc=-80.0, frequency=10e6, step=0.2e-9, length=1.2e-6):
    time = np.arange(0, length, step)
    phase = 2 * np.pi * frequency * time
    third = 10 ** (third_dbc / 20)
    second = 10 ** (second_dbc / 20)
    return time, 0.15 * (np.sin(phase) + third * np.sin(3 * phase + 0.4) + second * np.sin(2 * phase))


def test_third_harmonic_known_answer():
    time, value = record(-40.0)
    assert harmonic_dbc(time, value, 10e6, 3, periods=10) == pytest.approx(-40.0, abs=0.2)


def test_second_and_third_told_apart():
    time, value = record(third_dbc=-60.0, second_dbc=-35.0)
    assert harmonic_dbc(time, value, 10e6, 3, periods=10) == pytest.approx(-60.0, abs=0.5)
    assert harmonic_dbc(time, value, 10e6, 2, periods=10) == pytest.approx(-35.0, abs=0.2)


def test_short_record_fails():
    time, value = record(-40.0, length=50e-9)
    with pytest.raises(SpectrumError):
        harmonic_dbc(time, value, 10e6, 3, periods=10)


def test_garbled_record_fails():
    with pytest.raises(SpectrumError):
        harmonic_dbc([0.0, 1.0], [0.0], 10e6)
