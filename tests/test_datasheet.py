import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from synthetic import VDD, ramp_wave

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/datasheet"

loader = importlib.util.spec_from_file_location("datasheet", ROOT / "doc/datasheet.py")
datasheet = importlib.util.module_from_spec(loader)
loader.loader.exec_module(datasheet)


def row(name="delay", unit="ps", minimum=None, maximum=None, stretch=False):
    return datasheet.Row(name=name, bench="loop", minimum=minimum, maximum=maximum, unit=unit,
                         about="", stretch=stretch, attempts=[])


def figures(*values):
    return [datasheet.Figure("tt", f"sample {index + 1}", value) for index, value in enumerate(values)]


# margins

def test_margin_with_min_max_or_both():
    assert datasheet.margin(22.11, minimum=18) == pytest.approx(4.11)
    assert datasheet.margin(-42.5, maximum=-34) == pytest.approx(8.5)
    assert datasheet.margin(-37.8, minimum=-100, maximum=100) == pytest.approx(62.2)
    assert datasheet.margin(80.0, minimum=-100, maximum=100) == pytest.approx(20.0)
    assert datasheet.margin(16.0, minimum=18) == pytest.approx(-2.0)
    assert datasheet.margin(-120.0, minimum=-100, maximum=100) == pytest.approx(-20.0)
    assert datasheet.margin(2.5) is None


def test_row_margin_picks_the_nearest_limit_in_both_orders():
    limited = row(minimum=-200, maximum=200)
    distance, worst = datasheet.row_margin(limited, figures(-54.0, 170.0))
    assert distance == pytest.approx(30.0) and worst.value == 170.0
    distance, worst = datasheet.row_margin(limited, figures(170.0, -54.0))
    assert distance == pytest.approx(30.0) and worst.value == 170.0
    distance, worst = datasheet.row_margin(row(maximum=5), figures(4.6, 1.4))
    assert distance == pytest.approx(0.4) and worst.value == 4.6
    assert datasheet.row_margin(row(), figures(2.5)) is None


def test_status_of_met_unmet_stretch_and_missing_rows():
    limited = row(minimum=50)
    assert datasheet.row_status(limited, figures(51.2, 50.3), None) == "met"
    assert datasheet.row_status(limited, figures(51.2, 39.4), None) == "unmet"
    assert datasheet.row_status(row(maximum=0.8, stretch=True), figures(0.9), None) == "unmet (stretch)"
    assert datasheet.row_status(row(), figures(4.1), None) == "measured"
    assert datasheet.row_status(limited, [], "the model is not built yet") == "no figure"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.row_status(limited, [], None)


# sources

def write_config(folder, text):
    (folder / "limits.toml").write_text('[[corner]]\nname = "tt"\nvdd = 1.2\ntemp = 27\n')
    path = folder / "design.toml"
    path.write_text('include = "limits.toml"\n' + text)
    return datasheet.load_config(path, folder)


CONFIG = '''
[library]
cells = ["bias", "gm", "integ", "comp_lp"]
[[cell]]
name = "integ"
layout = "build/gds/integ.gds"
[[bench]]
name = "loop"
cell = ["bias", "gm", "integ"]
[[bench]]
name = "comparators"
cell = ["bias", "comp_lp"]
[[bench]]
name = "idd"
deck = "benches/idd.sp"
[[bench]]
name = "one"
cell = "integ"
'''


def test_source_from_the_bench_cells(tmp_path):
    config = write_config(tmp_path, CONFIG)
    assert [corner["name"] for corner in config["corner"]] == ["tt"]
    assert datasheet.bench_source("loop", config) == "extracted layout"
    assert datasheet.bench_source("comparators", config) == "schematic"
    assert datasheet.bench_source("one", config) == "extracted layout"
    # a deck lists no cells and takes the whole library, integ with it
    assert datasheet.bench_source("idd", config) == "extracted layout"
    assert datasheet.bench_source("model", config) == "model"
    assert datasheet.bench_source("logic", config) == "RTL"
    assert datasheet.bench_source("flow", config) == "flow"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_source("settled", config)


def test_source_without_a_drawn_cell(tmp_path):
    config = write_config(tmp_path, CONFIG.replace('layout = "build/gds/integ.gds"\n', ""))
    assert datasheet.bench_source("loop", config) == "schematic"
    assert datasheet.bench_source("idd", config) == "schematic"


def test_library_layout_marks_every_cell(tmp_path):
    config = write_config(tmp_path, '[library]\ncells = ["integ"]\nlayout = "build/gds/{cell}.gds"\n'
                                    '[[bench]]\nname = "integ_cmfb"\ncell = "integ"\n')
    assert datasheet.bench_source("integ_cmfb", config) == "extracted layout"


# values

ROWS = {"delay_typical": row("delay_typical", "ps"), "delay_corners": row("delay_corners", "ps"),
        "settle_corners": row("settle_corners", "transitions"), "offset_lp": row("offset_lp", "mV")}
