#!/usr/bin/env python3
"""Size the transconductor core from the sg13_lv gm/ID tables of gmid.sp."""
import math
import sys
from pathlib import Path

import numpy as np

# design targets at the typical corner
FO = 75e6           # bare biquad fo at the typical settled code (the loop settles about 7% above)
C_NODE = 1e-12      # integrating capacitance per node side, gates and wiring included
GMID_IN = 10.5      # input pairs, for headroom and linearity
CODE_MID = 32
BASE_LSB = 13       # 17 left the ss_hot and ff_cold settled codes 11 LSB from the rails
MATCH_UNITS = 48    # DAC units at which the replica runs at the density of xm1 (8 x 6 units)
CAP_SCALE = 0.93    # centres the ss_hot and ff_cold settled codes, from the corner sweep
K_CMFB = 5          # load to CMFB-diode ratio
Q_STEP = 0.02       # damping step per q LSB
Q_BARE = 0.735
C_MIM = 1.5e-15     # cap_cmim per um2
R_SHEET_RPPD = 260.0
FINGER_W = 1.35     # um, the finger shared by input, replica and bias devices
UNIT_GQ = (0.3, 1.2)  # um, GmQ unit; wider and longer than minimum to track the input finger


def load(folder, name):
    data = np.loadtxt(Path(folder) / f"{name}.dat")
    vgs, ids, gm, gds, cgg = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    return dict(vgs=vgs, id=ids, gm=gm, gds=gds, cgg=cgg, gmid=gm / np.maximum(ids, 1e-15))


