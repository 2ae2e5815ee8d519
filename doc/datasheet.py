#!/usr/bin/env python3
"""Riofil datasheet: doc/datasheet.rst and its plots, from the results of one sign-off run."""

import argparse
import ast
import csv
import fnmatch
import io
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from riofil import classes, measure  # noqa: E402
from riofil.prbs import TARGET_NS  # noqa: E402
from riofil.waveform import WaveformError, read_table  # noqa: E402

# benches whose figures are not transistor simulations, whatever cells they list
FIXED_SOURCES = {"model": "model", "logic": "RTL", "flow": "flow"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WANDER_HEADER = ["lp_offset_mv", "bp_offset_mv", "phase", "wander_lsb"]
PLOT_INCHES = (6.0, 4.0)
PLOT_DPI = 100
PLOT_BYTES = 60_000
PLOTS = ("response.png", "codes.png", "classes.png", "wander.png")
# the settled bench's .ac gives the attenuation row, so its response must agree
RESPONSE_TOLERANCE_DB = 0.05
# the loop bench prints delay_ps to six digits
CLASS_DELAY_TOLERANCE_PS = 0.01
LOW_HZ = 1e3
ATTEN_HZ = 250e6
CORNER_COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}


class DatasheetError(RuntimeError):
    pass


class MissingInput(DatasheetError):
    """An input of a plot or section that the run did not write."""


@dataclass
class Row:
    name: str
    bench: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    stretch: bool
    attempts: list


@dataclass
class Figure:
    corner: str
    qualifier: str
    value: float


# ---- configuration, pending list, values ----

def load_config(path, root=ROOT):
    """A configuration with its included files merged, as lists of tables."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    merged = {"name": data.get("name", path.stem), "spec": [], "bench": [], "corner": [],
              "cell": [], "goal": [], "library": {}}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = load_config(Path(root) / include, root)
        for key in ("spec", "bench", "corner", "cell", "goal"):
            merged[key] += part[key]
        merged["library"].update(part["library"])
    for key in ("spec", "bench", "corner", "cell", "goal"):
        merged[key] += data.get(key, [])
    merged["library"].update(data.get("library", {}))
    return merged


def spec_rows(config):
    rows = {}
    for entry in config["spec"]:
        name = entry.get("name")
        figure = entry.get("figure", "")
        if not name or "." not in figure:
            raise DatasheetError(f"[[spec]] {name or '(no name)'}: no bench.figure")
        if name in rows:
            raise DatasheetError(f"[[spec]] {name} is given twice")
        rows[name] = Row(name=name, bench=figure.split(".")[0], minimum=entry.get("min"),
                         maximum=entry.get("max"), unit=entry.get("unit", ""),
                         about=entry.get("about", ""),
                         stretch=bool(entry.get("stretch", False)),
                         attempts=[str(attempt) for attempt in entry.get("out_of_reach", [])])
    return rows


def bench_source(bench, config):
    """Where a bench's figures come from: model, RTL, flow, schematic or extracted layout.

    A bench with no cell list simulates every cell of the library.
    """
    if bench in FIXED_SOURCES:
        return FIXED_SOURCES[bench]
    benches = {entry.get("name"): entry for entry in config["bench"]}
    if bench not in benches:
        raise DatasheetError(f"no [[bench]] named {bench} to give its figures a source")
    library = config["library"]
    cells = benches[bench].get("cell", library.get("cells", []))
    cells = [cells] if isinstance(cells, str) else list(cells)
    if not cells:
        raise DatasheetError(f"bench {bench} simulates no cell")
    drawn = {cell["name"] for cell in config["cell"] if "layout" in cell}
    if "layout" in library:
        drawn |= set(library.get("cells", []))
    return "extracted layout" if drawn & set(cells) else "schematic"


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no pending list")
    entries = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise DatasheetError(f"{path}:{number}: a pending row needs a key and a reason")
        entries[fields[0]] = fields[1].strip()
    return entries


def pending_reason(pending, config_name, check, item, part=None):
    """The reason of the pending row NAME:CHECK:ITEM, else that of the part not built yet."""
    for key, reason in pending.items():
        fields = key.split(":")
        if len(fields) == 3 and fnmatch.fnmatchcase(config_name, fields[0]) \
                and fields[1] == check and fnmatch.fnmatchcase(item, fields[2]):
            return reason
    return pending.get(part) if part else None


def split_where(where, corners):
    """Corner and qualifier of a values.csv place: 'tt', 'tt sample 2', 'tt, sigma of 30 samples'."""
    match = re.fullmatch(r"([A-Za-z0-9_]+)(?:,? (\S.*))?", where)
    if not match or match.group(1) not in corners:
        raise DatasheetError(f"place '{where}' names no corner of the configuration")
    return match.group(1), match.group(2) or ""


def read_values(path, rows, corners):
    """Every row's figures from signoff's spec/values.csv; anything unexpected fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no values file")
    figures = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUES_HEADER:
            raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected 5")
            name, where, text, unit, _ = fields
            if name not in rows:
                raise DatasheetError(f"{path}:{number}: row {name} is not in the configuration")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value '{text}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value {text} is not finite")
            if unit != rows[name].unit:
                raise DatasheetError(f"{path}:{number}: unit '{unit}', the row's is '{rows[name].unit}'")
            try:
                corner, qualifier = split_where(where, corners)
            except DatasheetError as error:
                raise DatasheetError(f"{path}:{number}: {error}") from None
            figures.setdefault(name, []).append(Figure(corner, qualifier, value))
    return figures


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}'")
    return report


