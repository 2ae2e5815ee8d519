import numpy as np
import pytest

from riofil import loop_post
from riofil.measure import MeasureError
from riofil.waveform import WaveformError
from synthetic import VDD, loop_waveforms, ramp_wave


def smooth_x1(time):
    return 0.12 * np.sin(2 * np.pi * 30e6 * time)


def write_run(folder, waves, fo_code=35, q_code=30, restart=False, x1=None, fo_bits=None):
    time = waves["time"]
    columns = {"v(outp)": waves["output"] / 2 + 0.45, "v(outn)": -waves["output"] / 2 + 0.45,
               "v(strobe)": waves["strobe"], "v(data)": waves["data"],
               "v(vddd)": np.full(time.shape, VDD), "v(vcm)": np.full(time.shape, 0.45),
               "v(clk)": waves["strobe"], "v(rstn)": ramp_wave(time, [(85e-9, 1)], 0.0, VDD, 0.1e-9),
               "v(xdut.x1p)": 0.45 + (smooth_x1(time) if x1 is None else x1) / 2,
               "v(xdut.x1n)": 0.45 - (smooth_x1(time) if x1 is None else x1) / 2}
    for bit in range(6):
        columns[f"v(fo{bit})"] = np.full(time.shape, VDD * ((fo_code >> bit) & 1))
        columns[f"v(q{bit})"] = np.full(time.shape, VDD * ((q_code >> bit) & 1))
    if fo_bits is not None:
        columns.update({f"v(fo{bit})": wave for bit, wave in enumerate(fo_bits)})
    settle = ramp_wave(time, [(150e-9, 1)], 0.0, VDD, 0.1e-9)
    done = ramp_wave(time, [(time[-1] - 5e-9, 1)], 0.0, VDD, 0.1e-9)
    columns["v(settled)"] = settle
    columns["v(restarted)"] = settle if restart else np.zeros(time.shape)
    columns["v(window)"] = np.zeros(time.shape) if restart else waves["window"]
    columns["v(done)"] = done
    columns["v(fopark)"] = settle
    columns["v(qpark)"] = settle
    for name in ("v(selectlate)", "v(selectearly)", "v(following)"):
        columns[name] = np.zeros(time.shape)
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    np.savetxt(folder / "loop.dat", table, header=" ".join(names), comments="")
    (folder / "rusage.txt").write_text("Total analysis time (seconds) = 12.5\n")


def test_figures_of_a_delay_run(tmp_path):
    waves = loop_waveforms(rise_ps=30.0, fall_ps=50.0, step_ns=0.02)
    write_run(tmp_path, waves)
    figures = loop_post.figures(tmp_path)
    assert figures["delay_ps"] == pytest.approx(40.0, abs=1.5)
    assert figures["settled_fo_code"] == 35
    assert figures["settled_q_code"] == 30
    assert figures["fo_code_wander_lsb"] == 0
    assert figures["cpu_s"] == 12.5
    assert figures["points"] == waves["time"].size
    assert "settle_transitions" not in figures
    assert figures["kick_x1_mv"] < 1.0


def test_wander_counts_codes_held_at_the_strobe(tmp_path):
    # fo hunts 31, 32, 31 inside the window, bit 5 switching 0.1 ns ahead of the rest
    waves = loop_waveforms(rise_ps=0.0, fall_ps=0.0, step_ns=0.02)
    time = waves["time"]
    up, down = (20 + 50 * 10 + 8.5) * 1e-9, (20 + 80 * 10 + 8.5) * 1e-9
    low_bits = ramp_wave(time, [(0.0, 1), (up, -1), (down, 1)], 0.0, VDD, 0.05e-9)
    top_bit = ramp_wave(time, [(up - 0.1e-9, 1), (down - 0.1e-9, -1)], 0.0, VDD, 0.05e-9)
    write_run(tmp_path, waves, fo_bits=[low_bits] * 5 + [top_bit])
    assert loop_post.figures(tmp_path)["fo_code_wander_lsb"] == 1


def test_kick_on_x1_is_found(tmp_path):
    waves = loop_waveforms(rise_ps=0.0, fall_ps=0.0, step_ns=0.02)
    time = waves["time"]
    edge = (20 + 40 * 10 + 3.33) * 1e-9 + 0.01e-9
    x1 = smooth_x1(time) + np.where(time >= edge, -0.006, 0.0)
    write_run(tmp_path, waves, x1=x1)
    assert loop_post.figures(tmp_path)["kick_x1_mv"] == pytest.approx(6.0, abs=0.5)


def test_acquisition_counts_from_reset_release(tmp_path):
    waves = loop_waveforms(rise_ps=0.0, fall_ps=0.0, step_ns=0.02)
    write_run(tmp_path, waves)
    figures = loop_post.figures(tmp_path)
    data = np.where(waves["data"] > VDD / 2, 1, 0)
    time = waves["time"]
    inside = (time > 85e-9) & (time <= 150e-9)
    expected = int(np.count_nonzero(np.diff(data)[inside[1:]]))
    assert figures["acquire_transitions"] == expected
    assert expected < int(np.count_nonzero(np.diff(data)[time[1:] <= 150e-9]))


def test_restart_run_reports_settling_not_delay(tmp_path):
    write_run(tmp_path, loop_waveforms(rise_ps=0.0, fall_ps=0.0, step_ns=0.02), restart=True)
    figures = loop_post.figures(tmp_path)
    assert "delay_ps" not in figures
    assert figures["fo_error_lsb"] == 0
    assert figures["settle_transitions"] == figures["transitions"] > 0


def test_missing_rusage_fails(tmp_path):
    write_run(tmp_path, loop_waveforms(rise_ps=0.0, fall_ps=0.0, step_ns=0.02))
    (tmp_path / "rusage.txt").write_text("nothing here\n")
    with pytest.raises(MeasureError):
        loop_post.figures(tmp_path)


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(WaveformError):
        loop_post.figures(tmp_path)
