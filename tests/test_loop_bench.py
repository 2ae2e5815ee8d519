import importlib.util
from pathlib import Path

import pytest

from riofil.bench import BenchError

SPEC = importlib.util.spec_from_file_location("loop_bench_script",
                                              Path(__file__).parent.parent / "benches/loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

NOMINAL = "* tt start_lsb=0.0\n.lib /kit/models/cornerMOSlv.lib mos_tt\n.option seed=1\n"
SAMPLE = "* tt start_lsb=0.0 sample 1\n.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch\n.option seed=1\n"


def test_nominal_run_and_sample_one_told_apart(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert loop.nominal(NOMINAL) is True
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    assert loop.nominal(SAMPLE) is False


@pytest.mark.parametrize("seed, header", [("", SAMPLE), ("1", NOMINAL)])
def test_seed_and_models_that_disagree_fail(monkeypatch, seed, header):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    with pytest.raises(BenchError):
        loop.nominal(header)


def test_missing_seed_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    with pytest.raises(BenchError):
        loop.nominal(NOMINAL)


@pytest.mark.parametrize("text, value", [("100", 100), ("-100.0", -100), ("0", 0)])
def test_strobe_move_read_in_whole_picoseconds(monkeypatch, text, value):
    monkeypatch.setenv("SIGNOFF_STROBE_MOVE_PS", text)
    assert loop.strobe_move_ps() == value


@pytest.mark.parametrize("text", ["12.5", "late"])
def test_strobe_move_not_whole_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_STROBE_MOVE_PS", text)
    with pytest.raises(BenchError):
        loop.strobe_move_ps()
