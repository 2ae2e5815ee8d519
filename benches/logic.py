"""Logic bench: adapt against the park rule's reference trace, and the reset test, in Icarus."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "model"))

from riofil import bench  # noqa: E402
import study  # noqa: E402
from park import Adapt  # noqa: E402
from study import NOISE, SIGMA_BP, SIGMA_LP, Case, Loop, corner_case, run_case  # noqa: E402
from trace import write_trace  # noqa: E402

RTL = ("rtl/adapt_search.sv", "rtl/adapt.sv")
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
RESUME = 2
HOLD_BITS = 254


def ramp(loop, name, span, bits, steps=20):
    """Move the plant's fo or Q scale by span in steps over bits, the codes running free."""
    base = getattr(loop.biquad, name)
    for k in range(1, steps + 1):
        setattr(loop.biquad, name, base * (1 + span * k / steps))
        loop.biquad.cache.clear()
        for _ in range(bits // steps):
            loop.bit()


def acquire(loop):
    for _ in range(4):
        loop.bit(frozen=True)
    return loop.settle(study.ACQUIRE_LIMIT)


def cases():
    """Named decision logs of the study's loop, each from reset, with fixed seeds."""
    wo_opt, q_value = study.optimum()
    logs = []

    def loop_of(case):
        return Loop(case, wo_opt, q_value, Adapt(1, RESUME))

    # acquisition, a parked period, then both restarts from +-8 LSB
    for name, corner, fo, q, phase, lp, bp, seed in (
            ("tt_nominal", "tt", 0.5, 0.4, 26, 0, 0, 11),
            ("ss_hot_lp+3_bp-3", "ss_hot", 0.1, 0.9, 63, 3, -3, 12),
            ("ss_cold_lp-3_bp+3", "ss_cold", 0.9, 0.2, 0, -3, 3, 13),
            ("ff_cold_lp+3_bp+3", "ff_cold", 0.5, 0.9, 101, 3, 3, 14),
            ("tt_lp-3_bp-3", "tt", 0.2, 0.6, 40, -3, -3, 15)):
        case = corner_case(corner, fo, q, phase, lp * SIGMA_LP, bp * SIGMA_BP, seed=seed)
        logs.append((name, run_case(case, wo_opt, q_value, RESUME)[1].log))

    # nominal die on a pair, then Q drifts so that q carries the pair
    _, loop = run_case(corner_case("ff_cold", 0.5, 0.4, 26, 0.0, 0.0, noise=0.0), wo_opt, q_value, RESUME)
    ramp(loop, "q_scale", 0.12, 600)
    loop.hold(HOLD_BITS)
    logs.append(("ff_cold_pair_q_drift", loop.log))

    # optimum beyond each end of each code; fo at a rail stays held, and Q then drifts
    for name, fo, q, drift, seed in (("fo_rail_high", 70.5, 31.4, 0.12, 21), ("fo_rail_low", -6.5, 31.4, -0.12, 22),
                                     ("q_rail_high", 30.5, 70.3, 0.0, 23), ("q_rail_low", 30.5, -6.3, 0.0, 24)):
        loop = loop_of(Case(fo, q, 0, noise=NOISE, seed=seed))
        acquire(loop)
        if drift:
            ramp(loop, "q_scale", drift, 600)
        loop.hold(HOLD_BITS)
        logs.append((name, loop.log))

    # a span across the top rail: the far edge is the rail
    loop = loop_of(corner_case("tt", 33.5, 0.4, 26, 3 * SIGMA_LP, 0.0, seed=25))
    acquire(loop)
    loop.hold(HOLD_BITS)
    logs.append(("fo_span_top", loop.log))

    # presets inside a span across the bottom rail that walk up first
    loop = loop_of(corner_case("tt", -28.5, 0.4, 63, 3 * SIGMA_LP, 0.0, seed=26))
    acquire(loop)
    loop.settle(study.ACQUIRE_LIMIT, preset=(1, loop.codes()[1]))
    loop.hold(HOLD_BITS)
    logs.append(("fo_span_bottom_preset", loop.log))
    loop = loop_of(corner_case("tt", 0.5, -30.5, 0, 0.0, 3 * SIGMA_BP, seed=27))
    acquire(loop)
    loop.settle(study.ACQUIRE_LIMIT, preset=(loop.codes()[0], 1))
    loop.hold(HOLD_BITS)
    logs.append(("q_span_bottom_preset", loop.log))

    # a pair below the top code, drift that slides it onto the rail and past, then Q
    # drift that carries it past
    loop = loop_of(corner_case("tt", 31.5, 0.4, 26, 0.0, 0.0, noise=0.0))
    acquire(loop)
    loop.hold(HOLD_BITS)
    ramp(loop, "fo_scale", -0.06, 1200)
    ramp(loop, "q_scale", 0.12, 600)
    loop.hold(HOLD_BITS)
    logs.append(("pair_top_drift", loop.log))

    # parked codes that resume after drift, both ways
    loop = loop_of(corner_case("tt", 0.37, 0.61, 26, 0.0, 0.0, seed=31))
    study.drift_log(loop)
    logs.append(("drift_up_tt", loop.log))
    loop = loop_of(corner_case("ss_cold", 0.37, 0.61, 26, -3 * SIGMA_LP, 0.0, seed=32))
    study.drift_run(loop, -1, steps=20)
    logs.append(("drift_down_ss_cold_lp-3", loop.log))

    # saved codes restored as parked, then drift
    loop = loop_of(corner_case("ss_hot", 0.5, 0.4, 26, 0.0, 3 * SIGMA_BP, seed=33))
    loop.bit(preset=(55, 33, True))
    loop.hold(HOLD_BITS)
    ramp(loop, "fo_scale", 0.03, 800)
    loop.hold(HOLD_BITS)
    logs.append(("parked_preset_drift", loop.log))
    return logs


def simulate(directory, top, sources, log_name, plusargs=()):
    """Compile and run one testbench top in Icarus; returns its output."""
    directory = Path(directory).resolve()
    binary = directory / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary)]
                              + [str(ROOT / s) for s in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.stdout.write(compiled.stdout + compiled.stderr)
        raise bench.BenchError(f"logic: iverilog failed on {top}")
    ran = subprocess.run(["vvp", "-n", str(binary)] + list(plusargs), cwd=directory,
                         capture_output=True, text=True)
    output = ran.stdout + ran.stderr
    (directory / log_name).write_text(output)
    if ran.returncode != 0:
        sys.stdout.write(output[-3000:])
        raise bench.BenchError(f"logic: vvp failed on {top}")
    return output


def figures(output, names, top):
    """The named figures of one testbench's output, each printed exactly once."""
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise bench.BenchError(f"logic: {top} printed {match.group(1)} twice")
            values[match.group(1)] = int(match.group(2))
    missing = [n for n in names if n not in values]
    if missing:
        sys.stdout.write(output[-3000:])
        raise bench.BenchError(f"logic: {top} printed no {', '.join(missing)}")
    return values


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise bench.BenchError(f"logic: {tool} is not installed")


def logic_bench(directory, trace_path, seed=1, rtl=RTL):
    """Figures and report lines of rtl/logic_bench.sv on one trace."""
    output = simulate(directory, "logic_bench", tuple(rtl) + ("rtl/logic_bench.sv",), "logic_bench.log",
                      [f"+trace={trace_path}", f"+seed={seed}"])
    values = figures(output, ("cycles", "cases", "failures"), "logic_bench")
    lines = [line for line in output.splitlines() if line.startswith(("mismatch:", "error:", "case "))]
    return values, lines


def reset_bench(directory, rtl=RTL):
    """unknown_outputs of rtl/reset_bench.sv, and its lines that name an unknown bit."""
    output = simulate(directory, "reset_bench", tuple(rtl) + ("rtl/reset_bench.sv",), "reset_bench.log")
    values = figures(output, ("unknown_outputs",), "reset_bench")
    before = re.search(r"reset test: (\d+) of 16 output bits known before reset", output)
    if before is None:
        raise bench.BenchError("logic: reset_bench printed no count of outputs known before reset")
    if int(before.group(1)) != 0:
        raise bench.BenchError(f"logic: {before.group(1)} output bits were known before reset,"
                               " so the reset test does not start from unknown registers")
    return values, [line for line in output.splitlines() if line.startswith("unknown:")]


def main():
    directory = Path(bench.environment("SIGNOFF_DIR", "logic")).resolve()
    check_tools()

    named = cases()
    trace_path = directory / "logic_trace.txt"
    case_count, cycle_count = write_trace([log for _, log in named], trace_path,
                                          [name for name, _ in named], RESUME)

    checked, lines = logic_bench(directory, trace_path)
    for line in lines:
        if not line.endswith(" 0 mismatches"):
            print(line)
    if any(line.startswith("error:") for line in lines):
        raise bench.BenchError("logic: the bench could not read its whole trace")
    if checked["cycles"] != cycle_count or checked["cases"] != case_count:
        raise bench.BenchError(f"logic: the bench checked {checked['cycles']} cycles in {checked['cases']} cases"
                               f" of the {cycle_count} in {case_count} written")

    reset, lines = reset_bench(directory)
    for line in lines:
        print(line)

    print(f"failures = {checked['failures']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"cycles = {checked['cycles']}")
    print(f"cases = {checked['cases']}")


if __name__ == "__main__":
    main()
