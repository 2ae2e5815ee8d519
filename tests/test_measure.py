import numpy as np
import pytest

from riofil import measure
from riofil.waveform import WaveformError, read_table
from synthetic import VDD, loop_waveforms


def delay_of(waves):
    span = measure.window_span(waves["time"], waves["window"], VDD / 2)
    return measure.settled_delay(waves["time"], waves["output"], waves["strobe"], VDD / 2, span)


def test_delay_known_answer():
    result = delay_of(loop_waveforms(rise_ps=40.0, fall_ps=20.0))
    assert result["rise_ps"] == pytest.approx(40.0, abs=1.0)
    assert result["fall_ps"] == pytest.approx(20.0, abs=1.0)
    assert result["delay_ps"] == pytest.approx(30.0, abs=1.0)
    assert result["crossings"] == 64


def test_delay_sign_and_edges():
    early = delay_of(loop_waveforms(rise_ps=-70.0, fall_ps=-10.0))
    assert early["delay_ps"] == pytest.approx(-40.0, abs=1.0)
    assert early["rise_ps"] == pytest.approx(-70.0, abs=1.0)
    assert early["fall_ps"] == pytest.approx(-10.0, abs=1.0)


def test_delay_needs_whole_periods():
    waves = loop_waveforms(rise_ps=0.0, fall_ps=0.0, window_bits=100)
    with pytest.raises(measure.MeasureError):
        delay_of(waves)


def test_crossings_hysteresis_ignores_glitch():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where(time < 5e-9, -0.1, 0.1)
    value[200:203] = 0.002
    times, directions = measure.crossings(time, value, 0.0, 0.01)
    assert list(directions) == [1]
    assert times[0] == pytest.approx(5e-9, abs=0.02e-9)


def code_bits(codes):
    return [np.array([(code >> bit) & 1 for code in codes], dtype=float) * VDD for bit in range(6)]


