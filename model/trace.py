"""Reference trace for rtl/logic_bench.sv, written from decision logs through the park rule."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from park import CODE_MAX, Adapt  # noqa: E402

COLUMNS = ("data", "dec_lp", "dec_bp", "preset", "preset_park", "preset_fo", "preset_q",
           "fo_code", "q_code", "fo_parked", "q_parked", "fo_rail", "q_rail")
HEADER = ("// Reference trace of adapt, written by model/trace.py from decision logs through model/park.py;"
          " columns " + " ".join(COLUMNS))
NAME = re.compile(r"^[A-Za-z0-9_+-]+$")


class TraceError(ValueError):
    pass


def _bit(value, what, index):
    if isinstance(value, (bool, int, np.bool_, np.integer)) and value in (0, 1):
        return int(value)
    raise TraceError(f"log entry {index}: {what} is {value!r}, not a bit")


def _code(value, what, index):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise TraceError(f"log entry {index}: {what} is {value!r}, not a code")
    if not 0 <= value <= CODE_MAX:
        raise TraceError(f"log entry {index}: {what} of {value} is outside 0 to {CODE_MAX}")
    return int(value)


def inputs(entry, index):
    """One log entry, (bit, dec_lp, dec_bp, preset), as the bench's input columns.

    preset is None, (fo, q) or (fo, q, parked)."""
    if not isinstance(entry, (tuple, list)) or len(entry) != 4:
        raise TraceError(f"log entry {index}: {entry!r} is not (bit, dec_lp, dec_bp, preset)")
    bit, dec_lp, dec_bp, preset = entry
    row = [_bit(bit, "bit", index), _bit(dec_lp, "dec_lp", index), _bit(dec_bp, "dec_bp", index)]
    if preset is None:
        return row + [0, 0, 0, 0], None
    if not isinstance(preset, (tuple, list)) or len(preset) not in (2, 3):
        raise TraceError(f"log entry {index}: preset {preset!r} is not (fo, q) or (fo, q, parked)")
    fo = _code(preset[0], "preset fo", index)
    q = _code(preset[1], "preset q", index)
    parked = _bit(preset[2], "preset parked", index) if len(preset) == 3 else 0
    return row + [1, parked, fo, q], (fo, q, bool(parked))


def rows(log, resume=2):
    """Input and expected output columns of every strobe period of one log, from reset."""
    if len(log) == 0:
        raise TraceError("an empty log has no strobe period to check")
    adapt = Adapt(1, resume)
    table = []
    for index, entry in enumerate(log):
        columns, preset = inputs(entry, index)
        adapt.step(columns[0], columns[1], columns[2], preset)
        table.append(columns + [int(v) for v in adapt.outputs()])
    return table


def write_trace(logs, path, names=None, resume=2):
    """Write every log as one case from reset; returns the number of cases and of strobe periods."""
    logs = list(logs)
    if not logs:
        raise TraceError("no logs to write")
    names = list(names) if names is not None else ["case%d" % k for k in range(len(logs))]
    if len(names) != len(logs):
        raise TraceError(f"{len(names)} names for {len(logs)} logs")
    for name in names:
        if not NAME.match(name):
            raise TraceError(f"case name {name!r} must be one word of letters, digits, _, + and -")
    tables = [rows(log, resume) for log in logs]
    cycles = sum(len(t) for t in tables)
    lines = [HEADER, "cases %d cycles %d" % (len(logs), cycles)]
    for index, (name, table) in enumerate(zip(names, tables)):
        lines.append("case %d %s %d" % (index, name, len(table)))
        lines += [" ".join(str(v) for v in row) for row in table]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return len(logs), cycles