def read_printed(path, names):
    """The 'name = number' lines of a command bench's log, for the names asked."""
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path}: no such log")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {match.group(1)} of '{match.group(2)}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no line for {', '.join(missing)}")
    return found


def logic_power(folder):
    """The flow bench's power estimates in mW, slow and fast Liberty corners, from its one log."""
    logs = sorted(Path(folder).glob("*/command.log"))
    if len(logs) != 1:
        raise MissingInput(f"{folder}: {len(logs)} flow bench logs, expected one")
    printed = read_printed(logs[0], ["power_slow_uw", "power_fast_uw"])
    return printed["power_slow_uw"] / 1000, printed["power_fast_uw"] / 1000


def run_folder(where):
    """signoff's run folder for a place: 'tt start_lsb=-8' is tt_start_lsb_-8."""
    return re.sub(r"[ =]", "_", where)


# ---- margins and status ----

def margin(value, minimum=None, maximum=None):
    """Distance of a figure inside its nearer limit, negative outside; None with no limit."""
    distances = []
    if minimum is not None:
        distances.append(value - minimum)
    if maximum is not None:
        distances.append(maximum - value)
    return min(distances) if distances else None


def row_margin(row, figures):
    """The smallest margin over a row's figures and the figure that gives it, or None."""
    if row.minimum is None and row.maximum is None:
        return None
    if not figures:
        raise DatasheetError(f"row {row.name} has no figure to take a margin of")
    worst = min(figures, key=lambda figure: margin(figure.value, row.minimum, row.maximum))
    return margin(worst.value, row.minimum, row.maximum), worst


def row_status(row, figures, reason):
    if not figures:
        if reason is None:
            raise DatasheetError(f"row {row.name} has no figure in this run and no pending entry")
        return "no figure"
    worst = row_margin(row, figures)
    status = "measured" if worst is None else ("met" if worst[0] >= 0 else "unmet")
    return status + (" (stretch)" if row.stretch else "")


def evaluate(expression, figures):
    """A goal's value: + - * / on numbers and run figures such as spec.offset_lp."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, (ast.Name, ast.Attribute)):
            name = ast.unparse(node)
            if name not in figures:
                raise MissingInput(f"no figure {name}")
            return float(figures[name])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        if isinstance(node, ast.BinOp):
            operations = {ast.Add: float.__add__, ast.Sub: float.__sub__,
                          ast.Mult: float.__mul__, ast.Div: float.__truediv__}
            if type(node.op) in operations:
                return operations[type(node.op)](walk(node.left), walk(node.right))
        raise DatasheetError(f"goal value '{expression}' is not a sum of figures")
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise DatasheetError(f"goal value '{expression}' does not parse") from None
    return walk(tree)


# ---- text ----

def number(value):
    value = float(value)
    if value.is_integer() and abs(value) < 1e7:
        return str(int(value))
    return np.format_float_positional(value, precision=4, unique=False, fractional=False, trim="-")


def escape(text):
    """Plain text for RST: a word that ends in an underscore would be a reference."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"(?<=\w)_(?=\W|$)", r"\\_", text)


def margin_unit(unit):
    """A difference of two dBc figures is in dB."""
    return "dB" if unit == "dBc" else unit


def limit_text(minimum, maximum, unit):
    unit = f" {unit}" if unit else ""
    if minimum is not None and maximum is not None:
        return f"{number(minimum)} to {number(maximum)}{unit}"
    if minimum is not None:
        return f"at least {number(minimum)}{unit}"
    if maximum is not None:
        return f"at most {number(maximum)}{unit}"
    return "none"


def qualifier_text(qualifier):
    match = re.fullmatch(r"sample (\d+)", qualifier)
    if match:
        return f"sample {match.group(1)}"
    match = re.fullmatch(r"start_lsb=(-?\d+)", qualifier)
    if match:
        return f"from {int(match.group(1)):+d} LSB"
    match = re.fullmatch(r"strobe_move_ps=(-?\d+)", qualifier)
    if match:
        return f"strobe moved {match.group(1)} ps"
    return qualifier.replace("=", " = ")


def figure_text(figures):
    return ", ".join(number(figure.value) + (f" ({qualifier_text(figure.qualifier)})"
                                             if figure.qualifier else "") for figure in figures)


def where_text(figure):
    return figure.corner + (f", {qualifier_text(figure.qualifier)}" if figure.qualifier else "")


def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(width) for width in widths))
    out.append("")
    for line in [header, *lines]:
        for index, cell in enumerate(line):
            out.append((("   * - " if index == 0 else "     - ") + cell).rstrip())
    out.append("")
    return out


def section(title, mark="-"):
    return ["", title, mark * len(title), ""]


def paragraph(text):
    """A paragraph wrapped at 78 columns."""
    words, lines, line = text.split(), [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > 78:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line, ""]


# ---- plot inputs ----

def read_response(path):
    """Frequency and lowpass gain from the settled bench's response.dat."""
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path}: no response")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "gain"]:
        raise DatasheetError(f"{path}: header is not 'frequency gain'")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 10:
        raise DatasheetError(f"{path}: not a table of two columns and ten rows or more")
    frequency, gain = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)) or np.any(gain <= 0) or np.any(np.diff(frequency) <= 0):
        raise DatasheetError(f"{path}: gain not positive or frequency not increasing")
    if frequency[0] > LOW_HZ or frequency[-1] < ATTEN_HZ:
        raise DatasheetError(f"{path}: does not span {LOW_HZ:g} to {ATTEN_HZ:g} Hz")
    return frequency, gain


