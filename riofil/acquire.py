"""Closed-loop acquisition for the command benches: run the loop deck until both codes park."""

import numpy as np

from . import bench, measure
from .deck import inline
from .loop_post import BITS
from .waveform import read_table

ACQUIRE_CONTROL = """
.option method=gear reltol=1e-3
.tran 200p 4.02u
.control
set num_threads=1
save v(settled) v(window) v(done) v(vddd) v(fo0) v(fo1) v(fo2) v(fo3) v(fo4) v(fo5)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
stop when v(settled) > 1.0
stop when v(done) > 1.0
run
set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata {name}.dat v(settled) v(window) v(vddd) v(fo0) v(fo1) v(fo2) v(fo3) v(fo4) v(fo5)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
.endc
"""


def acquire(bench_name, directory, root, name="acquire", conditions="", seed=None):
    """Settled (fo, q) codes of one acquisition from reset.

    conditions holds deck lines placed ahead of the loop, for example a
    temperature and supply that override the corner's. seed, a pair of
    codes, starts the search there instead of at mid-scale.
    """
    start = ""
    if seed is not None:
        start = f".param hold_fo={seed[0]} hold_q={seed[1]} seed_codes=1\n"
    body = (conditions + "\n.param start_lsb=0\n" + inline(root / "benches/loop_core.inc", root)
            + "\n" + start + ACQUIRE_CONTROL.replace("{name}", name))
    bench.run_deck(bench_name, directory, name, body, root)
    table = read_table(directory / f"{name}.dat", ["v(settled)", "v(vddd)", *BITS[0], *BITS[1]])
    time = table["time"]
    threshold = 0.5 * float(np.median(table["v(vddd)"]))
    if measure.rising_edges(time, table["v(settled)"], threshold).size == 0:
        raise bench.BenchError(f"{bench_name}: the loop never parked both codes in {name}")
    fo = measure.decode_code([table[column] for column in BITS[0]], threshold)
    q = measure.decode_code([table[column] for column in BITS[1]], threshold)
    # the run stops as settled rises at the park, so the last sample holds
    # the codes that the loop settled on
    return int(fo[-1]), int(q[-1])
