"""CMFB bench: return ratio of every CMFB loop of the biquad, and headroom at maximum codes."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from riofil import bench, loopgain  # noqa: E402
from riofil.deck import inline  # noqa: E402

ROOT = Path.cwd()
SENSE_NET = re.compile(r"(^|[_.])cm$")
PEAK_SWING = 0.075
CODES = [(0, 0), (0, 63), (63, 0), (63, 63)]
NODES = {"x1": ("x1p", "x1n"), "x2": ("x2p", "x2n"), "out": ("outp", "outn")}


def fail(message):
    raise SystemExit(f"cmfb: {message}")


# netlist text

def logical_lines(text):
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    found = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            found[name] = [line]
        elif name is not None:
            found[name].append(line)
            if keyword == ".ends":
                name = None
    return found


def instance_cell(words):
    """Cell name of an X line: the last word that is not a parameter."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[-1].lower(), plain[:-1]


def sense_devices(lines):
    """Indices of the CMFB sense devices: NMOS with the gate on the sense net and one end on vdd.

    They are found by their connections, not their names, because the
    extracted netlist of a drawn cell is flat and renumbered.
    """
    ports = lines[0].split()[2:]
    found = []
    for index, line in enumerate(lines[1:], 1):
        words = line.split()
        if not words[0].lower().startswith("x") or "sg13_lv_nmos" not in line.lower():
            continue
        drain, gate, source = words[1:4]
        if SENSE_NET.search(gate.lower()) and "vdd" in (drain.lower(), source.lower()) and "vdd" in ports:
            found.append(index)
    return found


def broken_cells(text):
    """Copies NAME_brk of the cells with a CMFB sense device, and of the cells that hold one.

    A copy has two more ports: brk_gate, which takes every sense gate, and the
    sense net. In the schematic the sense device of integ sits in its gm, so
    integ_brk passes gm_brk's ports through; the drawn integ is flat and
    holds its sense devices itself.
    """
    cells = subcircuits(text)
    copies, broken, done = [], {}, set()
    # children first, so a parent passes on the break of every cell it holds
    while len(done) < len(cells):
        ready = [name for name, lines in cells.items() if name not in done and all(
            instance_cell(line.split())[0] in done or instance_cell(line.split())[0] not in cells
            for line in lines[1:] if line.split()[0].lower().startswith("x"))]
        if not ready:
            fail("the netlist's cells hold each other in a cycle")
        for name in ready:
            done.add(name)
            lines = cells[name]
            header = lines[0].split()
            sense = sense_devices(lines)
            nets = {lines[index].split()[2] for index in sense}
            if len(nets) > 1:
                fail(f"the sense devices of {name} have their gates on {sorted(nets)}")
            body, passed = [], 0
            for index, line in enumerate(lines[1:], 1):
                words = line.split()
                if index in sense:
                    words[2] = "brk_gate"
                elif words[0].lower().startswith("x"):
                    cell, nodes = instance_cell(words)
                    if cell in broken:
                        params = [word for word in words[1:] if "=" in word]
                        words = [words[0]] + nodes + ["brk_gate", "brk_ret", broken[cell]] + params
                        passed += 1
                body.append(" ".join(words))
            if sense and passed:
                fail(f"{name} holds sense devices and a broken cell both")
            if sense:
                copies += [" ".join(header[:1] + [name + "_brk"] + header[2:] + ["brk_gate", nets.pop()])] + body
                broken[name] = name + "_brk"
            elif passed:
                copies += [" ".join(header[:1] + [name + "_brk"] + header[2:] + ["brk_gate", "brk_ret"])] + body
                broken[name] = name + "_brk"
    return copies, broken


