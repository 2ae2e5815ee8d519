"""The riofil top with its codes tied to the rails and the strobe held low, for .ac, .noise and HD3."""

from pathlib import Path

from .deck import inline


def frozen(root, fo_code, q_code, source, alterable=False):
    """Deck lines of the frozen top. alterable drives each code bit from a source (vfo0 and on) for alter."""
    lines = [inline(Path(root) / "cells/riofil.spice", root), inline(Path(root) / "cells/biquad.spice", root),
             "vsupply vdd 0 {vdd}", "vcodehigh codehigh 0 {vddd}"]
    for prefix, code in (("fo", fo_code), ("q", q_code)):
        for bit in range(6):
            if alterable:
                level = "{vddd}" if (code >> bit) & 1 else "0"
                lines.append(f"v{prefix}{bit} {prefix}{bit} 0 {level}")
            else:
                rail = "codehigh" if (code >> bit) & 1 else "0"
                lines.append(f"r{prefix}{bit} {rail} {prefix}{bit} 1k")
    lines += [source,
              "bdrivep drivep 0 v=v(vcm)+0.075*v(datasig)",
              "bdriven driven 0 v=v(vcm)-0.075*v(datasig)",
              "rdrivep drivep inp 50", "rdriven driven inn 50",
              "rdatapin data 0 50", "rstrobe strobe 0 50",
              inline(Path(root) / "benches/reference.inc", root),
              "cportp outp 0 100f", "cportn outn 0 100f",
              "xdut inp inn data strobe vrefp vrefn fo0 fo1 fo2 fo3 fo4 fo5 q0 q1 q2 q3 q4 q5",
              "+ outp outn vcm clk dec_lp dec_bp vdd 0 riofil",
              # The strobe is held low, so both output latches hold. Without
              # a start state for them the operating point failed at ss_cold.
              ".nodeset v(dec_lp)=0 v(xdut.xcomplp.decb)={vdd} v(dec_bp)=0 v(xdut.xcompbp.decb)={vdd}"]
    return "\n".join(lines) + "\n"
