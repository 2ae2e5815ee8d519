"""Layout of integ: gm, its two integrating capacitors and the bleeders, sized from the netlists."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GM_DEVICES = ["xmin", "xmip", "xmln", "xmlp", "xrsp", "xrsn", "xcsp", "xcsn", "xms", "xmref", "xmd", "xmt"]
INTEG_DEVICES = ["xgm", "xcp", "xcn", "xmbp", "xmbn"]

# The CMFB pair is drawn as two units each, so that it can sit as ABBA like the input pair.
UNITS = {"xms": 2, "xmref": 2}

# SG13G2 layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL = 25

TRACK = 0.8
WIRE = 0.2
GAP = 0.5
COLUMNS = ["outp", "cm", "outn", "pg", "vdd", "vss", "vcm", "inp", "inn", "cs"]
SPACED = {"pg": 1.2, "vdd": 1.2}
PORTS = ["inp", "inn", "outp", "outn", "vcm", "vdd", "vss"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def fail(message):
    raise SystemExit(f"integ.py: {message}")


def snap(value):
    return round(value / 0.005) * 0.005


# netlists

def micrometres(text):
    match = re.fullmatch(r"([-+0-9.e]+)([fpnum]?)", text.lower())
    if not match:
        fail(f"cannot read the size {text}")
    return float(match[1]) * SCALE.get(match[2], 1) * 1e6


def subcircuit(path, name):
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == name:
            inside = True
            ports = words[2:]
        elif inside and words[0] == ".ends":
            break
        elif inside:
            lines.append(line.lower())
    if not inside:
        fail(f"{path} holds no subcircuit {name}")
    devices = {}
    for line in lines:
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        sizes = dict(word.split("=") for word in words[1:] if "=" in word)
        devices[words[0]] = {"nodes": plain[:-1], "model": plain[-1], "sizes": sizes}
    return ports, devices


def read_netlists():
    gm_ports, gm = subcircuit(ROOT / "cells/gm.spice", "gm")
    _, integ = subcircuit(ROOT / "cells/integ.spice", "integ")
    for name, found, where in [*((one, gm, "gm") for one in GM_DEVICES), *((one, integ, "integ") for one in INTEG_DEVICES)]:
        if name not in found:
            fail(f"device {name} is missing from cells/{where}.spice")
    if integ["xgm"]["model"] != "gm":
        fail("xgm in integ is no instance of gm")
    outer = dict(zip(gm_ports, integ["xgm"]["nodes"]))
    devices = {name: integ[name] for name in INTEG_DEVICES[1:]}
    for name in GM_DEVICES:
        device = dict(gm[name])
        device["nodes"] = [outer.get(node, node) for node in device["nodes"]]
        devices[name] = device
    return devices


# kit PCells

def pcell_requests(devices):
    requests, names = [], {}
    for name, device in devices.items():
        sizes, model = device["sizes"], device["model"]
        if sizes.get("m", "1") != "1":
            fail(f"{name}: m={sizes['m']} has no drawing; draw separate instances or fingers")
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            units = int(sizes.get("ng", "1")) * UNITS.get(name, 1)
            width = micrometres(sizes["w"]) / units
            if abs(width * 100 - round(width * 100)) > 1e-6:
                fail(f"{name}: a finger of {width:.4f} um is off the 10 nm grid and would get no contacts")
            parameters = {"w": f"{width:.3f}u", "l": f"{micrometres(sizes['l']):.3f}u", "ng": 1}
            kind = model[-4:]
        elif model == "cap_cmim":
            parameters = {"w": f"{micrometres(sizes['w']):.3f}u", "l": f"{micrometres(sizes['l']):.3f}u"}
            kind, units = "cmim", 1
        elif model == "rhigh":
            parameters = {"w": f"{micrometres(sizes['w']):.3f}u", "l": f"{micrometres(sizes['l']):.3f}u"}
            kind, units = "rhigh", 1
        else:
            fail(f"{name}: no drawing for model {model}")
        cell = "integ_" + kind + "_" + "_".join(f"{key}{value}" for key, value in parameters.items() if key != "ng")
        cell = cell.replace(".", "p").replace("u", "")
        names[name] = (cell, units)
        requests.append([cell, kind, parameters])
    unique = list({request[0]: request for request in requests}.values())
    return unique, names


def kit_cells(devices, folder):
    requests, names = pcell_requests(devices)
    path = folder / "integ_pcells.gds"
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, str(ROOT / "layout/pcells.py"), str(path)], input=json.dumps(requests), text=True, check=True)
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    return {name: (cells[cell], units) for name, (cell, units) in names.items()}


# drawing

class Drawing:
    def __init__(self):
        self.top = gdstk.Cell("integ")
        self.ends = {net: [] for net in COLUMNS}
        self.track_stops = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                     layer=layer[0], datatype=layer[1]))

    def via(self, level, x, y):
        """A cut between metal level and level + 1, with pads of minimum area on both."""
        cut = 0.42 if level == 5 else 0.19
        self.box(VIA[level], x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
        for metal in (level, level + 1):
            # Narrow pads let drain and source of a short device reach the same track.
            wide, high = (1.64, 1.64) if metal == 6 else (0.62, 0.62) if level == 5 else (0.29, 0.5)
            self.box(METAL[metal], x - wide / 2, y - high / 2, x + wide / 2, y + high / 2)

    def place(self, cell, x, y, rotation=0):
        reference = gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation)
        self.top.add(reference)
        return reference


def boxes(reference, layer):
    return sorted((polygon.bounding_box() for polygon in reference.get_polygons(layer=layer[0], datatype=layer[1])),
                  key=lambda box: (box[0][0], box[0][1]))


def activ_width(cell):
    found = [polygon.bounding_box() for polygon in cell.get_polygons(layer=ACTIV[0], datatype=ACTIV[1])]
    return max(box[1][0] for box in found) - min(box[0][0] for box in found)


def row_width(units):
    return sum(activ_width(cell) for cell, *_ in units) + GAP * (len(units) - 1)


def mos_row(drawing, units, right, y, above, below, p_type=False):
    """One row of single-finger transistors ending at right, source left, drain right, gates contacted below.

    units holds (cell, drain, gate, source). Drains and sources reach the M2 tracks
    in above, gates those in below. Returns the row's start and its lowest and highest track.
    """
    x, top = snap(right - row_width(units)), 0.0
    start = x
    for cell, *_ in units:
        top = max(top, cell.bounding_box()[1][1])
    tracks = {net: y + top + 0.6 + TRACK * k for k, net in enumerate(above)}
    tracks |= {("gate", net): y - 0.9 - TRACK * k for k, net in enumerate(below)}
    spans = {}

    for cell, drain, gate, source in units:
        reference = drawing.place(cell, x, y)
        metal = boxes(reference, METAL[1])
        activ = boxes(reference, ACTIV)
        poly = boxes(reference, GATPOLY)
        activ_bottom = min(box[0][1] for box in activ)
        poly_bottom = min(box[0][1] for box in poly)

        # source and drain up to their tracks; a diode's drain stays on its gate
        diode = drain == gate != source
        for box, net in ((metal[0], source), (metal[-1], drain))[:1 if diode else 2]:
            centre = (box[0][0] + box[1][0]) / 2
            drawing.box(METAL[1], centre - 0.08, box[0][1], centre + 0.08, tracks[net])
            drawing.via(1, centre, tracks[net])
            spans.setdefault(net, []).append(centre)

        # gate contact below the channel, then down to its track
        centre = (poly[0][0][0] + poly[-1][1][0]) / 2
        contact_top = min(poly_bottom, activ_bottom - 0.18) - 0.07
        drawing.box(GATPOLY, centre - 0.15, contact_top - 0.23, centre + 0.15, poly_bottom + 0.01)
        drawing.box(CONT, centre - 0.08, contact_top - 0.16, centre + 0.08, contact_top)
        drawing.box(METAL[1], centre - 0.13, contact_top - 0.21, centre + 0.13, contact_top + 0.05)

        # A dummy's gate is tied to its own source and a diode's to its drain, so
        # that no supply's gate track runs beside the CMFB's and pg needs one track.
        dummy = drain == gate == source
        if dummy or diode:
            tied = metal[-1] if diode else metal[0]
            tied_x = (tied[0][0] + tied[1][0]) / 2
            drawing.box(METAL[1], min(tied_x - 0.08, centre), contact_top - 0.21, max(tied_x + 0.08, centre),
                        contact_top + 0.05)
            drawing.box(METAL[1], tied_x - 0.08, contact_top - 0.21, tied_x + 0.08, tied[0][1] + 0.1)
        if not dummy:
            drawing.box(METAL[1], centre - 0.1, contact_top - 0.21, centre + 0.1, tracks[("gate", gate)])
            drawing.via(1, centre, tracks[("gate", gate)])
            spans.setdefault(("gate", gate), []).append(centre)

        x = snap(max(box[1][0] for box in activ) + GAP)

    # one implant over the whole row, since the gaps between devices are below pSD.b
    if p_type:
        drawing.box(PSD, start - 0.18, y - 0.3, x - GAP + 0.18, y + top - 0.31 + 0.3)
    for key, track_y in tracks.items():
        net = key[1] if isinstance(key, tuple) else key
        drawing.ends[net].append((min(spans[key]) - 0.2, track_y, 2))
        drawing.track_stops[(net, track_y)] = max(spans[key]) + 0.2
    return start, min(tracks.values()), max(tracks.values())


def tap_ring(drawing, x0, y0, x1, y1, p_type):
    """A substrate (p_type) or well tie ring, 0.5 um wide, its Metal1 ring over it."""
    width = 0.5
    for box in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        drawing.box(ACTIV, *box)
        drawing.box(METAL[1], *box)
        if p_type:
            drawing.box(PSD, box[0] - 0.1, box[1] - 0.1, box[2] + 0.1, box[3] + 0.1)
    pitch = 0.5
    for start, stop, fixed, horizontal in ((x0 + 0.6, x1 - 0.6, y0 + 0.25, True), (x0 + 0.6, x1 - 0.6, y1 - 0.25, True),
                                           (y0 + 0.6, y1 - 0.6, x0 + 0.25, False), (y0 + 0.6, y1 - 0.6, x1 - 0.25, False)):
        count = int((stop - start - 0.16) / pitch) + 1
        for k in range(count):
            along = start + k * pitch + 0.08
            x, y = (along, fixed) if horizontal else (fixed, along)
            drawing.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def draw(devices, kit):
    drawing = Drawing()

    def units(name):
        cell, count = kit[name]
        drain, gate_net, source = devices[name]["nodes"][:3]
        return [(cell, drain, gate_net, source)] * count

    def dummy(name, net):
        cell, _ = kit[name]
        return (cell, net, net, net)

    # input pair, ABBA ABBA between dummies
    a, b = units("xmin"), units("xmip")
    if len(a) != len(b) or len(a) % 2:
        fail("the input pair needs an even and equal number of fingers on each side")
    pair = [dummy("xmin", "vss")]
    for k in range(len(a) // 2):
        pair += [a[2 * k], b[2 * k], b[2 * k + 1], a[2 * k + 1]]
    pair += [dummy("xmin", "vss")]

    # CMFB pair ABBA with the sense units inside, the tail, bleeders, loads around the CMFB diode
    sense, reference = units("xms"), units("xmref")
    cmfb = [*units("xmt"), dummy("xms", "vss"), reference[0], sense[0], sense[1], reference[1], dummy("xms", "vss")]
    bleeders = [*units("xmbp"), *units("xmbn")]
    loads = [dummy("xmln", "vdd"), units("xmln")[0], units("xmd")[0], units("xmlp")[0], dummy("xmln", "vdd")]

    # Every row ends at the same x next to the columns, so that the CMFB's
    # inner nets (pg, cs, cm) stay short: their capacitance sets the loop's
    # second poles.
    core = max(row_width(row) for row in (pair, cmfb, bleeders, loads))
    pair_below = ["inp", "inn"]
    y = 1.0 + TRACK * len(pair_below)
    _, low, high = mos_row(drawing, pair, core, y, ["vss", "outn", "outp"], pair_below)
    bottom = low
    y = high + 0.9 + 0.9
    _, low, high = mos_row(drawing, bleeders, core, y, ["outp", "outn", "vss"], ["vdd"])

    # substrate ring around the pair and bleeders
    ring = (-1.2, bottom - 1.0, core + 1.2, high + 1.0)
    tap_ring(drawing, *ring, True)
    drawing.ends["vss"].append((ring[2] - 0.25, ring[1] + 0.25, 1))

    # PMOS in their well
    pmos_below = ["pg"]
    y = ring[3] + 2.5 + 0.9 + TRACK * len(pmos_below)
    start, low, high = mos_row(drawing, loads, core, y, ["outn", "outp", "vdd"], pmos_below, p_type=True)
    well_ring = (start - 1.2, low - 1.0, core + 1.2, high + 1.0)
    tap_ring(drawing, *well_ring, False)
    drawing.box(NWELL, well_ring[0] - 0.5, well_ring[1] - 0.5, well_ring[2] + 0.5, well_ring[3] + 0.5)
    drawing.ends["vdd"].append((well_ring[2] - 0.25, well_ring[3] - 0.25, 1))

    # The CMFB pair and tail sit above the well in a ring of their own, next to
    # the sense resistors and the loads' gates, so that cm and pg stay short.
    cmfb_below = ["cm", "vcm"]
    y = well_ring[3] + 2.5 + 0.9 + TRACK * len(cmfb_below)
    start, low, high = mos_row(drawing, cmfb, core, y, ["pg", "cs", "vss", "vdd"], cmfb_below)
    cmfb_ring = (start - 1.2, low - 1.0, core + 1.2, high + 1.0)
    tap_ring(drawing, *cmfb_ring, True)
    drawing.ends["vss"].append((cmfb_ring[2] - 0.25, cmfb_ring[1] + 0.25, 1))
    right = well_ring[2] + 0.5

    # One column for each net beside the rows. The sense net runs between the outputs and pg is set apart, because their
    # capacitance sets the CMFB loop's second poles. Above all, cm's capacitance
    # to ground detunes the bypassed sense divider, while its coupling to both
    # outputs only adds to the sense capacitors.
    column_x, x = {}, right + 1.5
    for net in COLUMNS:
        x += SPACED.get(net, 0.0)
        column_x[net] = x
        x += TRACK
    channel_right = column_x[COLUMNS[-1]] + 1.0

    # Sense capacitors above the CMFB ring, each bottom plate's via stack landing
    # on the cm column itself, since an M4 line there would add to cm's capacitance.
    cap_y = cmfb_ring[3] + 1.0
    for name in ("xcsp", "xcsn"):
        size = kit[name][0].bounding_box()
        x = column_x["cm"] - 0.6 - size[1][0]
        cap_y = capacitor(drawing, kit[name][0], devices[name]["nodes"], x, cap_y - size[0][1], 1)

    # sense resistors above, side by side, outputs on the left
    body = micrometres(devices["xrsp"]["sizes"]["l"])
    y = max(cmfb_ring[3], cap_y) + 2.0
    for name, offset in (("xrsp", 0.0), ("xrsn", 2.4)):
        cell, _ = kit[name]
        out, sense_node = devices[name]["nodes"][:2]
        placed = drawing.place(cell, right - body, y + offset, rotation=-math.pi / 2)
        pads = boxes(placed, METAL[1])
        left, right_pad = pads[0], pads[-1]
        for pad, net, lift in ((left, out, 0.8), (right_pad, sense_node, 0.0)):
            centre_x = (pad[0][0] + pad[1][0]) / 2
            centre_y = (pad[0][1] + pad[1][1]) / 2
            drawing.via(1, centre_x, centre_y)
            if lift:
                drawing.box(METAL[2], centre_x - 0.15, centre_y, centre_x + 0.15, centre_y + lift)
            drawing.ends[net].append((centre_x - 0.2, centre_y + lift, 2))

    # integrating capacitors, one either side
    middle = (bottom + ring[3]) / 2
    size = kit["xcp"][0].bounding_box()
    span = size[1][0] - size[0][0]
    capacitor(drawing, kit["xcp"][0], devices["xcp"]["nodes"], -1.2 - 4.0 - span, middle - span / 2, 1)
    capacitor(drawing, kit["xcn"][0], devices["xcn"]["nodes"], channel_right + 4.0, middle - span / 2, -1)

    # columns, and every track or line run onto its column
    for net, x in column_x.items():
        ends = drawing.ends[net]
        if not ends:
            fail(f"nothing connects to {net}")

        # a net on one track of one row needs no column
        if len(ends) == 1 and ends[0][2] == 2 and net not in PORTS:
            start, y, _ = ends[0]
            drawing.box(METAL[2], start, y - WIRE / 2, drawing.track_stops[(net, y)], y + WIRE / 2)
            drawing.top.add(gdstk.Label(net, (snap(start + 0.1), snap(y)), layer=METAL[2][0], texttype=LABEL))
            continue

        ys = [end[1] for end in ends]
        drawing.box(METAL[3], x - 0.145, min(ys) - 0.25, x + 0.145, max(ys) + 0.25)
        for start, y, level in ends:
            if level == 1:
                drawing.box(METAL[2], start, y - WIRE / 2, x + 0.2, y + WIRE / 2)
                drawing.via(1, start, y)
                drawing.via(2, x, y)
            elif level == 2:
                drawing.box(METAL[2], min(start, x), y - WIRE / 2, max(start, x) + 0.2, y + WIRE / 2)
                drawing.via(2, x, y)
            else:
                drawing.box(METAL[4], min(start, x) - 0.2, y - 0.2, max(start, x) + 0.2, y + 0.2)
                drawing.via(3, x, y)
        label_y = max(ys) + 0.1
        drawing.top.add(gdstk.Label(net, (x, snap(label_y)), layer=METAL[3][0], texttype=LABEL))
    return drawing


def capacitor(drawing, cell, nodes, x, y, facing):
    """A MIM capacitor at (x, y), its top plate and bottom plate brought out on M4 towards facing (+1 right)."""
    top_net, bottom_net = nodes[:2]
    placed = drawing.place(cell, x, y)
    (x0, y0), (x1, y1) = placed.bounding_box()
    edge = x1 if facing > 0 else x0

    # bottom plate tab on Metal5, then down to M4
    tab_y = y0 + 1.0
    drawing.box(METAL[5], edge - facing * 0.5, tab_y - 0.6, edge + facing * 1.2, tab_y + 0.6)
    drawing.via(4, edge + facing * 0.6, tab_y)
    drawing.ends[bottom_net].append((edge + facing * 0.6, tab_y, 4))

    # top plate out on TopMetal1 past the bottom plate, then down to M4
    plate = boxes(placed, METAL[6])[0]
    top_y = (plate[0][1] + plate[1][1]) / 2
    inner = plate[1][0] if facing > 0 else plate[0][0]
    far = edge + facing * 2.8
    drawing.box(METAL[6], inner - facing * 1.0, top_y - 1.0, far + facing * 0.82, top_y + 1.0)
    drawing.via(5, far, top_y)
    drawing.via(4, far, top_y)
    drawing.ends[top_net].append((far, top_y, 4))
    return y1 + 1.5


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/integ.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    devices = read_netlists()
    kit = kit_cells(devices, output.parent)
    drawing = draw(devices, kit)
    library = gdstk.Library("integ", unit=1e-6, precision=1e-9)
    library.add(drawing.top, *drawing.top.dependencies(True))
    library.write_gds(str(output))
    print(f"integ.py: wrote {output}")


if __name__ == "__main__":
    main()