def attenuation_db(frequency, gain):
    low = np.interp(LOW_HZ, frequency, gain)
    return 20 * math.log10(low / np.interp(ATTEN_HZ, frequency, gain))


def read_wander(path):
    """The model's records: offsets, phase and fo code wander, one row each.

    Columns after the four named ones are the model's own, and are not read.
    """
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path}: no model records")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if not header or header[:len(WANDER_HEADER)] != WANDER_HEADER:
            raise DatasheetError(f"{path}: header does not start {','.join(WANDER_HEADER)}")
        rows = []
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(header):
                raise DatasheetError(f"{path}:{line}: {len(fields)} fields, header has {len(header)}")
            try:
                values = [float(field) for field in fields[:len(WANDER_HEADER)]]
            except ValueError:
                raise DatasheetError(f"{path}:{line}: a field is not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise DatasheetError(f"{path}:{line}: a field is not finite")
            if values[3] < 0 or not values[3].is_integer():
                raise DatasheetError(f"{path}:{line}: wander {fields[3]} is not a whole LSB count")
            rows.append(values)
    if not rows:
        raise DatasheetError(f"{path}: no records")
    return np.array(rows)


LOOP_COLUMNS = ["v(outp)", "v(outn)", "v(strobe)", "v(data)", "v(vddd)", "v(rstn)",
                "v(settled)", "v(restarted)", "v(window)", "v(done)",
                *[f"v(fo{bit})" for bit in range(6)], *[f"v(q{bit})" for bit in range(6)]]


def read_loop(path):
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path}: no loop waveforms")
    try:
        table = read_table(path, LOOP_COLUMNS)
    except WaveformError as error:
        raise DatasheetError(str(error)) from None
    table["threshold"] = 0.5 * float(np.median(table["v(vddd)"]))
    return table


def code_track(table, start_flag, end_flag):
    """fo and q codes at each strobe from start_flag's rise, against data transitions since then."""
    time, threshold = table["time"], table["threshold"]
    start = measure.rising_edges(time, table[start_flag], threshold)
    end = measure.rising_edges(time, table[end_flag], threshold)
    if start.size == 0 or end.size == 0 or end[0] <= start[0]:
        raise DatasheetError(f"no {start_flag} before {end_flag} in the loop waveforms")
    start, end = start[0], end[0]
    strobes = measure.rising_edges(time, table["v(strobe)"], threshold)
    strobes = strobes[(strobes > start) & (strobes <= end)]
    transitions, _ = measure.crossings(time, table["v(data)"], threshold, 0.0)
    transitions = transitions[transitions > start]
    fo = measure.decode_code([table[f"v(fo{bit})"] for bit in range(6)], threshold)
    q = measure.decode_code([table[f"v(q{bit})"] for bit in range(6)], threshold)
    return {"transitions": np.searchsorted(transitions, strobes, side="right"),
            "fo": measure.codes_at(time, fo, strobes), "q": measure.codes_at(time, q, strobes),
            "end": int(np.searchsorted(transitions, end, side="right"))}


def loop_classes(table):
    time, threshold = table["time"], table["threshold"]
    window = measure.window_span(time, table["v(window)"], threshold)
    return classes.class_crossings(time, table["v(outp)"] - table["v(outn)"], table["v(strobe)"],
                                   threshold, window)


# ---- plots ----

def new_plot(rows=1, columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 7, "legend.fontsize": 6})
    figure, axes = plt.subplots(rows, columns, figsize=PLOT_INCHES, dpi=PLOT_DPI, **options)
    return figure, axes


def png_bytes(figure):
    import matplotlib.pyplot as plt
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=PLOT_DPI)
    plt.close(figure)
    data = buffer.getvalue()
    if len(data) > PLOT_BYTES:
        raise DatasheetError(f"a plot of {len(data)} bytes is over {PLOT_BYTES}")
    return data