def broken_netlist(netlist_text, biquad_text):
    """Cells with the sense gate broken, and one biquad per node with every CMFB instance on it broken.

    The instances on one node (three on X1) have their sense gates on one
    brk_gate and their sense nets on one brk_ret, so the node's loop is broken
    at a single net and double injection gives its return ratio. The sense
    nets all divide the same node's CM through equal resistors and capacitors,
    so tying them moves only the share of GmQ's larger sense gate.
    """
    lines, broken = broken_cells(netlist_text)
    for name in ("gm", "gmo", "gmq", "integ"):
        if name not in broken:
            fail(f"no CMFB sense device (NMOS, gate on the sense net, one end on vdd) in or under {name}")

    biquad = subcircuits(biquad_text).get("biquad")
    if biquad is None:
        fail("cells/biquad.spice holds no subcircuit biquad")
    header = biquad[0].split()
    for node, (positive, negative) in NODES.items():
        body, drivers = [], []
        for line in biquad[1:]:
            words = line.split()
            if words[0].lower().startswith("x"):
                cell, nodes = instance_cell(words)
                if cell in broken and {positive, negative} == set(nodes[2:4]):
                    params = [word for word in words[1:] if "=" in word]
                    line = " ".join([words[0]] + nodes + ["brk_gate", "brk_ret", broken[cell]] + params)
                    drivers.append(words[0].lower())
            body.append(line)
        if not drivers:
            fail(f"no transconductor in biquad drives node {node} ({positive}, {negative})")
        lines += [" ".join([header[0], f"biquad_brk_{node}"] + header[2:] + ["brk_gate", "brk_ret"])] + body
        print(f"node {node} breaks {', '.join(drivers)}")
    return "\n".join(lines) + "\n"


# decks

def wire_loads():
    """Estimated wire loads of the top level on the biquad's ports."""
    loads = []
    for line in logical_lines((ROOT / "cells/riofil.spice").read_text()):
        words = line.split()
        if words[0].lower().startswith("cwire") and words[1] in ("x1p", "x1n", "outp", "outn", "vcm"):
            loads.append(f"{words[0]} {words[1]} 0 {words[3]}")
    return "\n".join(loads)


# comparator ports by name, clock low; the reference pairs sit on the Q reference
COMPARATORS = {
    "comp_lp": {"inp": "outp", "inn": "outn", "refp": "vrefp", "refn": "vrefn", "pol": "0",
                "clk": "0", "dec": "declp", "vdd": "vdd", "vss": "0"},
    "comp_bp": {"inp": "x1p", "inn": "x1n", "refp": "vrefp", "refn": "vrefn", "pol": "0",
                "clk": "0", "dec": "decbp", "vdd": "vdd", "vss": "0"},
}


def comparator_loads():
    cells = subcircuits(Path(bench.environment("SIGNOFF_NETLIST", "cmfb")).read_text())
    lines = []
    for cell, wiring in COMPARATORS.items():
        if cell not in cells:
            fail(f"cell {cell} is not in the netlist")
        ports = cells[cell][0].split()[2:]
        unknown = [port for port in ports if port not in wiring]
        if unknown:
            fail(f"{cell} has ports {unknown} that the bench does not wire")
        lines.append(" ".join([f"x{cell.replace('_', '')}"] + [wiring[port] for port in ports] + [cell]))
    return "\n".join(lines)


def frame(fo_code, q_code):
    lines = ["vsupply vdd 0 {vdd}", "vcodehigh codehigh 0 {vddd}"]
    for prefix, code in (("fo", fo_code), ("q", q_code)):
        for bit in range(6):
            rail = "codehigh" if (code >> bit) & 1 else "0"
            lines.append(f"r{prefix}{bit} {rail} {prefix}{bit} 1k")
    lines += ["xbias ibias vdd 0 bias",
              "xdac fo0 fo1 fo2 fo3 fo4 fo5 ibias vcm vdd 0 fodac",
              "* data driver idle at vcm, Q reference around vcm",
              "bdrivep drivep 0 v=v(vcm)", "bdriven driven 0 v=v(vcm)",
              "rdrivep drivep inp 50", "rdriven driven inn 50",
              inline(ROOT / "benches/reference.inc", ROOT),
              "* comparators with their clock low, port driver, wires",
              comparator_loads(),
              "cportp outp 0 100f", "cportn outn 0 100f",
              wire_loads(),
              # The CM loop through X1 and X2 also has a latched state (X1 high,
              # X2 low), which a failed operating point can land in.
              "{GUESS}"]
    return "\n".join(lines) + "\n"