def settle_case(fo_final, q_final):
    time = np.arange(0, 100) * 1e-9
    fo = np.where(time < 20e-9, 30, np.where(time < 60e-9, 38, fo_final))
    q = np.where(time < 20e-9, 33, np.where(time < 60e-9, 41, q_final))
    data = np.where((np.arange(100) // 5) % 2 == 0, 0.0, VDD)
    fo_code = measure.decode_code(code_bits(fo), VDD / 2)
    q_code = measure.decode_code(code_bits(q), VDD / 2)
    return measure.settle_transitions(time, data, VDD / 2, 20e-9, 80e-9, fo_code, q_code)


def test_settle_counts_transitions_between_preset_and_park():
    result = settle_case(31, 33)
    assert result["transitions"] == 12
    assert result["settle_transitions"] == 12
    assert result["fo_error_lsb"] == 1
    assert result["q_error_lsb"] == 0


@pytest.mark.parametrize("fo_final,q_final", [(33, 33), (30, 36)])
def test_settle_wrong_park_fails_for_either_code(fo_final, q_final):
    result = settle_case(fo_final, q_final)
    assert result["settle_transitions"] == measure.WRONG_PARK


def test_code_wander_both_orders():
    assert measure.code_wander([30, 31, 32, 31]) == 2
    assert measure.code_wander([32, 31, 30, 31]) == 2
    assert measure.code_wander([31]) == 0
    with pytest.raises(measure.MeasureError):
        measure.code_wander([])


def test_decode_code_lsb_first():
    codes = measure.decode_code(code_bits([1, 32, 45]), VDD / 2)
    assert list(codes) == [1, 32, 45]


def test_missing_waveform_file(tmp_path):
    with pytest.raises(WaveformError, match="no such"):
        read_table(tmp_path / "absent.dat")


def test_garbled_waveform_file(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("time v(out)\n0 0.1\n1e-9 abc\n2e-9 0.3\n")
    with pytest.raises(WaveformError):
        read_table(path)


def test_missing_column(tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text("time v(out)\n0 0.1\n1e-9 0.2\n2e-9 0.3\n")
    with pytest.raises(WaveformError, match="missing"):
        read_table(path, required=["v(strobe)"])


def test_worst_signed_in_both_orders():
    assert measure.worst_signed([-150.0, 90.0]) == -150.0
    assert measure.worst_signed([90.0, -150.0]) == -150.0
    assert measure.worst_signed([12.0, -3.0]) == 12.0
    with pytest.raises(measure.MeasureError):
        measure.worst_signed([])


def test_pattern_split_known_answer():
    result = delay_of(loop_waveforms(rise_ps=10.0, fall_ps=10.0, single_ps=60.0))
    assert result["single_run_ps"] == pytest.approx(70.0, abs=1.5)
    assert result["long_run_ps"] == pytest.approx(10.0, abs=1.5)
    swapped = delay_of(loop_waveforms(rise_ps=10.0, fall_ps=10.0, single_ps=-60.0))
    assert swapped["single_run_ps"] == pytest.approx(-50.0, abs=1.5)
    assert swapped["long_run_ps"] == pytest.approx(10.0, abs=1.5)


def test_codes_at_skip_a_decode_between_bit_edges():
    time = np.linspace(0.0, 10.0, 1001)
    codes = np.where(time < 5.0, 31, 32)
    codes[500] = 63
    instants = [2.0, 4.0, 6.0, 8.0]
    assert list(measure.codes_at(time, codes, instants)) == [31, 31, 32, 32]
    assert measure.code_wander(measure.codes_at(time, codes, instants)) == 1
    assert measure.code_wander(codes) == 32


def test_codes_at_needs_instants_inside_the_record():
    time = np.linspace(1.0, 10.0, 91)
    codes = np.full(time.shape, 7)
    with pytest.raises(measure.MeasureError):
        measure.codes_at(time, codes, [])
    with pytest.raises(measure.MeasureError):
        measure.codes_at(time, codes, [0.5, 2.0])


def test_target_strobe_edges_at_the_targets():
    time = np.arange(0.0, 60e-9, 7e-12)
    strobe = measure.target_strobe(time, 3.33e-9)
    rises = measure.rising_edges(time, strobe, 0.5)
    assert rises.size == 6
    assert rises == pytest.approx(3.33e-9 + 10e-9 * np.arange(6), abs=1e-15)
    falls = measure.crossings(time, strobe, 0.5)[0][1::2]
    assert falls == pytest.approx(8.33e-9 + 10e-9 * np.arange(6), abs=1e-15)


def test_target_strobe_needs_a_period_and_a_high_time_inside_it():
    time = np.arange(0.0, 20e-9, 7e-12)
    for period, high in ((0.0, 5e-9), (10e-9, 12e-9), (10e-9, 0.0)):
        with pytest.raises(measure.MeasureError):
            measure.target_strobe(time, 3.33e-9, period, high)
    with pytest.raises(measure.MeasureError):
        measure.target_strobe([1e-9], 3.33e-9)


def test_signed_mean_known_answer_and_sign():
    time = np.linspace(0.0, 10e-9, 1001)
    value = 0.1 + 1e7 * time
    instants = np.array([2e-9, 5e-9])
    assert measure.signed_mean(time, value, instants, [1.0, 1.0]) == pytest.approx(0.135)
    assert measure.signed_mean(time, value, instants, [1.0, -1.0]) == pytest.approx(-0.015)
    assert measure.signed_mean(time, value, instants, [-1.0, 1.0]) == pytest.approx(0.015)


@pytest.mark.parametrize("case", ["short", "lengths", "no_instants", "signs", "outside"])
def test_signed_mean_garbled_input_fails(case):
    time = np.linspace(0.0, 10e-9, 11)
    value = np.zeros(11)
    instants, signs = np.array([2e-9]), np.array([1.0])
    if case == "short":
        time, value = time[:1], value[:1]
    elif case == "lengths":
        value = value[:5]
    elif case == "no_instants":
        instants, signs = np.array([]), np.array([])
    elif case == "signs":
        signs = np.array([1.0, -1.0])
    elif case == "outside":
        instants = np.array([12e-9])
    with pytest.raises(measure.MeasureError):
        measure.signed_mean(time, value, instants, signs)
