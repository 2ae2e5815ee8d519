import shutil
import subprocess
from pathlib import Path

from flow import bench, reports

CASES = Path(__file__).parent / "cases" / "flow"


def fake_flow(status, cases=None):
    def run(command, **options):
        if cases is not None:
            folder = reports.report_folder(command[1])
            folder.mkdir(parents=True)
            for name in ("5_route_drc.rpt", "6_corners.rpt"):
                shutil.copy(cases / name, folder / name)
        return subprocess.CompletedProcess(command, status)
    return run


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_bench_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.subprocess, "run", fake_flow(0, CASES / "swapped"))
    assert bench.main(["bench"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["violations"] == "6"
    assert printed["drc_violations"] == "3"
    assert printed["setup_slack_ns"] == "0.0512"
    assert printed["hold_slack_ns"] == "0.0875"
    assert printed["power_uw"] == "910.0"


def test_bench_fails_without_reports(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.subprocess, "run", fake_flow(0))
    assert bench.main(["bench"]) != 0


def test_bench_fails_when_the_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.subprocess, "run", fake_flow(2, CASES / "clean"))
    assert bench.main(["bench"]) != 0
