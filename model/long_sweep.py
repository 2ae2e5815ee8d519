#!/usr/bin/env python3
"""Long sweeps of the loop model on the model bench's parameters, outside CI (make model-sweep)."""

import argparse
import multiprocessing
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(1, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import loop as model  # noqa: E402
import sweep  # noqa: E402
from plant import prbs7  # noqa: E402
from riofil import measure  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SIGMA_LP = 2.6e-3
SIGMA_BP = 4.3e-3
STEPS = 7
TRANSITIONS = 20000
STROBE_MOVES = (-50e-12, 50e-12)


def prbs15(count, seed=0x7FFF):
    """Bits of x^15 + x^14 + 1."""
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | new) & 0x7FFF
        bits.append(bool(new))
    return bits


def random_bits(count, seed=5):
    return [bool(b) for b in np.random.default_rng(seed).integers(0, 2, count)]


def record(parameters, bits, lp, bp, seed, timing=None):
    """Park on these data from reset and hold; the codes' wander and PRBS-7 delay at the parked codes."""
    try:
        loop, count = sweep.acquire(parameters, lp_offset=lp, bp_offset=bp, seed=seed, timing=timing, bits=bits)
    except sweep.ModelError:
        return {"parked": False}
    codes = loop.codes()
    held = loop.run(TRANSITIONS)
    fo = [c[0] for c in held]
    return {"parked": True, "acquire": count, "codes": codes, "wander": measure.code_wander(fo),
            "delay_ps": sweep.delay_ps(parameters, [codes])}


def corner_tables(corner, folder):
    path = os.path.join(folder, corner, "parameters.json")
    parameters = model.load_parameters(path)
    lines = [f"== {corner} ({path})"]

    # offsets on a fine grid, PRBS-7
    grid_lp = np.linspace(-3 * SIGMA_LP, 3 * SIGMA_LP, STEPS)
    grid_bp = np.linspace(-3 * SIGMA_BP, 3 * SIGMA_BP, STEPS)
    lines.append(f"fo code wander (LSB) over {TRANSITIONS} transitions after the park, PRBS-7 phases 0 and 63,")
    lines.append("worse of the two; rows comp_lp offset, columns comp_bp offset (mV); '-' never parked")
    lines.append("   lp \\ bp " + "".join(f"{bp * 1e3:8.1f}" for bp in grid_bp))
    worst, misses = 0, 0
    for i, lp in enumerate(grid_lp):
        cells = []
        for j, bp in enumerate(grid_bp):
            results = [record(parameters, prbs7(phase), lp, bp, seed=100 * i + 10 * j + phase)
                       for phase in (0, 63)]
            if not all(r["parked"] for r in results):
                misses += 1
                cells.append("       -")
                continue
            wander = max(r["wander"] for r in results)
            worst = max(worst, wander)
            cells.append(f"{wander:8d}")
        lines.append(f"{lp * 1e3:10.1f} " + "".join(cells))
    lines.append(f"worst {worst} LSB (limit 2); {misses} grid points never parked")

    # other data, reported and not judged
    lines.append("other data: parked codes, wander and the PRBS-7 delay at the parked codes")
    for name, bits in (("PRBS-15", prbs15(32767)), ("random", random_bits(20000))):
        for lp, bp in ((0.0, 0.0), (3 * SIGMA_LP, 3 * SIGMA_BP), (-3 * SIGMA_LP, 3 * SIGMA_BP),
                       (3 * SIGMA_LP, -3 * SIGMA_BP), (-3 * SIGMA_LP, -3 * SIGMA_BP)):
            r = record(parameters, bits, lp, bp, seed=3)
            label = f"  {name:8s} offsets {lp * 1e3:+5.1f} {bp * 1e3:+6.1f} mV:"
            if not r["parked"]:
                lines.append(label + " never parked")
            else:
                lines.append(label + f" codes {r['codes']}, acquired in {r['acquire']} transitions, "
                             f"wander {r['wander']} LSB, delay {r['delay_ps']:+.1f} ps")

    # strobe moved, both comparators' sampling instants with it
    lines.append("strobe moved: delay against the moved strobe and wander, PRBS-7, nominal offsets")
    for move in STROBE_MOVES:
        timing = {"lag_lp": parameters["comparators"]["lag_lp"] + move,
                  "lag_bp": parameters["comparators"]["lag_bp"] + move}
        r = record(parameters, prbs7(0), 0.0, 0.0, seed=4, timing=timing)
        label = f"  strobe {move * 1e12:+.0f} ps:"
        if not r["parked"]:
            lines.append(label + " never parked")
        else:
            lines.append(label + f" codes {r['codes']}, delay {r['delay_ps'] - move * 1e12:+.1f} ps, "
                         f"wander {r['wander']} LSB")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the model bench's run folders, one per corner")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    started = time.time()
    with multiprocessing.Pool(args.jobs) as pool:
        tables = pool.starmap(corner_tables, [(corner, args.folder) for corner in CORNERS])
    print("\n\n".join(tables))
    print(f"\nwall time {time.time() - started:.0f} s with {args.jobs} worker processes")


if __name__ == "__main__":
    main()
