"""Figures of one loop-bench run, from the waveforms and rusage that the deck wrote."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .prbs import BIT_NS
from .waveform import read_table

BITS = [f"v(fo{bit})" for bit in range(6)], [f"v(q{bit})" for bit in range(6)]
FLAGS = ["v(settled)", "v(restarted)", "v(window)", "v(done)"]
NODES = ["v(outp)", "v(outn)", "v(xdut.x1p)", "v(xdut.x1n)"]
REQUIRED = [*NODES, "v(strobe)", "v(clk)", "v(rstn)", "v(data)", "v(vddd)", "v(vcm)",
            *BITS[0], *BITS[1], *FLAGS]


def first_rise(time, flag, threshold):
    times = measure.rising_edges(time, flag, threshold)
    return times[0] if times.size else None


def cpu_seconds(path):
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", Path(path).read_text())
    if not match:
        raise measure.MeasureError(f"{path}: no analysis time")
    return float(match.group(1))


def cm_unsettled_mv(table, threshold, window):
    """Largest move of vcm between each strobe sample and the next code change.

    Codes change at the falling strobe edge, so a vcm still moving at the
    next rising edge shows here as a difference between the two instants.
    """
    time, vcm = table["time"], table["v(vcm)"]
    rises = measure.rising_edges(time, table["v(strobe)"], threshold)
    rises = rises[(rises > window[0]) & (rises < window[1])]
    moves = [abs(np.interp(rise, time, vcm) - np.interp(rise + 4.9e-9, time, vcm)) for rise in rises]
    return 1000 * max(moves) if moves else float("nan")


def figures(directory):
    directory = Path(directory)
    table = read_table(directory / "loop.dat", REQUIRED)
    time = table["time"]
    threshold = 0.5 * float(np.median(table["v(vddd)"]))
    fo = measure.decode_code([table[name] for name in BITS[0]], threshold)
    q = measure.decode_code([table[name] for name in BITS[1]], threshold)
    output = table["v(outp)"] - table["v(outn)"]
    results = {}

    settled = first_rise(time, table["v(settled)"], threshold)
    if settled is None:
        raise measure.MeasureError("the loop never parked both codes")
    release = first_rise(time, table["v(rstn)"], threshold)
    if release is None or release > settled:
        raise measure.MeasureError("reset is not released before the park")
    results["acquire_transitions"] = measure.count_transitions(
        time, table["v(data)"], threshold, release, settled)
    results["settled_fo_code"] = int(measure.value_after(time, fo, settled))
    results["settled_q_code"] = int(measure.value_after(time, q, settled))

    done = first_rise(time, table["v(done)"], threshold)
    if done is None:
        raise measure.MeasureError("the run ended before the bench wrapper raised done")
    restart = first_rise(time, table["v(restarted)"], threshold)
    if restart is None:
        window = measure.window_span(time, table["v(window)"], threshold)
        delay = measure.settled_delay(time, output, table["v(strobe)"], threshold, window)
        results.update(delay)
        strobes = measure.rising_edges(time, table["v(strobe)"], threshold)
        strobes = strobes[(strobes > window[0]) & (strobes < window[1])]
        results["fo_code_wander_lsb"] = measure.code_wander(measure.codes_at(time, fo, strobes))
        results["cm_unsettled_mv"] = cm_unsettled_mv(table, threshold, window)
        edges = measure.clock_edges(time, table["v(clk)"], threshold, window)
        x1 = table["v(xdut.x1p)"] - table["v(xdut.x1n)"]
        results["kick_out_mv"] = measure.kick_mv(time, output, edges)
        results["kick_x1_mv"] = measure.kick_mv(time, x1, edges)
    else:
        results.update(measure.settle_transitions(
            time, table["v(data)"], threshold, restart, done, fo, q))

    results["points"] = int(time.size)
    results["bits"] = time[-1] * 1e9 / BIT_NS
    results["points_per_bit"] = time.size / results["bits"]
    results["cpu_s"] = cpu_seconds(directory / "rusage.txt")
    return results


def main():
    directory = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    for name, value in figures(directory).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
