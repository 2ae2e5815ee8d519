"""Loop gain by double injection at a loop break, and its phase margin."""

import math
from pathlib import Path

import numpy as np

SWEEP = "dec 40 1 10g"


class LoopGainError(RuntimeError):
    pass


def injection(returned, driven, node="brk_node"):
    """Break elements between the return side and the driven side of a loop.

    The return side reaches the break node through a zero-volt ammeter, and the
    injection source sits between the break node and the driven side, so both
    keep their own load and the loop stays closed at DC.
    """
    return "\n".join([f"vbrk_sense {returned} {node} dc 0",
                      f"vbrk_inject {node} {driven} dc 0 ac 1",
                      f"ibrk_inject 0 {node} dc 0 ac 0"])


def control(name, returned, driven, sweep=SWEEP):
    """Two AC runs, a series voltage injection and then a shunt current injection."""
    return "\n".join([
        f"save v({returned}) v({driven}) vbrk_sense#branch vbrk_inject#branch",
        "set wr_singlescale",
        f"ac {sweep}",
        f"wrdata {name}_voltage.dat v({returned}) v({driven})",
        "alter vbrk_inject acmag = 0",
        "alter ibrk_inject acmag = 1",
        f"ac {sweep}",
        f"wrdata {name}_current.dat i(vbrk_sense) i(vbrk_inject)"])


def return_ratio(voltage_ratio, current_ratio):
    """Middlebrook's combination of the two injections.

    voltage_ratio is -v(return)/v(driven) under the voltage injection and
    current_ratio is -i(return)/i(driven) under the current injection, both
    currents taken in the direction of the loop's signal.
    """
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise LoopGainError(f"{path.name} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopGainError(f"{path.name} does not parse: {error}") from None
    if table.shape[1] != 5 or table.shape[0] < 100:
        raise LoopGainError(f"{path.name} holds {table.shape[0]} rows of {table.shape[1]} columns, "
                            "expected 100 or more of frequency and two complex values")
    if not np.all(np.isfinite(table)):
        raise LoopGainError(f"{path.name} holds values that are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise LoopGainError(f"{path.name} has frequencies that do not rise")
    return table


def measured(name, directory="."):
    """Frequency and loop gain from the two tables that control() writes."""
    voltage = read_table(Path(directory) / f"{name}_voltage.dat")
    current = read_table(Path(directory) / f"{name}_current.dat")
    if voltage.shape != current.shape or not np.allclose(voltage[:, 0], current[:, 0], rtol=1e-9):
        raise LoopGainError(f"{name}: the two injections were swept over different frequencies")

    returned, driven = voltage[:, 1] + 1j * voltage[:, 2], voltage[:, 3] + 1j * voltage[:, 4]
    return_current, driven_current = current[:, 1] + 1j * current[:, 2], current[:, 3] + 1j * current[:, 4]
    if np.any(driven == 0) or np.any(driven_current == 0):
        raise LoopGainError(f"{name}: the driven side took no signal")
    return voltage[:, 0], return_ratio(-returned / driven, -return_current / driven_current)


def phase_margin(frequency, loop):
    """Phase margin at the last unity crossing, phase taken continuously from DC.

    Returns the margin in degrees, the crossover frequency and the signed DC
    loop gain. A loop whose gain starts negative (at -180 deg) holds one
    right-half-plane pole inside the break, as X2's CM loop does through the
    positive CM loop of X1 and X2. It is stable when T encircles -1 once
    counterclockwise, that is when |T(0)| > 1 and the phase rises from -180,
    and its margin is read against -180 as usual.

    A loop that starts positive and stays below unity at every frequency (the
    output node, whose diode load holds its CM by itself) has no crossover.
    It gets the margin that a crossover at its closest approach to -1 would
    have, 2 asin(|1 + T|/2), and no crossover frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or frequency.size < 2:
        raise LoopGainError("frequency and loop gain must be two arrays of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise LoopGainError("the loop gain holds values that are not finite")

    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    reference = 0.0 if loop[0].real > 0 else -180.0
    phase -= 360 * round((phase[0] - reference) / 360)
    if abs(phase[0] - reference) > 45:
        raise LoopGainError(f"loop gain starts at {phase[0]:.0f} deg, neither 0 nor -180")
    if reference == 0.0 and magnitude.max() < 1:
        closest = float(np.min(np.abs(1 + loop)))
        return math.degrees(2 * math.asin(min(closest, 2.0) / 2)), None, float(magnitude[0])
    if magnitude[0] <= 1:
        raise LoopGainError(f"loop gain at DC is {magnitude[0]:.2f}, no crossover to measure")

    above = np.nonzero(magnitude > 1)[0][-1]
    if above + 1 >= len(frequency):
        raise LoopGainError("loop gain is still above 1 at the end of the sweep")
    low, high = magnitude[above], magnitude[above + 1]
    share = math.log(low) / (math.log(low) - math.log(high))
    crossover = frequency[above] * (frequency[above + 1] / frequency[above]) ** share
    crossing_phase = phase[above] + share * (phase[above + 1] - phase[above])
    return 180 + crossing_phase, crossover, float(np.sign(loop[0].real) * magnitude[0])