CORNERS = ["tt", "ss_hot"]


def test_values_by_corner_and_qualifier(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "delay_typical,tt,-37.8366,ps,schematic\n"
                    "delay_corners,ss_hot sample 2,15.234,ps,schematic\n"
                    "settle_corners,tt start_lsb=-8,34.0,transitions,schematic\n"
                    'offset_lp,"tt, sigma of 30 samples",2.4855,mV,schematic\n')
    values = datasheet.read_values(path, ROWS, CORNERS)
    assert values["delay_typical"] == [datasheet.Figure("tt", "", -37.8366)]
    assert values["delay_corners"] == [datasheet.Figure("ss_hot", "sample 2", 15.234)]
    assert values["settle_corners"] == [datasheet.Figure("tt", "start_lsb=-8", 34.0)]
    assert values["offset_lp"] == [datasheet.Figure("tt", "sigma of 30 samples", 2.4855)]
    assert datasheet.run_folder("tt start_lsb=-8") == "tt_start_lsb_-8"
    assert datasheet.run_folder("ss_hot sample 2") == "ss_hot_sample_2"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no values file"):
        datasheet.read_values(tmp_path / "values.csv", ROWS, CORNERS)


def test_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="fields"):
        datasheet.read_values(CASES / "values_garbled.csv", ROWS, CORNERS)
    header = "row,where,value,unit,netlist\n"
    for body in ("delay_typical,tt,abc,ps,schematic\n",
                 "delay_typical,tt,nan,ps,schematic\n",
                 "delay_typical,tt,-37.8,ns,schematic\n",
                 "delay_typical,ff_hot,-37.8,ps,schematic\n",
                 "unknown_row,tt,1.0,ps,schematic\n"):
        path = tmp_path / "values.csv"
        path.write_text(header + body)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.read_values(path, ROWS, CORNERS)
    path.write_text("row,where,value,unit\ndelay_typical,tt,-37.8,ps\n")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_values(path, ROWS, CORNERS)


