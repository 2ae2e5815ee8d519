"""Harmonic distortion of a sine record."""

import numpy as np


class SpectrumError(RuntimeError):
    pass


def harmonic_dbc(time, value, frequency, harmonic=3, periods=None, points=4096):
    """Level of a harmonic against the fundamental, in dBc.

    The record's last whole number of periods is resampled uniformly, so
    every harmonic falls on an FFT bin and no window is needed.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 16 or time.shape != value.shape:
        raise SpectrumError("the record is too short or its arrays differ in length")
    period = 1.0 / frequency
    available = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    periods = available if periods is None else periods
    if periods < 1 or periods > available:
        raise SpectrumError(f"record holds {available} periods, {periods} asked")
    start = time[-1] - periods * period
    grid = start + np.arange(points) * (periods * period / points)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, value)))
    if harmonic * periods >= spectrum.size:
        raise SpectrumError("too few points for that harmonic")
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise SpectrumError("no fundamental in the record")
    return 20 * np.log10(max(spectrum[harmonic * periods], 1e-30) / fundamental)
