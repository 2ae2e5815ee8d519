import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import study  # noqa: E402


def test_quick_study_and_rtl_agree_with_the_rule(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model/study.py"), "--quick", "--rtl",
                             "--folder", str(tmp_path)], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr[-2000:]
    match = re.search(r"(\d+) logs, (\d+) strobe cycles, (\d+) mismatches", result.stdout)
    assert match, result.stdout[-2000:]
    logs, cycles, mismatches = map(int, match.groups())
    assert logs > 0 and cycles > 1000
    assert mismatches == 0


def test_nominal_die_at_ff_cold_holds_its_pair():
    # every class flips between two adjacent fo codes, so no code lies inside a span
    wo_opt, q_value = study.optimum()
    result, loop = study.hunting_case(wo_opt, q_value, 2)
    flips, _ = loop.flips()
    assert max(flips) - min(flips) < 1 and int(min(flips)) == int(max(flips))
    assert result["acquire"] is not None and result["acquire"] <= study.ACQUIRE_GOAL
    assert result["wander"][0] <= 1 and result["wander"][1] <= 1
    assert abs(result["error"]) <= 0.5 * result["step"] + 20
