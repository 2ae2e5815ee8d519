"""Flow bench: adapt through the stock OpenROAD flow, then the figures of its final reports.

Run by signoff as a command bench, once, from the project root, in $SIGNOFF_DIR.
"""

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flow import reports  # noqa: E402


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else "")
    if not folder:
        print("flow: no run folder (SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "flow.log"

    start = time.monotonic()
    with open(log, "w") as out:
        status = subprocess.run(
            [str(ROOT / "flow" / "run.sh"), str(folder)],
            stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
        ).returncode
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        print(f"flow: flow/run.sh exited with {status}, log in {log}", file=sys.stderr)
        return 1

    report_folder = reports.report_folder(folder)
    try:
        values = reports.figures(report_folder)
    except reports.ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"reports read: {report_folder}/5_route_drc.rpt, 6_corners.rpt")
    for name in ("drc_violations", "antenna_violations", "unrouted_nets", "violations"):
        print(f"{name} = {values[name]}")
    for name, value in values.items():
        if name.endswith("_ns"):
            print(f"{name} = {value:.4f}")
    for name, value in values.items():
        if name.endswith("_uw"):
            print(f"{name} = {value:.1f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
