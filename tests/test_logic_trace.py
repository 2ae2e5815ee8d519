import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/logic"


def load(name, path):
    # by path, because the trace writer's module name is also a standard library module's
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trace = load("riofil_model_trace", ROOT / "model/trace.py")
logic = load("riofil_logic_bench", ROOT / "benches/logic.py")


def known_log():
    log, expected = [], []
    for line in (CASES / "known_log.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        decisions, outputs = line.split("|")
        bit, dec_lp, dec_bp, preset = decisions.split()
        if preset == "-":
            preset = None
        else:
            words = preset.split(",")
            preset = (int(words[0]), int(words[1])) + ((True,) if words[2:] == ["parked"] else ())
        log.append((int(bit), int(dec_lp), int(dec_bp), preset))
        expected.append([int(v) for v in outputs.split()])
    return log, expected


def test_known_log_gives_the_hand_worked_codes():
    log, expected = known_log()
    rows = trace.rows(log)
    assert [r[7:] for r in rows] == expected
    # inputs: dec_lp and dec_bp in their own columns, the preset with its park flag
    assert rows[0][:7] == [0, 0, 0, 1, 0, 40, 20]
    assert rows[2][:7] == [0, 0, 1, 0, 0, 0, 0]
    assert rows[3][:7] == [1, 1, 0, 0, 0, 0, 0]
    assert rows[8][:7] == [0, 0, 0, 1, 1, 10, 50]


def test_numpy_decisions_read_as_bits():
    log, expected = known_log()
    log = [(np.bool_(b), np.bool_(lp), np.bool_(bp), p) for b, lp, bp, p in log]
    assert [r[7:] for r in trace.rows(log)] == expected


def test_trace_file_layout(tmp_path):
    log, expected = known_log()
    path = tmp_path / "trace.txt"
    assert trace.write_trace([log, log[:3]], path, ["first", "second"]) == (2, 12)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("// ") and "model/trace.py" in lines[0]
    assert lines[1] == "cases 2 cycles 12"
    assert lines[2] == "case 0 first 9"
    assert lines[3] == "0 0 0 1 0 40 20 40 20 0 0 0 0"
    assert lines[12] == "case 1 second 3"
    assert lines[15] == "0 0 1 0 0 0 0 39 19 0 0 0 0"
    assert len(lines) == 16


@pytest.mark.parametrize("entry", [
    (2, 0, 0, None),
    (1, 0, None),
    (1, 0, 0, None, None),
    ("1", 0, 0, None),
    (1, 0.5, 0, None),
    (1, 0, 0, (64, 20)),
    (1, 0, 0, (-1, 20)),
    (1, 0, 0, (20,)),
    (1, 0, 0, (20, 20, 2)),
    (1, 0, 0, (20.0, 20)),
    (1, 0, 0, "preset"),
])
def test_garbled_log_entry_fails(entry):
    log, _ = known_log()
    with pytest.raises(trace.TraceError):
        trace.rows(log[:3] + [entry] + log[3:])


def test_empty_or_misnamed_logs_fail(tmp_path):
    log, _ = known_log()
    path = tmp_path / "trace.txt"
    with pytest.raises(trace.TraceError):
        trace.write_trace([], path)
    with pytest.raises(trace.TraceError):
        trace.write_trace([[]], path)
    with pytest.raises(trace.TraceError):
        trace.write_trace([log], path, ["two words"])
    with pytest.raises(trace.TraceError):
        trace.write_trace([log, log], path, ["one"])
    assert not path.exists()


def test_bench_passes_the_known_trace_and_counts_every_mismatch(tmp_path):
    log, _ = known_log()
    path = tmp_path / "trace.txt"
    trace.write_trace([log], path, ["known"])
    values, lines = logic.logic_bench(tmp_path, path)
    assert values == {"cycles": 9, "cases": 1, "failures": 0}

    # one wrong code is seen at both checks of its period, and no other
    text = path.read_text().replace("1 1 0 0 0 0 0 37 18 0 0 0 0", "1 1 0 0 0 0 0 37 17 0 0 0 0")
    path.write_text(text)
    values, lines = logic.logic_bench(tmp_path, path)
    assert values["failures"] == 2
    mismatches = [line for line in lines if line.startswith("mismatch:")]
    assert len(mismatches) == 2
    assert all("case known cycle 3," in line and "q_code = 18, expected 17" in line for line in mismatches)


@pytest.mark.parametrize("name", ["garbled_trace.txt", "truncated_trace.txt", "unknown_trace.txt", "missing_trace.txt"])
def test_bench_fails_a_trace_it_cannot_read(tmp_path, name):
    values, lines = logic.logic_bench(tmp_path, CASES / name)
    assert values["failures"] >= 1
    assert any(line.startswith("error: trace") for line in lines)


def test_reset_test_counts_the_bits_of_an_unreset_code(tmp_path):
    values, _ = logic.reset_bench(tmp_path)
    assert values == {"unknown_outputs": 0}

    # leave both codes unknown at reset: 12 of the 16 output bits stay unknown
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    shutil.copy(ROOT / "rtl/adapt_search.sv", rtl)
    source = (ROOT / "rtl/adapt.sv").read_text()
    for name in ("q", "fo"):
        line = f"    state.{name} = search_start(MID_SCALE, 1'b0);\n"
        assert line in source
        source = source.replace(line, line + f"    state.{name}.code = 'x;\n")
    (rtl / "adapt.sv").write_text(source)
    values, lines = logic.reset_bench(tmp_path, (rtl / "adapt_search.sv", rtl / "adapt.sv"))
    assert values == {"unknown_outputs": 12}
    assert any("fo_code[5]" in line for line in lines) and any("q_code[0]" in line for line in lines)
