import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_quick_study_and_rtl_agree_with_the_rule(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model/study.py"), "--quick", "--rtl",
                             "--folder", str(tmp_path)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    match = re.search(r"(\d+) logs, (\d+) strobe cycles, (\d+) mismatches", result.stdout)
    assert match, result.stdout[-2000:]
    logs, cycles, mismatches = map(int, match.groups())
    assert logs > 0 and cycles > 1000
    assert mismatches == 0
    # each list counts cases by their peak-to-peak wander in LSB, from 0 up
    wander = re.findall(r"offsets zero\s+(?:fo|q)\s+\[([\d, ]+)\]", result.stdout)
    assert len(wander) == 2, "no code wander lines for zero offsets"
    for counts in wander:
        assert len(counts.split(",")) <= 3, f"wander beyond 2 LSB: {counts}"