def test_pending_reason_by_row_then_part(tmp_path):
    path = tmp_path / "pending"
    path.write_text("riofil:spec:model_agreement   the model is not built yet\n"
                    "model                         Python loop model and its bench\n")
    pending = datasheet.read_pending(path)
    assert datasheet.pending_reason(pending, "riofil", "spec", "model_agreement", "model") \
        == "the model is not built yet"
    assert datasheet.pending_reason(pending, "riofil", "spec", "model_sigma_lp", "model") \
        == "Python loop model and its bench"
    assert datasheet.pending_reason(pending, "riofil", "spec", "hd3", "settled") is None
    path.write_text("lonely_key\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_pending(path)


def test_goal_value_and_missing_figure():
    figures = {"spec.model_sigma_lp": 3.0, "spec.offset_lp": 2.5}
    assert datasheet.evaluate("spec.model_sigma_lp - spec.offset_lp", figures) == pytest.approx(0.5)
    assert datasheet.evaluate("spec.offset_lp - spec.model_sigma_lp", figures) == pytest.approx(-0.5)
    with pytest.raises(datasheet.MissingInput):
        datasheet.evaluate("spec.model_sigma_bp - spec.offset_bp", figures)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.evaluate("__import__('os')", figures)


# plot inputs

def test_wander_table_and_its_plot():
    records = datasheet.read_wander(CASES / "wander.csv")
    assert records.shape == (18, 4)
    assert records[:, 3].max() == 3
    png = datasheet.plot_wander({"tt": records, "ff_cold": records})
    assert png.startswith(b"\x89PNG") and len(png) < datasheet.PLOT_BYTES


def test_garbled_or_missing_wander_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_wander(CASES / "wander_garbled.csv")
    with pytest.raises(datasheet.MissingInput):
        datasheet.read_wander(tmp_path / "wander.csv")
    path = tmp_path / "wander.csv"
    path.write_text("lp_offset_mv,bp_offset_mv,phase,wander_lsb\n1,2,0,1.5\n")
    with pytest.raises(datasheet.DatasheetError, match="whole"):
        datasheet.read_wander(path)
    path.write_text("bp_offset_mv,lp_offset_mv,phase,wander_lsb\n1,2,0,1\n")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_wander(path)
    path.write_text("lp_offset_mv,bp_offset_mv,phase,wander_lsb,q_wander_lsb\n1,2,0,1\n")
    with pytest.raises(datasheet.DatasheetError, match="fields"):
        datasheet.read_wander(path)


def test_wander_columns_after_the_four_are_left(tmp_path):
    path = tmp_path / "wander.csv"
    path.write_text("lp_offset_mv,bp_offset_mv,phase,wander_lsb,q_wander_lsb,fo_code\n"
                    "-7.5,0.0,3,1,2,29\n7.5,12.3,5,0,1,30\n")
    assert datasheet.read_wander(path).tolist() == [[-7.5, 0.0, 3.0, 1.0], [7.5, 12.3, 5.0, 0.0]]


def test_response_and_its_attenuation(tmp_path):
    frequency = np.logspace(3, 9, 241)
    # one pole at 100 MHz: 20*log10(sqrt(1 + 2.5**2)) = 8.6 dB down at 250 MHz
    gain = 0.165 / np.sqrt(1 + (frequency / 100e6) ** 2)
    path = tmp_path / "response.dat"
    path.write_text("frequency gain\n" + "".join(f"{f:.12e} {g:.12e}\n" for f, g in zip(frequency, gain)))
    read = datasheet.read_response(path)
    assert datasheet.attenuation_db(*read) == pytest.approx(8.6, abs=0.05)
    path.write_text("frequency gain\n1e3 0.1\n1e4 abc\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_response(path)
    with pytest.raises(datasheet.MissingInput):
        datasheet.read_response(tmp_path / "none.dat")


def test_code_track_counts_transitions_and_samples_at_the_strobe():
    time = np.arange(0.0, 100e-9, 0.01e-9)
    strobe_edges = []
    for bit in range(10):
        strobe_edges += [(bit * 10e-9 + 3.33e-9, 1), (bit * 10e-9 + 8.33e-9, -1)]
    data_edges = [(bit * 10e-9, 1 if bit % 2 else -1) for bit in range(1, 10)]
    # fo steps 32 to 33 at the falling strobe edge of bit 4
    fo_code = np.where(time < 48.33e-9, 32, 33)
    table = {"time": time, "threshold": VDD / 2,
             "v(strobe)": ramp_wave(time, strobe_edges, 0.0, VDD, 0.05e-9),
             "v(data)": ramp_wave(time, data_edges, 0.0, VDD, 0.15e-9),
             "v(rstn)": ramp_wave(time, [(5e-9, 1)], 0.0, VDD, 0.1e-9),
             "v(settled)": ramp_wave(time, [(75e-9, 1)], 0.0, VDD, 0.1e-9)}
    for bit in range(6):
        table[f"v(fo{bit})"] = VDD * ((fo_code >> bit) & 1)
        table[f"v(q{bit})"] = np.full(time.shape, VDD * ((30 >> bit) & 1))
    track = datasheet.code_track(table, "v(rstn)", "v(settled)")
    assert list(track["transitions"]) == [1, 2, 3, 4, 5, 6, 7]
    assert list(track["fo"]) == [32, 32, 32, 32, 33, 33, 33]
    assert set(track["q"]) == {30}
    assert track["end"] == 7
    with pytest.raises(datasheet.DatasheetError):
        datasheet.code_track(table, "v(settled)", "v(rstn)")


# the generator

def fake_run(folder, with_values=True):
    for name in ("riofil", "integ"):
        spec = folder / name / "spec"
        spec.mkdir(parents=True)
        if with_values:
            (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
        (folder / name / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": {},
                                                               "checks": {}}))


def test_missing_values_file_fails_the_generator(tmp_path):
    fake_run(tmp_path, with_values=False)
    output = tmp_path / "sheet.rst"
    assert datasheet.main([str(tmp_path), "--run", "test", "--output", str(output)]) == 1
    assert not output.exists()


def test_run_option_is_required(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.main([str(tmp_path)])


def test_missing_model_run_fails_unless_allowed(tmp_path):
    fake_run(tmp_path)
    with pytest.raises(datasheet.MissingInput):
        datasheet.Datasheet(tmp_path, "test", allow_missing=False).wander_part()
    sheet = datasheet.Datasheet(tmp_path, "test", allow_missing=True)
    assert sheet.wander_part() is None
    assert sheet.missing == ["model wander: no model run"]


def test_escape_keeps_run_names_plain():
    assert datasheet.escape("tt_start_lsb_-8") == "tt_start_lsb\\_-8"
    assert datasheet.escape("a*b | `c`") == "a\\*b \\| \\`c\\`"
    assert datasheet.escape("start_lsb") == "start_lsb"


def test_logic_power_from_the_flow_log(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt/command.log").write_text("reports read: x\npower_slow_uw = 4061.2\npower_fast_uw = 6220.0\n")
    assert datasheet.logic_power(tmp_path) == pytest.approx((4.0612, 6.22))


def test_logic_power_missing_or_garbled(tmp_path):
    with pytest.raises(datasheet.MissingInput):
        datasheet.logic_power(tmp_path)
    for corner in ("tt", "ss"):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text("power_slow_uw = 1\npower_fast_uw = 2\n")
    with pytest.raises(datasheet.MissingInput):
        datasheet.logic_power(tmp_path)
    (tmp_path / "ss/command.log").unlink()
    (tmp_path / "tt/command.log").write_text("power_slow_uw = 4061.2\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.logic_power(tmp_path)
    (tmp_path / "tt/command.log").write_text("power_slow_uw = 4061.2\npower_fast_uw = 6,220\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.logic_power(tmp_path)
