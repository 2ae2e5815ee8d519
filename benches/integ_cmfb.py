"""CMFB loop of the drawn integrator in its place at X2, at the fo and Q code extremes."""

import importlib.util
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from riofil import bench, loopgain  # noqa: E402
from riofil.deck import inline  # noqa: E402

ROOT = Path.cwd()
FO_CODES = [0, 63]
Q_CODES = [0, 63]

spec = importlib.util.spec_from_file_location("cmfb", Path(__file__).resolve().parent / "cmfb.py")
cmfb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cmfb)


def fail(message):
    raise SystemExit(f"integ_cmfb: {message}")


# loop break

def broken_netlist(text):
    """integ_brk, with every sense gate on port brk_gate and the sense net on port brk_ret."""
    copies, broken = cmfb.broken_cells(text)
    if "integ" not in broken:
        fail("found no CMFB sense device (NMOS, gate on the sense net, one end on vdd) under integ")
    count = sum(len(cmfb.sense_devices(lines)) for lines in cmfb.subcircuits(text).values())
    print(f"sense devices broken: {count}")
    return "\n".join(copies) + "\n"


# deck

def surround(defined):
    """Schematic cells around integ, the biquad with integ's break passed out, and the comparator loads."""
    cells = ["bias", "fodac", "gm", "gmo", "gmq", "diodeload", "comp_lp", "comp_bp"]
    lines = [f".include $ROOT/cells/{cell}.spice" for cell in cells if cell not in defined]
    biquad = cmfb.subcircuits((ROOT / "cells/biquad.spice").read_text()).get("biquad")
    if biquad is None:
        fail("cells/biquad.spice holds no subcircuit biquad")
    header = biquad[0].split()
    body, count = [], 0
    for line in biquad[1:]:
        words = line.split()
        if words[0].lower().startswith("x"):
            cell, nodes = cmfb.instance_cell(words)
            if cell == "integ":
                if set(nodes[2:4]) != {"x2p", "x2n"}:
                    fail("integ in the biquad does not drive X2")
                line = " ".join([words[0]] + nodes + ["brk_gate", "brk_ret", "integ_brk"])
                count += 1
        body.append(line)
    if count != 1:
        fail(f"the biquad holds {count} integ instances, expected 1")
    lines += [" ".join(header[:1] + ["biquad_brk"] + header[2:] + ["brk_gate", "brk_ret"])] + body
    for cell, wiring in cmfb.COMPARATORS.items():
        ports = cmfb.subcircuits((ROOT / f"cells/{cell}.spice").read_text())[cell][0].split()[2:]
        if any(port not in wiring for port in ports):
            fail(f"{cell} has ports that the bench does not wire")
        lines.append(" ".join([f"x{cell.replace('_', '')}"] + [wiring[port] for port in ports] + [cell]))
    return "\n".join(lines)


def loop_gain(directory, fo_code, q_code, cells):
    """Frequency and return ratio of the X2 CM loop, broken at integ's sense gate, the rest of the biquad closed."""
    name = f"loop_fo{fo_code}_q{q_code}"
    lines = ["vsupply vdd 0 {vdd}", "vcodehigh codehigh 0 {vddd}"]
    for prefix, code in (("fo", fo_code), ("q", q_code)):
        lines += [f"r{prefix}{bit} {'codehigh' if (code >> bit) & 1 else '0'} {prefix}{bit} 1k" for bit in range(6)]
    lines += ["xbias ibias vdd 0 bias",
              "xdac fo0 fo1 fo2 fo3 fo4 fo5 ibias vcm vdd 0 fodac",
              "bdrivep drivep 0 v=v(vcm)", "bdriven driven 0 v=v(vcm)",
              "rdrivep drivep inp 50", "rdriven driven inn 50",
              inline(ROOT / "benches/reference.inc", ROOT),
              "cportp outp 0 100f", "cportn outn 0 100f",
              cmfb.wire_loads()]
    frame = "\n".join(lines)
    body = f"""{cells}
.include brk.spice
{frame}
xbiquad inp inn outp outn x1p x1n q0 q1 q2 q3 q4 q5 vcm vdd 0 brk_gate brk_ret biquad_brk
{loopgain.injection("brk_ret", "brk_gate")}
{{GUESS}}
.control
set num_threads=1
op
{cmfb.OP_CHECK}
{loopgain.control(name, "brk_ret", "brk_gate")}
.endc
"""
    cmfb.operating_point(cmfb.run_with_guesses(directory, name, body), name)
    try:
        return loopgain.measured(name, directory)
    except loopgain.LoopGainError as error:
        fail(f"{name}: {error}")


def main():
    directory = Path(bench.environment("SIGNOFF_DIR", "integ_cmfb"))
    directory.mkdir(parents=True, exist_ok=True)
    text = Path(bench.environment("SIGNOFF_NETLIST", "integ_cmfb")).read_text()
    (directory / "brk.spice").write_text(broken_netlist(text))
    cells = surround(cmfb.subcircuits(text))
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    worst = None
    for fo_code in FO_CODES:
        for q_code in Q_CODES:
            frequency, loop = loop_gain(directory, fo_code, q_code, cells)
            phase_margin, crossover, dc_gain = cmfb.margin(frequency, loop)
            print(f"case {corner} fo {fo_code} q {q_code}: margin {phase_margin:.1f} deg at {crossover / 1e6:.0f} MHz, "
                  f"DC loop gain {dc_gain:.2f}", flush=True)
            worst = phase_margin if worst is None else min(worst, phase_margin)
    print(f"pm_deg = {worst:.2f}")


if __name__ == "__main__":
    main()
