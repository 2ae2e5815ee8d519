import shutil
from pathlib import Path

import numpy as np
import pytest

from riofil import loop_post, measure
from riofil.measure import MeasureError
from riofil.waveform import WaveformError
from synthetic import VDD, moving_waveforms, ramp_wave

CASES = Path(__file__).parent / "cases"


def write_move_run(folder, waves, fo_code=29, q_code=31, fo_before=None, give_up=None):
    time = waves["time"]
    high = np.full(time.shape, VDD)
    settle = ramp_wave(time, [(150e-9, 1)], 0.0, VDD, 0.1e-9)
    columns = {"v(outp)": waves["output"] / 2 + 0.45, "v(outn)": -waves["output"] / 2 + 0.45,
               "v(strobe)": waves["strobe"], "v(clk)": waves["strobe"], "v(data)": waves["data"],
               "v(vddd)": high, "v(vcm)": np.full(time.shape, 0.45),
               "v(rstn)": ramp_wave(time, [(85e-9, 1)], 0.0, VDD, 0.1e-9),
               "v(xdut.x1p)": np.full(time.shape, 0.45), "v(xdut.x1n)": np.full(time.shape, 0.45)}
    fo = np.full(time.shape, fo_code)
    if fo_before is not None:
        # another fo code until the given instant
        fo = np.where(time < fo_before[0], fo_before[1], fo)
    for bit in range(6):
        columns[f"v(fo{bit})"] = high * ((fo >> bit) & 1)
        columns[f"v(q{bit})"] = high * ((q_code >> bit) & 1)
    following = waves["following"]
    if give_up is not None:
        # the early move never parks again: following stays high to the end
        following = np.where(time > give_up, VDD, following)
    columns.update({"v(settled)": settle, "v(restarted)": np.zeros(time.shape),
                    "v(window)": waves["window"],
                    "v(done)": ramp_wave(time, [(time[-1] - 5e-9, 1)], 0.0, VDD, 0.1e-9),
                    "v(selectlate)": waves["selectlate"], "v(selectearly)": waves["selectearly"],
                    "v(following)": following})
    names = ["time", *columns]
    np.savetxt(folder / "loop.dat", np.column_stack([time, *columns.values()]),
               header=" ".join(names), comments="")
    (folder / "rusage.txt").write_text("Total analysis time (seconds) = 80.0\n")


def transitions(waves, start, end):
    data = np.asarray(waves["pattern"])
    boundaries = (20.0 + 10.0 * np.arange(data.size)) * 1e-9
    changed = np.flatnonzero(np.diff(data)) + 1
    return int(np.count_nonzero((boundaries[changed] > start) & (boundaries[changed] <= end)))


def test_strobe_moves_known_answer(tmp_path):
    waves = moving_waveforms(late_ps=30.0, early_ps=-60.0)
    late_span = waves["follow_spans"][0]
    # fo reaches its new code inside the late follow span
    change = late_span[0] + 0.5 * (late_span[1] - late_span[0])
    write_move_run(tmp_path, waves, fo_before=(change, 31))
    strobes = measure.rising_edges(waves["time"], waves["strobe"], VDD / 2)
    last_away = strobes[strobes < change][-1]
    figures = loop_post.figures(tmp_path, 100)
    assert figures["strobe_late_delay_ps"] == pytest.approx(30.0, abs=1.5)
    assert figures["strobe_early_delay_ps"] == pytest.approx(-60.0, abs=1.5)
    assert figures["strobe_follow_delay_ps"] == pytest.approx(-60.0, abs=1.5)
    assert figures["strobe_late_move_ps"] == pytest.approx(100.0, abs=1.0)
    assert figures["strobe_early_move_ps"] == pytest.approx(-100.0, abs=1.0)
    assert figures["strobe_late_follow_transitions"] == transitions(waves, late_span[0], last_away) > 0
    assert figures["strobe_early_follow_transitions"] == 0
    assert figures["strobe_late_fo_code"] == 29
    assert figures["strobe_early_q_code"] == 31
    assert figures["strobe_late_fo_wander_lsb"] == 0
    assert "delay_ps" not in figures


@pytest.mark.parametrize("late, early, worst", [(70.0, -20.0, 70.0), (-20.0, 70.0, 70.0),
                                                 (-70.0, 20.0, -70.0), (20.0, -70.0, -70.0)])
def test_strobe_follow_takes_the_worse_move_with_its_sign(tmp_path, late, early, worst):
    write_move_run(tmp_path, moving_waveforms(late_ps=late, early_ps=early))
    figures = loop_post.figures(tmp_path, 100)
    assert figures["strobe_follow_delay_ps"] == pytest.approx(worst, abs=1.5)


def test_strobe_moved_other_than_asked_fails(tmp_path):
    write_move_run(tmp_path, moving_waveforms(late_ps=0.0, early_ps=0.0, move_ps=50.0))
    with pytest.raises(MeasureError, match="moved"):
        loop_post.figures(tmp_path, 100)


def test_move_that_never_parks_again_fails(tmp_path):
    waves = moving_waveforms(late_ps=0.0, early_ps=0.0)
    write_move_run(tmp_path, waves, give_up=waves["follow_spans"][1][0])
    with pytest.raises(MeasureError, match="never parked again after the early move"):
        loop_post.figures(tmp_path, 100)


def test_move_run_read_without_its_move_fails(tmp_path):
    write_move_run(tmp_path, moving_waveforms(late_ps=0.0, early_ps=0.0))
    with pytest.raises(MeasureError, match="without a move"):
        loop_post.figures(tmp_path)


def test_garbled_move_run_fails(tmp_path):
    shutil.copytree(CASES / "strobe_move_garbled", tmp_path, dirs_exist_ok=True)
    with pytest.raises(WaveformError):
        loop_post.figures(tmp_path, 100)


def test_high_spans_keeps_an_open_end():
    time = np.linspace(0.0, 10.0, 1001)
    flag = ramp_wave(time, [(2.0, 1), (4.0, -1), (7.0, 1)], 0.0, 1.0, 0.1)
    spans = measure.high_spans(time, flag, 0.5)
    assert len(spans) == 2
    assert spans[0] == pytest.approx((2.0, 4.0), abs=0.02)
    assert spans[1][0] == pytest.approx(7.0, abs=0.02)
    assert spans[1][1] is None


def test_strobe_phase_known_answer_and_empty():
    rises = (20.0 + 10.0 * np.arange(5) + 3.405) * 1e-9
    assert measure.strobe_phase_ps(rises) == pytest.approx(3405.0, abs=0.01)
    with pytest.raises(MeasureError):
        measure.strobe_phase_ps([])
