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
MOVES = {"late": "v(selectlate)", "early": "v(selectearly)"}
MOVE_FLAGS = [*MOVES.values(), "v(following)"]
NODES = ["v(outp)", "v(outn)", "v(xdut.x1p)", "v(xdut.x1n)"]
REQUIRED = [*NODES, "v(strobe)", "v(clk)", "v(rstn)", "v(data)", "v(vddd)", "v(vcm)",
            *BITS[0], *BITS[1], *FLAGS, *MOVE_FLAGS]
# a strobe placed more than this off its asked move means the selects are miswired
MOVE_TOLERANCE_PS = 10.0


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


def strobe_moves(table, threshold, fo, q, output, move_ps):
    """Delay against the strobe moved late by move_ps, then early by move_ps, and the follow.

    Each move opens a follow span, which the bench wrapper closes after a
    fixed time with both codes parked. The delay window comes after it,
    against the moved strobe. The follow counts the transitions from the
    move to the last strobe before the window at which the codes were not
    among those that the window holds.
    """
    time = table["time"]
    strobe_rises = measure.rising_edges(time, table["v(strobe)"], threshold)
    follows = measure.high_spans(time, table["v(following)"], threshold)
    windows = measure.high_spans(time, table["v(window)"], threshold)
    moves = {name: first_rise(time, table[column], threshold) for name, column in MOVES.items()}
    if moves["late"] is None:
        raise measure.MeasureError("the strobe never moved late")
    before = strobe_rises[strobe_rises < moves["late"]]
    home_ps = measure.strobe_phase_ps(before)
    results, delays = {}, []
    for index, (name, sign) in enumerate((("late", 1), ("early", -1))):
        if moves[name] is None:
            raise measure.MeasureError(f"the strobe never moved {name}")
        if index >= len(follows) or follows[index][1] is None:
            raise measure.MeasureError(f"the codes never parked again after the {name} move")
        start, end = follows[index]
        if index >= len(windows) or windows[index][1] is None or windows[index][0] < end:
            raise measure.MeasureError(f"no whole delay window after the {name} move")
        window = windows[index]
        if name == "late" and moves["early"] is not None and window[1] > moves["early"]:
            raise measure.MeasureError("the late window runs past the early move")
        inside = strobe_rises[(strobe_rises > window[0]) & (strobe_rises < window[1])]
        moved_ps = measure.strobe_phase_ps(inside) - home_ps
        if abs(moved_ps - sign * move_ps) > MOVE_TOLERANCE_PS:
            raise measure.MeasureError(f"the {name} strobe moved {moved_ps:.1f} ps, "
                                       f"not {sign * move_ps:g} ps")
        held = set(zip(measure.codes_at(time, fo, inside), measure.codes_at(time, q, inside)))
        before = strobe_rises[(strobe_rises > start) & (strobe_rises < window[0])]
        codes = zip(measure.codes_at(time, fo, before), measure.codes_at(time, q, before))
        away = [instant for instant, pair in zip(before, codes) if pair not in held]
        delay = measure.settled_delay(time, output, table["v(strobe)"], threshold, window)
        results[f"strobe_{name}_move_ps"] = moved_ps
        results[f"strobe_{name}_delay_ps"] = delay["delay_ps"]
        results[f"strobe_{name}_follow_transitions"] = measure.count_transitions(
            time, table["v(data)"], threshold, start, away[-1] if away else start)
        results[f"strobe_{name}_fo_code"] = int(measure.value_after(time, fo, window[0]))
        results[f"strobe_{name}_q_code"] = int(measure.value_after(time, q, window[0]))
        results[f"strobe_{name}_fo_wander_lsb"] = measure.code_wander(
            measure.codes_at(time, fo, inside))
        delays.append(delay["delay_ps"])
    if len(windows) != 2:
        raise measure.MeasureError(f"{len(windows)} delay windows in a strobe-move run, expected 2")
    results["strobe_follow_delay_ps"] = measure.worst_signed(delays)
    return results


def figures(directory, move_ps=0):
    """Figures of one run; move_ps, when not zero, asks for the strobe-move run's."""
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
    moved = [name for name, column in MOVES.items()
             if first_rise(time, table[column], threshold) is not None]
    if move_ps:
        results.update(strobe_moves(table, threshold, fo, q, output, move_ps))
    elif moved:
        raise measure.MeasureError(f"the strobe moved {moved[0]} in a run without a move")
    elif restart is None:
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