def at_gmid(table, gmid):
    """Operating point at a gm/ID on the strong-inversion side of the table (w = 1 um)."""
    peak = int(np.argmax(table["gmid"]))
    g = table["gmid"][peak:][::-1]
    if not g[0] <= gmid <= g[-1]:
        raise ValueError(f"gm/ID {gmid} outside the table ({g[0]:.1f} to {g[-1]:.1f})")

    def pick(key):
        return float(np.interp(gmid, g, table[key][peak:][::-1]))

    idw = pick("id")
    return dict(vgs=pick("vgs"), idw=idw, gds_id=pick("gds") / idw,
                ft=pick("gm") / (2 * math.pi * pick("cgg")))


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/sizing"
    tables = {name: load(folder, name) for name in
              ("n035", "n050", "n120", "n200", "p018", "p200")}
    rows = []

    def row(block, device, w, l, ng, gmid, current, reason):
        rows.append((block, device, w, l, ng, gmid, current, reason))

    # transconductor input pair
    gm = 2 * math.pi * FO * C_NODE
    i_in = gm / GMID_IN
    op_in = at_gmid(tables["n050"], GMID_IN)
    fingers = max(1, round(i_in / op_in["idw"] / FINGER_W))
    w_in = fingers * FINGER_W
    row("gm", "xmin, xmip", w_in, 0.5, fingers, GMID_IN, i_in,
        f"gm {gm * 1e6:.0f} uS for {FO / 1e6:.0f} MHz on 1 pF, vcm {op_in['vgs']:.2f} V")

    # loads and CMFB
    gmid_load = 8.0
    op_load = at_gmid(tables["p018"], gmid_load)
    w_load = round(i_in / op_load["idw"], 1)
    row("gm", "xmln, xmlp", w_load, 0.18, 1, gmid_load, i_in,
        f"short L keeps the CMFB mirror pole high, vsg {op_load['vgs']:.2f} V")
    i_ref = i_in / K_CMFB
    row("gm", "xmd", round(w_load / K_CMFB, 2), 0.18, 1, gmid_load, i_ref,
        f"CMFB diode, loads are {K_CMFB}x")
    l_pair = 0.35
    w_pair = 24 * l_pair
    gmid_pair = float(np.interp(i_ref / w_pair, tables["n035"]["id"], tables["n035"]["gmid"]))
    row("gm", "xms, xmref", w_pair, l_pair, 1, gmid_pair, i_ref,
        f"W/L 24 in weak inversion for a low vgs; short L keeps the pole at cs high; "
        f"Gcm about {gmid_pair / (2 * GMID_IN):.2f} gm")
    w_tail = 1.2 * 2 * i_ref / op_in["idw"]
    row("gm", "xmt", round(w_tail, 2), 0.5, 1, GMID_IN, 2 * i_ref,
        "gate at vcm, so it mirrors the replica; 1.2x for its low vds (0.15 V)")

    # damping transconductor
    gm_unit_target = Q_STEP * gm / Q_BARE
    op_unit = at_gmid(tables["n120"], GMID_IN)
    unit_gm = GMID_IN * op_unit["idw"] * UNIT_GQ[0]
    damping = gm / Q_BARE
    loss = 0.3 * damping
    base_units = max(1, round((damping - loss - CODE_MID * unit_gm) / unit_gm))
    row("gmq", "unit", UNIT_GQ[0], UNIT_GQ[1], 1, GMID_IN, unit_gm / GMID_IN,
        f"gm {unit_gm * 1e6:.1f} uS per LSB against {gm_unit_target * 1e6:.1f} uS for a "
        f"{Q_STEP:.0%} Q step")
    row("gmq", "xmbn, xmbp (m)", base_units, UNIT_GQ[1], 1, GMID_IN, base_units * unit_gm / GMID_IN,
        "base, so that q = 32 gives Q 0.735 with about 30% of the damping from output conductance")

    # fodac
    i_lsb = i_in / MATCH_UNITS
    gmid_dac = 10.0
    op_dac = at_gmid(tables["p200"], gmid_dac)
    w_unit = round(i_lsb / op_dac["idw"], 1)
    row("fodac", "unit source", w_unit, 2.0, 1, gmid_dac, i_lsb,
        f"LSB = replica current at the density of xm1 / {MATCH_UNITS} (code {MATCH_UNITS - BASE_LSB}); "
        f"long L for matching, vsg {op_dac['vgs']:.2f} V")
    row("fodac", "xmpb (m)", BASE_LSB, 2.0, 1, gmid_dac, BASE_LSB * i_lsb, "base current in LSB")
    row("fodac", "xmw, xmd", 0.5, 0.13, 1, 0, i_lsb,
        "steering switch per unit, one drop either way so the source drain stays put")
    row("fodac", "xmr", w_in, 0.5, fingers, GMID_IN, i_in, "replica of one input device, 1/gm drives vcm")
    row("fodac", "xmrd", w_in, 0.5, fingers, 0, (63 - CODE_MID) * i_lsb,
        "dump diode, a copy of the replica")

    # bias
    i_bias = 6 * i_lsb
    w_m1 = round(i_bias / op_in["idw"], 3)
    gm1 = GMID_IN * i_bias
    gm_r = 0.93  # gm*R of the K = 4 multiplier with this L, from the tt run
    r_bias = gm_r / gm1
    row("bias", "xm1", w_m1, 0.5, 1, GMID_IN, i_bias, "same density as the input finger, 6 DAC units")
    row("bias", "xm2", 4 * w_m1, 0.5, 4, GMID_IN, i_bias, "K = 4")
    row("bias", "xmc1, xmc2", 24.0, 0.5, 4, 0, i_bias,
        "cascodes in weak inversion, wide for xm4 headroom at 1.08 V")
    row("bias", "xrs", r_bias, 0, 0, 0, i_bias,
        f"rppd {r_bias / 1e3:.1f} kOhm = {gm_r}/gm1, l = {r_bias / R_SHEET_RPPD:.0f} um at w = 1 um")

    # capacitors and the output load
    c_parasitic = {"X1": 0.3e-12, "X2": 0.17e-12}
    for node, cpar in c_parasitic.items():
        side = round(math.sqrt(CAP_SCALE * (C_NODE - cpar) / C_MIM), 1)
        row("biquad" if node == "X1" else "integ", f"cap_cmim {node}", side, side, 0, 0, 0,
            f"{CAP_SCALE * (C_NODE - cpar) * 1e15:.0f} fF plus about {cpar * 1e15:.0f} fF of devices "
            f"and wiring")
    r_out = 2 / gm * 1.1
    row("biquad", "xro", r_out, 0, 0, 0, 0,
        f"2/gm differential, 10% up for the output conductance; l = {r_out / R_SHEET_RPPD:.0f} um at w = 1 um")

    print(f"{'block':8} {'device':16} {'W/um':>7} {'L/um':>5} {'ng':>3} {'gm/ID':>6} {'ID/uA':>7}  reason")
    for block, device, w, l, ng, gmid, current, reason in rows:
        print(f"{block:8} {device:16} {w:7.2f} {l:5.2f} {ng:3d} {gmid:6.1f} {current * 1e6:7.2f}  {reason}")


if __name__ == "__main__":
    main()