# Operating-point guesses, tried in turn until ngspice finds a DC solution
GUESSES = [
    ".option itl1=1000\n.nodeset v(x1p)=0.45 v(x1n)=0.45 v(xbiquad.x2p)=0.45 v(xbiquad.x2n)=0.45"
    " v(outp)=0.45 v(outn)=0.45",
    ".option itl1=1000 itl2=1000\n.nodeset v(vcm)=0.45 v(ibias)={vdd-0.55}",
    ".option itl1=1000 itl2=1000\n.nodeset v(vcm)=0.5 v(x1p)=0.5 v(x1n)=0.5 v(xbiquad.x2p)=0.5"
    " v(xbiquad.x2n)=0.5 v(outp)=0.5 v(outn)=0.5 v(ibias)={vdd-0.55}",
]


def run_with_guesses(directory, name, body):
    """Run a deck with an operating point that came from DC, trying each guess in turn."""
    for guess in GUESSES:
        output = run_deck(directory, name, body.replace("{GUESS}", guess))
        if "Transient op started" not in output:
            return output
    fail(f"{name}: no DC operating point with any guess, ngspice fell back to a transient one")


def run_deck(directory, name, body):
    return bench.run_deck("CMFB", directory, name, body, ROOT)


OP_CHECK = """let cm_x1 = (v(x1p) + v(x1n)) / 2 - v(vcm)
let cm_x2 = (v(xbiquad.x2p) + v(xbiquad.x2n)) / 2 - v(vcm)
let cm_out = (v(outp) + v(outn)) / 2 - v(vcm)
echo "op_check $&cm_x1 $&cm_x2 $&cm_out"
"""


def operating_point(output, name):
    """Refuse a run whose operating point came from a transient or sits off vcm."""
    if "Transient op started" in output:
        fail(f"{name}: no DC operating point, ngspice fell back to a transient one")
    for line in output.splitlines():
        if line.startswith("op_check"):
            errors = [abs(float(word)) for word in line.split()[1:]]
            if max(errors) > 0.15:
                fail(f"{name}: node CM off vcm by {1000 * max(errors):.0f} mV at the operating point")
            return
    fail(f"{name}: no operating point check in the log")


def loop_gain(directory, node, fo_code, q_code):
    """Frequency and return ratio of one node's CMFB loop, broken at its sense gates."""
    name = f"loop_{node}_{fo_code}_{q_code}"
    body = f""".include $ROOT/cells/biquad.spice
.include brk.spice
{frame(fo_code, q_code)}
xbiquad inp inn outp outn x1p x1n q0 q1 q2 q3 q4 q5 vcm vdd 0 brk_gate brk_ret biquad_brk_{node}
{loopgain.injection("brk_ret", "brk_gate")}
.control
set num_threads=1
op
{OP_CHECK}
{loopgain.control(name, "brk_ret", "brk_gate")}
.endc
"""
    operating_point(run_with_guesses(directory, name, body), name)
    try:
        return loopgain.measured(name, directory)
    except loopgain.LoopGainError as error:
        fail(f"{name}: {error}")


def margin(frequency, loop):
    try:
        return loopgain.phase_margin(frequency, loop)
    except loopgain.LoopGainError as error:
        fail(str(error))


