import math
import shutil
import subprocess

import numpy as np
import pytest

from riofil import loopgain
from riofil.loopgain import LoopGainError

# two-stage loop, the break between the return node y and the driven node x
G1, G2 = 1e-3, 1e-3
RA, CA = 10e3, 0.015e-12
RX, CX = 10e3, 1e-12
RY, CY = 20e3, 0.5e-12


def run_loop(folder, negative_conductance=0.0):
    """Simulate the loop with its break and return the measured frequency and return ratio.

    x carries a finite load (RX, CX) and y a finite source impedance (RY, CY),
    so neither side of the break is ideal. negative_conductance on y turns the
    loop through y into one whose gain starts at -180 deg.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = f"""loop gain known answer
rx x 0 {RX}
cx x 0 {CX}
g1 a 0 x 0 {G1}
ra a 0 {RA}
ca a 0 {CA}
g2 0 y a 0 {G2}
ry y 0 {RY}
cy y 0 {CY}
gneg 0 y y 0 {negative_conductance}
{loopgain.injection("y", "x")}
.control
set num_threads=1
op
{loopgain.control("known", "y", "x", "dec 100 1k 100g")}
.endc
.end
"""
    (folder / "known.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return loopgain.measured("known", folder)


def two_pole_margin(gain, first, second):
    """Crossover and margin of gain / ((1 + s first)(1 + s second)), in closed form."""
    a, b = first ** 2, second ** 2
    square = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain ** 2))) / (2 * a * b)
    omega = math.sqrt(square)
    return 180 - math.degrees(math.atan(omega * first) + math.atan(omega * second)), omega / (2 * math.pi)


def right_half_plane_margin(gain, stable, unstable):
    """Crossover and margin of -gain / ((1 + s stable)(1 - s unstable)), read against -180 deg."""
    a, b = stable ** 2, unstable ** 2
    square = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain ** 2))) / (2 * a * b)
    omega = math.sqrt(square)
    return math.degrees(math.atan(omega * unstable) - math.atan(omega * stable)), omega / (2 * math.pi)


# double injection against the loop's known return ratio

def test_double_injection_known_loop(tmp_path):
    frequency, loop = run_loop(tmp_path)
    node = 1 / RX + 1 / RY
    gain = G1 * G2 * RA / node
    expected, crossover = two_pole_margin(gain, RA * CA, (CX + CY) / node)

    exact = gain / ((1 + 2j * np.pi * frequency * RA * CA) * (1 + 2j * np.pi * frequency * (CX + CY) / node))
    assert np.max(np.abs(loop / exact - 1)) < 1e-4
    margin, measured_crossover, dc_gain = loopgain.phase_margin(frequency, loop)
    assert margin == pytest.approx(expected, abs=0.2)
    assert measured_crossover == pytest.approx(crossover, rel=0.01)
    assert dc_gain == pytest.approx(gain, rel=1e-3)
    assert 40 < expected < 70


def test_voltage_ratio_alone_misses_the_known_loop(tmp_path):
    # The voltage injection alone reads T + Zy/Zx: three times the DC gain,
    # and Cx/Cy at high frequency, so it never crosses unity.
    run_loop(tmp_path)
    table = loopgain.read_table(tmp_path / "known_voltage.dat")
    returned, driven = table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]
    voltage = -returned / driven
    assert voltage[0].real == pytest.approx(G1 * G2 * RA * RY + RY / RX, rel=1e-3)
    assert abs(voltage[-1]) == pytest.approx(CX / CY, rel=0.01)
    with pytest.raises(LoopGainError):
        loopgain.phase_margin(table[:, 0], voltage)


def test_double_injection_positive_feedback_loop(tmp_path):
    negative = 3 * (1 / RX + 1 / RY)
    frequency, loop = run_loop(tmp_path, negative)
    node = negative - 1 / RX - 1 / RY
    gain = G1 * G2 * RA / node
    expected, crossover = right_half_plane_margin(gain, RA * CA, (CX + CY) / node)

    margin, measured_crossover, dc_gain = loopgain.phase_margin(frequency, loop)
    assert dc_gain == pytest.approx(-gain, rel=1e-3)
    assert margin == pytest.approx(expected, abs=0.2)
    assert measured_crossover == pytest.approx(crossover, rel=0.01)


def test_return_ratio_of_ideal_break():
    # an ideal break (no load on x, no impedance on y) leaves the voltage ratio
    # and an infinite current ratio
    assert loopgain.return_ratio(4.0, 1e12) == pytest.approx(4.0, rel=1e-9)
    assert loopgain.return_ratio(-3.0, -1e12) == pytest.approx(-3.0, rel=1e-9)


# phase margin on analytic loops

def analytic(gain, poles, frequency):
    s = 2j * np.pi * frequency
    loop = gain * np.ones_like(s)
    for pole in poles:
        loop = loop / (1 + s / (2 * np.pi * pole))
    return loop


def test_margin_two_poles():
    frequency = np.logspace(3, 11, 2001)
    loop = analytic(100.0, [1e6, 100e6], frequency)
    expected, crossover = two_pole_margin(100.0, 1 / (2 * np.pi * 1e6), 1 / (2 * np.pi * 100e6))
    margin, measured, dc_gain = loopgain.phase_margin(frequency, loop)
    assert margin == pytest.approx(expected, abs=0.1)
    assert measured == pytest.approx(crossover, rel=0.005)
    assert dc_gain == pytest.approx(100.0)


def test_margin_reads_the_last_crossing_in_both_orders():
    frequency = np.logspace(3, 11, 4001)
    # a dip below unity and back, then the final crossing
    dip = analytic(3.0, [1e6], frequency) * (1 + 2j * np.pi * frequency / 20e6) ** 2 / (
        1 + 2j * np.pi * frequency / 2e9) ** 2
    margin, crossover, _ = loopgain.phase_margin(frequency, dip)
    assert crossover > 1e9
    late = analytic(3.0, [1e6, 300e6], frequency)
    early_margin, early_crossover, _ = loopgain.phase_margin(frequency, late)
    assert early_crossover < 10e6
    assert margin != pytest.approx(early_margin, abs=1)


def test_margin_without_crossover():
    frequency = np.logspace(3, 11, 2001)
    loop = analytic(0.5, [1e6, 10e6], frequency)
    margin, crossover, dc_gain = loopgain.phase_margin(frequency, loop)
    assert crossover is None
    closest = np.min(np.abs(1 + loop))
    assert margin == pytest.approx(math.degrees(2 * math.asin(closest / 2)))
    assert dc_gain == pytest.approx(0.5)


def test_margin_sign_of_a_positive_loop():
    frequency = np.logspace(3, 11, 2001)
    s = 2j * np.pi * frequency
    stable, unstable = 1 / (2 * np.pi * 500e6), 1 / (2 * np.pi * 10e6)
    loop = -4.0 / ((1 + s * stable) * (1 - s * unstable))
    expected, _ = right_half_plane_margin(4.0, stable, unstable)
    margin, _, dc_gain = loopgain.phase_margin(frequency, loop)
    assert dc_gain == pytest.approx(-4.0)
    assert margin == pytest.approx(expected, abs=0.1)
    # the same magnitudes with negative feedback give another margin
    assert loopgain.phase_margin(frequency, -loop)[0] != pytest.approx(expected, abs=5)


# missing and garbled data

def write_table(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def good_rows(count=120):
    frequency = np.logspace(0, 10, count)
    return [[f, 1.0, 0.0, 0.5, 0.1] for f in frequency]


def test_measured_missing_file(tmp_path):
    write_table(tmp_path / "loop_voltage.dat", good_rows())
    with pytest.raises(LoopGainError, match="missing"):
        loopgain.measured("loop", tmp_path)


def test_measured_garbled_line(tmp_path):
    write_table(tmp_path / "loop_voltage.dat", good_rows())
    text = (tmp_path / "loop_voltage.dat").read_text().splitlines()
    text[50] = "1.0e6 nan? 0 0"
    (tmp_path / "loop_current.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(LoopGainError):
        loopgain.measured("loop", tmp_path)


@pytest.mark.parametrize("change", ["columns", "short", "nan", "frequency", "zero"])
def test_measured_bad_tables(tmp_path, change):
    voltage, current = good_rows(), good_rows()
    if change == "columns":
        current = [row[:3] for row in current]
    elif change == "short":
        voltage, current = voltage[:20], current[:20]
    elif change == "nan":
        current[10][2] = float("nan")
    elif change == "frequency":
        current = [[row[0] * 1.01] + row[1:] for row in current]
    else:
        current = [row[:3] + [0.0, 0.0] for row in current]
    write_table(tmp_path / "loop_voltage.dat", voltage)
    write_table(tmp_path / "loop_current.dat", current)
    with pytest.raises(LoopGainError):
        loopgain.measured("loop", tmp_path)


def test_margin_refuses_bad_loops():
    frequency = np.logspace(3, 11, 201)
    with pytest.raises(LoopGainError):
        loopgain.phase_margin(frequency, 1j * analytic(10.0, [1e6], frequency))
    with pytest.raises(LoopGainError):
        loopgain.phase_margin(frequency, analytic(10.0, [1e12], frequency))
    with pytest.raises(LoopGainError):
        loopgain.phase_margin(frequency, -analytic(0.5, [1e6], frequency))
    with pytest.raises(LoopGainError):
        loopgain.phase_margin(frequency[:-1], analytic(10.0, [1e6], frequency))
    loop = analytic(10.0, [1e6], frequency)
    loop[5] = np.nan
    with pytest.raises(LoopGainError):
        loopgain.phase_margin(frequency, loop)
