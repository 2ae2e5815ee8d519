"""Kit PCells for integ, one static cell per size, written to one GDS (run with KLayout's Python)."""

import json
import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


def main():
    requests = json.load(sys.stdin)
    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        raise SystemExit("pcells: the kit's PCell library SG13_dev did not load")
    layout = pya.Layout()
    layout.dbu = 0.001

    # one PCell at a time, each made static under the name integ.py asks for
    for name, pcell, parameters in requests:
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            raise SystemExit(f"pcells: no PCell {pcell} in SG13_dev")
        static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        static.name = name
        layout.delete_cell(variant.cell_index())
    layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
