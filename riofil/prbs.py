"""PRBS-7 data and the loop bench's piecewise-linear sources."""

import argparse
from pathlib import Path

BIT_NS = 10.0
TARGET_NS = 3.33
EDGE_NS = 0.15
PERIOD_BITS = 127


def prbs7(count, seed=0x7F):
    """Bits of the x^7 + x^6 + 1 sequence, starting from a nonzero seed."""
    if not 0 < seed < 128:
        raise ValueError("PRBS-7 seed must be 1 to 127")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def pwl_points(bits, low, high, start_ns, edge_ns=EDGE_NS):
    """Corner points of an NRZ waveform whose edges are centred on the bit boundaries."""
    half = edge_ns / 2
    level = [high if bit else low for bit in bits]
    points = [(0.0, level[0])]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        boundary = start_ns + index * BIT_NS
        points.append((boundary - half, level[index - 1]))
        points.append((boundary + half, level[index]))
    return points


def format_pwl(name, nodes, points):
    body = " ".join(f"{t:.4f}n {v:.6g}" for t, v in points)
    return f"{name} {nodes} pwl({body})\n"


def write_stimulus(path, bit_count, start_ns=20.0, seed=0x7F):
    """Write the differential data (relative to 0) and the logic-level data pin.

    The data sources are placed in series with the bench's common mode, so
    the file holds only the signal: +-1 for the differential part, and 0 or 1
    for the logic pin, which the deck scales by vddd.
    """
    bits = prbs7(bit_count, seed)
    text = [f"* PRBS-7, {bit_count} bits of {BIT_NS:g} ns from {start_ns:g} ns, "
            "written by riofil/prbs.py\n"]
    text.append(format_pwl("vdatasig", "datasig 0", pwl_points(bits, -1.0, 1.0, start_ns)))
    text.append(format_pwl("vdatabit", "databit 0", pwl_points(bits, 0.0, 1.0, start_ns)))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("".join(text))
    return bits


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--bits", type=int, default=1500)
    parser.add_argument("--start-ns", type=float, default=20.0)
    args = parser.parse_args()
    write_stimulus(args.output, args.bits, args.start_ns)


if __name__ == "__main__":
    main()