def plot_response(responses):
    figure, axis = new_plot()
    for corner, (frequency, gain, codes) in responses.items():
        low = np.interp(LOW_HZ, frequency, gain)
        axis.semilogx(frequency, 20 * np.log10(gain / low), color=CORNER_COLOURS.get(corner),
                      label=f"{corner} (fo {codes[0]}, q {codes[1]})")
    axis.plot([ATTEN_HZ], [-18], marker="v", color="tab:purple", linestyle="none",
              label="row atten_250mhz: 18 dB below DC")
    axis.set_xlim(1e6, 1e9)
    axis.set_ylim(-50, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("outp - outn against its 1 kHz gain (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left")
    figure.tight_layout()
    return png_bytes(figure)


def plot_codes(tracks, corners):
    figure, axes = new_plot(2, len(corners), sharex=True, sharey="row", squeeze=False)
    styles = {"reset": ("black", "from reset"), "-8": ("tab:blue", "from -8 LSB"),
              "+8": ("tab:red", "from +8 LSB")}
    span = max(track["end"] for runs in tracks.values() for track in runs.values()) + 5
    for column, corner in enumerate(corners):
        for start, track in tracks[corner].items():
            colour, label = styles[start]
            for row, code in enumerate(("fo", "q")):
                axes[row][column].step(track["transitions"], track[code], where="post",
                                       color=colour, linewidth=0.8, label=label)
        axes[0][column].set_title(corner)
        axes[1][column].set_xlabel("data transitions")
        axes[1][column].set_xlim(0, span)
    axes[0][0].set_ylabel("fo code")
    axes[1][0].set_ylabel("q code")
    for row in axes:
        for axis in row:
            axis.grid(True, linewidth=0.3)
    axes[0][0].legend(loc="best")
    figure.tight_layout()
    return png_bytes(figure)


def plot_classes(by_corner):
    figure, axis = new_plot()
    markers = {"rise_single": ("tab:red", "^"), "rise_long": ("tab:orange", "^"),
               "fall_single": ("tab:blue", "v"), "fall_long": ("tab:cyan", "v")}
    offsets = dict(zip(classes.CLASSES, (-0.3, -0.1, 0.1, 0.3)))
    for position, (corner, found) in enumerate(by_corner.items()):
        for name in classes.CLASSES:
            colour, marker = markers[name]
            x = position + offsets[name]
            axis.plot(np.full(len(found[name]), x), found[name], linestyle="none", marker=marker,
                      markersize=2.5, color=colour, alpha=0.5,
                      label=classes.LABELS[name] if position == 0 else None)
            axis.plot([x - 0.08, x + 0.08], [np.mean(found[name])] * 2, color=colour, linewidth=1.5)
        delay = np.mean([np.mean(found[name]) for name in classes.CLASSES])
        axis.plot([position - 0.4, position + 0.4], [delay, delay], color="black", linestyle="--",
                  linewidth=0.8, label="delay (mean of the four)" if position == 0 else None)
    axis.axhline(0.0, color="grey", linewidth=0.5)
    axis.set_xticks(range(len(by_corner)), list(by_corner))
    axis.set_ylabel("zero crossing less the strobe edge (ps)")
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(loc="best", ncol=2)
    figure.tight_layout()
    return png_bytes(figure)


def plot_wander(records):
    import matplotlib.colors as colors
    corners = list(records)
    columns = 2 if len(corners) > 1 else 1
    rows = math.ceil(len(corners) / columns)
    figure, axes = new_plot(rows, columns, sharex=True, sharey=True, squeeze=False,
                            layout="constrained")
    palette = colors.ListedColormap(["tab:green", "gold", "tab:orange", "tab:red"])
    scale = colors.BoundaryNorm([-0.5, 0.5, 1.5, 2.5, 3.5], palette.N)
    points = None
    for index, corner in enumerate(corners):
        axis = axes[index // columns][index % columns]
        data = records[corner]
        places = {}
        for lp, bp, _, wander in data:
            places[(lp, bp)] = max(places.get((lp, bp), 0.0), wander)
        lp, bp = np.array(list(places)).T
        points = axis.scatter(lp, bp, c=np.minimum(list(places.values()), 3), cmap=palette,
                              norm=scale, s=20, edgecolors="none")
        axis.set_title(f"{corner}: worst {number(data[:, 3].max())} LSB over {len(data)} records")
        axis.grid(True, linewidth=0.3)
    for index in range(len(corners), rows * columns):
        axes[index // columns][index % columns].set_visible(False)
    for axis in axes[-1]:
        axis.set_xlabel("comp_lp offset (mV)")
    for row in axes:
        row[0].set_ylabel("comp_bp offset (mV)")
    bar = figure.colorbar(points, ax=axes, ticks=[0, 1, 2, 3], fraction=0.04, pad=0.02)
    bar.ax.set_yticklabels(["0", "1", "2", "3 or more"])
    bar.set_label("worst fo code wander over phases (LSB)")
    return png_bytes(figure)


# ---- the document ----

class Datasheet:
    def __init__(self, folder, run, allow_missing, root=ROOT):
        self.folder = Path(folder)
        self.run = run
        self.allow_missing = allow_missing
        self.root = Path(root)
        self.config = load_config(self.root / "signoff/riofil.toml", self.root)
        self.integ_config = load_config(self.root / "signoff/integ.toml", self.root)
        self.pending = read_pending(self.root / "signoff/pending")
        self.corners = [corner["name"] for corner in self.config["corner"]]
        self.rows = spec_rows(self.config)
        self.integ_rows = spec_rows(self.integ_config)
        name = self.config["name"]
        integ = self.integ_config["name"]
        self.values = read_values(self.folder / name / "spec/values.csv", self.rows, self.corners)
        self.integ_values = read_values(self.folder / integ / "spec/values.csv", self.integ_rows,
                                        [corner["name"] for corner in self.integ_config["corner"]])
        self.report = read_report(self.folder / name / "report.json")
        self.integ_report = read_report(self.folder / integ / "report.json")
        self.plots = {}
        self.missing = []

    def spec_folder(self, bench):
        return self.folder / self.config["name"] / "spec" / bench

    def optional(self, what, build):
        """Run build(); a missing input is text in place of its part only with --allow-missing."""
        try:
            return build()
        except MissingInput as error:
            if not self.allow_missing:
                raise
            self.missing.append(f"{what}: " + str(error).replace(f"{self.folder}/", ""))
            return None

    def source(self, row_or_bench, config=None):
        bench = row_or_bench.bench if isinstance(row_or_bench, Row) else row_or_bench
        return bench_source(bench, config or self.config)

    # rows

    def row_lines(self, rows, values, config):
        lines = []
        for row in rows.values():
            figures = values.get(row.name, [])
            reason = pending_reason(self.pending, config["name"], "spec", row.name, row.bench)
            status = row_status(row, figures, reason)
            cells = []
            for corner in self.corners:
                here = [figure for figure in figures if figure.corner == corner]
                cells.append(escape(figure_text(here)))
            worst = row_margin(row, figures) if figures else None
            margin_cell = (f"{number(worst[0])} {margin_unit(row.unit)} ({escape(where_text(worst[1]))})"
                           if worst else "")
            if status == "no figure":
                status = f"no figure: {escape(reason)}"
            elif reason:
                status = f"{status}: {escape(reason)}"
            if row.attempts and status.startswith("unmet"):
                status += ". Attempts: " + escape("; ".join(row.attempts))
            source = self.source(row, config)
            lines.append([f"``{row.name}``", limit_text(row.minimum, row.maximum, row.unit), *cells,
                          margin_cell, status, f"{source}, {row.bench} bench",
                          escape(self.run) if figures else "none"])
        return lines

    def goal_lines(self):
        lines = []
        figures = self.report["figures"]
        for goal in self.config["goal"]:
            name = goal.get("figure")
            expression = goal.get("value", name)
            reason = pending_reason(self.pending, self.config["name"], "goals", name)
            benches = sorted({self.rows[word[5:]].bench for word in re.findall(r"spec\.\w+", expression)
                              if word[5:] in self.rows})
            sources = sorted({self.source(bench) for bench in benches})
            try:
                value = evaluate(expression, figures)
            except MissingInput:
                if reason is None:
                    raise DatasheetError(f"goal {name} has no figure in this run and no pending entry")
                value = None
            if value is None:
                figure_cell, status = "", f"no figure: {escape(reason)}"
            else:
                distance = margin(value, goal.get("min"), goal.get("max"))
                figure_cell = number(value)
                status = "measured" if distance is None else ("met" if distance >= 0 else "unmet")
            lines.append([f"``{name}``", f"``{expression}``", limit_text(goal.get("min"), goal.get("max"), ""),
                          figure_cell, status, " and ".join(sources),
                          escape(self.run) if value is not None else "none"])
        return lines

    # plots and their sections

    def settled_part(self):
        def build():
            return {corner: read_printed(self.spec_folder("settled") / corner / "command.log",
                                         ["fo_code", "q_code", "fo_mhz", "q_settled", "dc_gain_db",
                                          "atten_250m_db"])
                    for corner in self.corners}
        return self.optional("settled codes", build)

    def response_part(self, settled):
        def build():
            responses = {}
            for corner in self.corners:
                folder = self.spec_folder("settled") / corner
                printed = settled[corner]
                frequency, gain = read_response(folder / "response.dat")
                figure = attenuation_db(frequency, gain)
                if abs(figure - printed["atten_250m_db"]) > RESPONSE_TOLERANCE_DB:
                    raise DatasheetError(f"{folder}/response.dat gives {figure:.3f} dB at 250 MHz, "
                                         f"the bench printed {printed['atten_250m_db']} dB")
                responses[corner] = (frequency, gain, (int(printed["fo_code"]), int(printed["q_code"])))
            self.plots["response.png"] = plot_response(responses)
        if settled is None:
            self.missing.append("lowpass response: no settled codes")
            return
        self.optional("lowpass response", build)

    def codes_part(self):
        def build():
            tracks, counts = {}, {}
            for corner in self.corners:
                folder = self.spec_folder("loop")
                reset = read_loop(folder / corner / "loop.dat")
                tracks[corner] = {"reset": code_track(reset, "v(rstn)", "v(settled)")}
                counts[corner] = {"reset": read_printed(folder / corner / "command.log",
                                                        ["acquire_transitions", "settled_fo_code",
                                                         "settled_q_code"])}
                for start, label in ((-8, "-8"), (8, "+8")):
                    run = folder / run_folder(f"{corner} start_lsb={start}")
                    table = read_loop(run / "loop.dat")
                    tracks[corner][label] = code_track(table, "v(restarted)", "v(done)")
                    counts[corner][label] = read_printed(run / "command.log", ["settle_transitions"])
                self.class_tables.setdefault(corner, loop_classes(reset))
            self.plots["codes.png"] = plot_codes(tracks, self.corners)
            return counts
        return self.optional("acquisition", build)

    def classes_part(self):
        def build():
            if len(self.class_tables) != len(self.corners):
                for corner in self.corners:
                    if corner not in self.class_tables:
                        self.class_tables[corner] = loop_classes(
                            read_loop(self.spec_folder("loop") / corner / "loop.dat"))
            means = {}
            for corner in self.corners:
                means[corner] = classes.class_means(self.class_tables[corner])
                # the four class means must give back the delay that the row judged
                log = self.spec_folder("loop") / corner / "command.log"
                printed = read_printed(log, ["delay_ps"])["delay_ps"]
                delay = float(np.mean(list(means[corner].values())))
                if abs(delay - printed) > CLASS_DELAY_TOLERANCE_PS:
                    raise DatasheetError(f"{log}: delay_ps {printed}, the classes give {delay:.4f}")
            self.plots["classes.png"] = plot_classes(
                {corner: self.class_tables[corner] for corner in self.corners})
            return means
        return self.optional("pattern classes", build)

    def wander_part(self):
        try:
            records = {corner: read_wander(self.spec_folder("model") / corner / "wander.csv")
                       for corner in self.corners}
            self.plots["wander.png"] = plot_wander(records)
            return records
        except MissingInput:
            if not self.allow_missing:
                raise
            self.missing.append("model wander: no model run")
            return None

    def vref_mv(self):
        path = self.root / "benches/vref.inc"
        match = re.search(r"^\.param vref=([0-9.eE+-]+)", path.read_text() if path.is_file() else "",
                          re.MULTILINE)
        if not match:
            raise DatasheetError(f"{path}: no .param vref")
        return 1000 * float(match.group(1))

    def block_diagram(self):
        text = (self.root / "README.md").read_text()
        match = re.search(r"^```\n(.*?)^```", text, re.MULTILINE | re.DOTALL)
        if not match:
            raise DatasheetError("README.md holds no block diagram")
        return ["::", ""] + ["  " + line for line in match.group(1).rstrip().splitlines()] + [""]

    def write(self, output):
        self.output_name = output
        self.class_tables = {}
        settled = self.settled_part()
        self.response_part(settled)
        counts = self.codes_part()
        means = self.classes_part()
        self.wander_part()
        text = self.document(settled, counts, means)

        output = Path(output)
        folder = output.with_suffix("")
        folder.mkdir(parents=True, exist_ok=True)
        for name in PLOTS:
            if name not in self.plots and (folder / name).exists():
                (folder / name).unlink()
        for name, data in self.plots.items():
            (folder / name).write_bytes(data)
        output.write_text("\n".join(text).rstrip() + "\n")

    @staticmethod
    def item_text(check):
        return escape("; ".join(item["text"] for item in check["items"]))

    def caption(self, bench, runs):
        return (f"From {escape(self.run)}, {bench} bench ({self.source(bench)}), "
                f"runs {escape(', '.join(runs))}.")

    def plot_or_note(self, name, caption, note):
        if name not in self.plots:
            return [f"*{note}*", ""]
        folder = Path(self.output_name).with_suffix("").name
        return [f".. figure:: {folder}/{name}", "", "   " + caption, ""]

    def document(self, settled, counts, means):
        corners = self.corners
        by_name = {corner["name"]: corner for corner in self.config["corner"]}
        vdd = [corner["vdd"] for corner in self.config["corner"]]
        temps = [corner["temp"] for corner in self.config["corner"]]
        typical = by_name.get("tt", self.config["corner"][0])
        riofil, integ = self.config["name"], self.integ_config["name"]

        out = [f".. Generated by doc/datasheet.py from {self.run}; edit the generator, not this file.",
               "", "Riofil datasheet", "================", ""]
        out += paragraph(
            "Riofil is a self-tuning transmit pulse shaper for the wired copper port of a "
            "microcontroller, built on IHP SG13G2 with sg13_lv devices at 1.2 V. A fully differential "
            "gm-C biquad near 70 MHz and Q 0.7 shapes 100 Mb/s NRZ data, and the block tunes itself on "
            "that live data, with no replica filter or master-slave loop. What it holds is the zero-"
            "crossing delay of its output, against a strobe that the host places at the target delay "
            f"after each bit boundary ({TARGET_NS} ns, that of an ideal 70 MHz, Q 0.7 biquad on PRBS-7 "
            "data).")
        out += paragraph(
            "Two 6-bit codes tune the filter. The fo code sets the bias current of every "
            "transconductor, and the q code sets how many damping slices conduct. At each strobe two "
            "clocked comparators sample the lowpass output (comp_lp) and the bandpass node X1 against "
            "plus or minus VREF (comp_bp), and sign-sign logic moves each code one LSB per data "
            "transition. The logic sorts the decisions into four classes, by edge (rising or falling) "
            "and by the run before the edge (a single bit or longer). Comparator offset splits the two "
            "edges and the data pattern splits the two runs, so each class flips at its own code. The "
            "logic parks each code at the centre of the span where the classes disagree, so an offset "
            "leaves neither a biased code nor a limit cycle. When every class flips between the same "
            "two adjacent codes, as on a well-matched die, the code dithers on that pair and slides it "
            "when the target drifts.")

        out += section("Block diagram")
        out += self.block_diagram()
        out += paragraph(
            "The integrator Gm12 with its two integrating capacitors (cell integ) is the one block "
            "drawn so far, and every transistor bench simulates its extraction. The other blocks are "
            "simulated from their schematics with estimated wire loads. Gmo drives a load of diodes "
            "matched to its own input devices, so the output stage keeps a gain near 1 at every code "
            "and corner and its pole follows fo.")

        out += section("Pins")
        out += list_table(["pin", "direction", "function"], [
            ["inp, inn", "input", "NRZ data, 300 mVppd differential around vcm, from a 100 ohm "
                                  "differential source with 150 ps edges"],
            ["data", "input", "the same bit at vddd logic levels, for the logic and the swap of the Q "
                              "reference"],
            ["strobe", "input", "100 MHz clock whose rising edge follows each bit boundary by the "
                                "target delay"],
            ["vrefp, vrefn", "input", f"Q reference around vcm (VREF, {number(self.vref_mv())} mV "
                                      "differential in the testbenches, through 1 kohm)"],
            ["rst_n", "input", "logic reset, active low; both codes restart at mid-scale (32)"],
            ["outp, outn", "output", "shaped data, 300 mVppd differential, into the port driver "
                                     "(100 fF per side)"],
            ["vcm", "output", "common-mode reference for the data driver, high impedance, no DC load"],
            ["vdd", "supply", "analog supply"],
            ["vddd", "supply", "supply of the logic and the code drivers"],
            ["vss", "supply", "ground"]], [15, 12, 73])

        out += section("Operating conditions")
        out += list_table(["parameter", "minimum", "typical", "maximum", "unit"], [
            ["supply, vdd and vddd", number(min(vdd)), number(typical["vdd"]), number(max(vdd)), "V"],
            ["temperature", number(min(temps)), number(typical["temp"]), number(max(temps)), "C"],
            ["data rate, NRZ", "", "100", "", "Mb/s"],
            ["input swing, differential", "", "300", "", "mVppd"],
            ["strobe, rising edge after each bit boundary", "", number(TARGET_NS), "", "ns"],
            ["VREF, differential", "", number(self.vref_mv()), "", "mV"],
            ["output load, each side", "", "100", "", "fF"]], [46, 13, 13, 13, 15])
        out += paragraph(
            "The strobe's place sets the delay that the loop holds, so a host that moves the strobe "
            "moves the output's zero crossings with it. The benches run at these corners, each with "
            "the kit's models of its process and passives:")
        out += list_table(["corner", "process", "supply (V)", "temperature (C)", "resistors, capacitors"],
                          [[corner["name"], corner.get("process", ""), number(corner["vdd"]),
                            number(corner["temp"]),
                            ", ".join(corner[key] for key in ("res", "cap") if key in corner) or "typical"]
                           for corner in self.config["corner"]])

        out += section("Results")
        out += paragraph(
            f"Every figure below comes from {self.run}. Its sign-off gave {riofil} the verdict "
            f"{self.report['verdict']} and {integ} the verdict {self.integ_report['verdict']}. "
            "OPEN means that everything that failed stands on the pending list.")
        out += paragraph(
            "Each figure is marked by its source. \"extracted layout\" means that the bench simulated "
            "the drawn integrator's extraction (Magic, capacitance only) with every other block as its "
            "schematic, \"schematic\" that it simulated schematics alone, \"model\" that it comes "
            "from the Python loop model, \"RTL\" from the logic's own bench in Icarus, and \"flow\" from "
            "the kit's stock OpenROAD flow on the logic. The margin is the distance of the worst figure "
            "from its nearer limit, negative outside it. A stretch row gates nothing. A row with no "
            "figure was not measured in this run, and gives the reason that stands in signoff/pending. "
            "The rows are defined under \"Row definitions\" below.")
        header = ["row", "limit", *corners, "margin", "status", "source", "run"]
        widths = [12, 9, *[10] * len(corners), 9, 12, 8, 7]
        out += list_table(header, self.row_lines(self.rows, self.values, self.config), widths)

        out += section("Goals", "~")
        out += paragraph(
            "The goals bound a formula of the rows' figures. Each model sigma must cover the "
            "comparator offset that the mismatch runs measured.")
        out += list_table(["goal", "value", "bound", "figure", "status", "source", "run"],
                          self.goal_lines(), [20, 30, 8, 8, 16, 10, 8])

        supply = self.values.get("supply_current", [])
        area = self.integ_report["figures"].get("integ.area_um2")
        drc = self.integ_report["checks"].get("drc", {})
        lvs = self.integ_report["checks"].get("lvs", {})
        if area is None or not drc.get("items") or not lvs.get("items"):
            raise DatasheetError(f"{integ}/report.json has no area, DRC or LVS result")
        power = self.optional("logic power", lambda: logic_power(self.spec_folder("flow")))
        logic = "not included above, and not measured"
        if power:
            logic += (f". The flow's estimate at OpenSTA's default switching activity, {number(power[0])} mW "
                      f"at the slow and {number(power[1])} mW at the fast Liberty corner, is not a measurement")
        out += section("Summary", "~")
        out += list_table(["quantity", "figure", "source"], [
            ["supply current of the analog transistors and the code drivers (vdd and vddd), "
             "codes 63 and 63",
             figure_text(supply) + " mA at " + ", ".join(figure.corner for figure in supply)
             if supply else "no figure", self.source("idd")],
            ["current of the adapt logic on vddd", logic, "flow"],
            ["area of the drawn integrator (integ)", f"{number(area)} um2", "extracted layout"],
            ["DRC of integ, the kit's KLayout deck",
             f"{drc['status']}: {self.item_text(drc)}", "layout"],
            ["LVS of integ, Magic and netgen", f"{lvs['status']}: {self.item_text(lvs)}", "layout"]],
            [45, 40, 15])

        out += section("The filter at the settled codes")
        if settled:
            out += paragraph(
                "The settled bench acquires with the loop from predicted codes, freezes the codes "
                "where they parked and then runs .ac, a 10 MHz transient for HD3 and .noise. fo and Q "
                "are those of the bare biquad, from the -3 dB points of the bandpass node. The output "
                "stage adds a pole near 600 MHz and its own delay, so the loop settles the bare biquad "
                "above 70 MHz and Q 0.7 to hold the delay of the waveform that leaves the block. DC "
                "gain is from the differential input pins to outp and outn.")
            out += list_table(["corner", "fo code", "q code", "fo (MHz)", "Q", "DC gain (dB)"],
                              [[corner, number(settled[corner]["fo_code"]), number(settled[corner]["q_code"]),
                                number(settled[corner]["fo_mhz"]), number(settled[corner]["q_settled"]),
                                number(settled[corner]["dc_gain_db"])] for corner in corners])
        out += self.plot_or_note(
            "response.png",
            "Lowpass response (outp - outn) at the settled codes, against its gain at 1 kHz. "
            + self.caption("settled", corners),
            f"No plot of the lowpass response: the settled bench of {self.run} wrote no response.dat.")

        out += section("Acquisition and settling")
        if counts:
            out += paragraph(
                "After reset both codes start at mid-scale (32) and acquire. In the restart runs the "
                "loop first parks from predicted codes, then both codes are loaded 8 LSB below or above "
                "where they parked and acquire again. The counts are data transitions up to the park.")
            out += list_table(["corner", "from reset", "parked fo, q", "from -8 LSB", "from +8 LSB"],
                              [[corner, number(counts[corner]["reset"]["acquire_transitions"]),
                                f"{number(counts[corner]['reset']['settled_fo_code'])}, "
                                f"{number(counts[corner]['reset']['settled_q_code'])}",
                                number(counts[corner]["-8"]["settle_transitions"]),
                                number(counts[corner]["+8"]["settle_transitions"])] for corner in corners])
        out += self.plot_or_note(
            "codes.png",
            "fo and q codes at each strobe, from reset and from 8 LSB below and above the park. "
            + self.caption("loop", ["CORNER, CORNER_start_lsb_-8 and CORNER_start_lsb_8 at "
                                    + ", ".join(corners)]),
            f"No plot of the acquisition: a loop run of {self.run} is missing.")

        out += section("Crossing times by pattern class")
        if means:
            out += paragraph(
                "Each zero crossing of the output over one PRBS-7 period after the park is taken "
                "against its nearest strobe edge and sorted into its class, 16 crossings a class. The "
                "delay is the mean of the four class means, and the spread is the latest class mean "
                "less the earliest. On an ideal 70 MHz, Q 0.7 biquad the crossings after a single-bit "
                "run come 55 to 61 ps late and the others as early, so the classes split by pattern "
                "even without offset. A parked code that dithers on a pair widens each class, since "
                "its crossings come from both codes.")
            rows = []
            for corner in corners:
                spread, earliest, latest = classes.class_spread(means[corner])
                rows.append([corner, *[number(means[corner][name]) for name in classes.CLASSES],
                             number(np.mean(list(means[corner].values()))),
                             f"{number(spread)} ({classes.LABELS[earliest]} to {classes.LABELS[latest]})"])
            out += list_table(["corner", *[classes.LABELS[name] + " (ps)" for name in classes.CLASSES],
                               "delay (ps)", "spread (ps), earliest to latest class"], rows)
        out += self.plot_or_note(
            "classes.png",
            "Crossing times of the four classes at the settled codes, each crossing and its class "
            "mean. " + self.caption("loop", corners),
            f"No plot of the crossing classes: a loop run of {self.run} is missing.")

        out += section("Code wander in the loop model")
        out += paragraph(
            "The loop model takes the fo code's peak-to-peak wander after the park over long "
            "records, with the offsets of both comparators swept to 3 sigma of the mismatch runs. "
            "The specification allows 2 LSB (row fo_code_wander).")
        out += self.plot_or_note(
            "wander.png",
            "Worst fo code wander over the record phases against the offsets of both comparators. "
            f"From {escape(self.run)}, model bench (model), runs {', '.join(corners)}.",
            "no model run")

        out += section("The drawn integrator")
        out += paragraph(
            f"The integrator cell is drawn by a gdstk script with common-centroid input pairs and its "
            f"two cap_cmim capacitors beside them. Its area is {number(area)} um2. In this run the "
            f"kit's KLayout DRC gave {drc['status']} ({self.item_text(drc)}) and LVS by Magic and "
            f"netgen gave {lvs['status']} ({self.item_text(lvs)}). Its own row holds the CMFB phase "
            f"margin of the extracted cell in the schematic biquad.")
        out += list_table(["row", "limit", *corners, "margin", "status", "source", "run"],
                          self.row_lines(self.integ_rows, self.integ_values, self.integ_config), widths)
        picture = self.root / "doc/integ_layout.png"
        if not picture.is_file():
            raise DatasheetError(f"{picture}: no layout picture")
        out += [".. figure:: integ_layout.png", "",
                "   Layout of integ, drawn by ``make layout-png`` from the GDS of the layout script "
                "(committed with the project, not made by this run).", ""]

        out += section("Row definitions")
        out += list_table(["row", "definition"],
                          [[f"``{row.name}``", escape(row.about)] for row in self.rows.values()]
                          + [[f"``{row.name}`` ({integ})", escape(row.about)]
                             for row in self.integ_rows.values()], [25, 75])
        if self.missing:
            out += section("Inputs missing from this run")
            out += [f"- {escape(line)}" for line in self.missing] + [""]
        return out


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff",
                        help="signoff's output folder of the run (default build/signoff)")
    parser.add_argument("--run", required=True, help="name of the run, printed with every figure")
    parser.add_argument("--allow-missing", action="store_true",
                        help="print a note in place of a plot whose input the run did not write")
    parser.add_argument("--output", default=str(ROOT / "doc/datasheet.rst"),
                        help="the document; its plots go in the folder of the same name")
    options = parser.parse_args(arguments)
    try:
        sheet = Datasheet(options.folder, options.run, options.allow_missing)
        sheet.write(options.output)
    except (DatasheetError, measure.MeasureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for line in sheet.missing:
        print(f"datasheet: missing {line}")
    print(f"datasheet: wrote {options.output} and {len(sheet.plots)} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
