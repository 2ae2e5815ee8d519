"""Comparators bench: the common mode of the bias and DAC, then both comparators against it.

Run by signoff as a command bench, once per corner and mismatch sample, from the project root.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from riofil import bench  # noqa: E402
from riofil.deck import inline  # noqa: E402

ROOT = Path.cwd()
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# The bias and the DAC only set vcm here, so they run alone to an operating
# point and a source holds vcm in the transient. They were a third of the
# transistors that the transient evaluated at every step.
COMMON_MODE = """
vbias vdda 0 {vdd}
vvddd vddd 0 {vddd}
xbias ibias vdda 0 bias
xdac fo0 fo1 fo2 fo3 fo4 fo5 ibias vcm vdda 0 fodac
rfo0 0 fo0 1k
rfo1 0 fo1 1k
rfo2 0 fo2 1k
rfo3 0 fo3 1k
rfo4 0 fo4 1k
rfo5 vddd fo5 1k
.control
set num_threads=1
op
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
.endc
"""


def figures(output):
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    return values


def main():
    directory = Path(bench.environment("SIGNOFF_DIR", "comparators"))
    common = figures(bench.run_deck("comparators", directory, "common_mode", COMMON_MODE, ROOT))
    if "vcm_v" not in common:
        raise bench.BenchError("comparators: the operating point gave no vcm")
    vcm = float(common["vcm_v"])
    if not 0.2 < vcm < 0.9:
        raise bench.BenchError(f"comparators: vcm of {vcm:.4g} V is not a working common mode")
    body = f".param vcm={vcm:.6g}\n" + inline(ROOT / "benches/comparators.inc", ROOT)
    output = bench.run_deck("comparators", directory, "comparators", body, ROOT)
    values = figures(output)
    if "points" not in values:
        raise bench.BenchError("comparators: the transient printed no figures")
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