def headroom(directory):
    """Least Vsd - Vdsat of the PMOS loads and output sources (less the peak swing) and of the DAC sources, codes (63, 63)."""
    netlist = Path(bench.environment("SIGNOFF_NETLIST", "cmfb")).read_text()
    cells = subcircuits(netlist)
    biquad = subcircuits((ROOT / "cells/biquad.spice").read_text())["biquad"]
    loads = []
    for line in biquad[1:]:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        cell, _ = instance_cell(words)
        paths = {"gm": [""], "gmo": [""], "gmq": [""], "integ": [], "diodeload": [""]}.get(cell)
        if paths is None:
            continue
        if cell == "integ":
            for inner in cells["integ"][1:]:
                inner_words = inner.split()
                if inner_words[0].lower().startswith("x") and instance_cell(inner_words)[0] == "gm":
                    paths.append(inner_words[0].lower() + ".")
            cell = "gm"
        for device in cells[cell][1:]:
            device_words = device.split()
            if device_words[0].lower().startswith("xml") and "sg13_lv_pmos" in device.lower():
                for path in paths:
                    loads.append(f"xbiquad.{words[0].lower()}.{path}{device_words[0].lower()}")
    sources = []
    for device in cells["fodac"][1:]:
        device_words = device.split()
        if "sg13_lv_pmos" in device.lower() and "ibias" == device_words[2] and device_words[1] != "ibias":
            sources.append("xdac." + device_words[0].lower())
    if not loads or not sources:
        fail("no PMOS loads or DAC sources found for the headroom check")
    probes = [f"@n.{device}.nsg13_lv_pmos[{quantity}]"
              for device in loads + sources for quantity in ("vds", "vdss")]
    prints = "\n".join(f"print {probe}" for probe in probes)
    body = f""".include $ROOT/cells/biquad.spice
{frame(63, 63)}
xbiquad inp inn outp outn x1p x1n q0 q1 q2 q3 q4 q5 vcm vdd 0 biquad
.control
set num_threads=1
op
{OP_CHECK}
{prints}
.endc
"""
    output = run_with_guesses(directory, "headroom", body)
    operating_point(output, "headroom")
    values = {}
    for line in output.splitlines():
        if line.startswith("@n.") and "=" in line:
            probe, value = line.split("=")
            values[probe.strip()] = abs(float(value))

    def least(devices, swing):
        worst = None
        for device in devices:
            key = f"@n.{device}.nsg13_lv_pmos"
            if f"{key}[vds]" not in values or f"{key}[vdss]" not in values:
                fail(f"no vds or vdss printed for {device}")
            spare = values[f"{key}[vds]"] - values[f"{key}[vdss]"] - swing
            if worst is None or spare < worst[0]:
                worst = (spare, device)
        return worst
    return least(loads, PEAK_SWING), least(sources, 0.0)


def main():
    directory = Path(bench.environment("SIGNOFF_DIR", "cmfb"))
    directory.mkdir(parents=True, exist_ok=True)
    netlist_text = Path(bench.environment("SIGNOFF_NETLIST", "cmfb")).read_text()
    biquad_text = (ROOT / "cells/biquad.spice").read_text()
    text = broken_netlist(netlist_text, biquad_text)
    (directory / "brk.spice").write_text(text)
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    worst = None
    for fo_code, q_code in CODES:
        for node in NODES:
            frequency, loop = loop_gain(directory, node, fo_code, q_code)
            phase_margin, crossover, dc_gain = margin(frequency, loop)
            where = "no crossover" if crossover is None else f"at {crossover / 1e6:.0f} MHz"
            print(f"case {corner} fo {fo_code} q {q_code} node {node}: margin {phase_margin:.1f} deg "
                  f"{where}, DC loop gain {dc_gain:.2f}, peak {np.abs(loop).max():.2f}", flush=True)
            if worst is None or phase_margin < worst:
                worst = phase_margin
    print(f"pm_deg = {worst:.2f}")

    (load_spare, load_device), (dac_spare, dac_device) = headroom(directory)
    print(f"headroom at codes 63 63: load {load_device}, DAC source {dac_device}")
    print(f"headroom_load_mv = {1000 * load_spare:.1f}")
    print(f"headroom_dac_mv = {1000 * dac_spare:.1f}")


if __name__ == "__main__":
    main()
