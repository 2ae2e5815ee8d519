"""Drift bench: park at one end of the supply and temperature range, then run parked at the other, then free."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from riofil import bench, measure  # noqa: E402
from riofil.acquire import acquire  # noqa: E402
from riofil.deck import inline  # noqa: E402
from riofil.loop_post import BITS, first_rise  # noqa: E402
from riofil.predict import start_codes  # noqa: E402
from riofil.waveform import read_table  # noqa: E402

ROOT = Path.cwd()
ENDS = {"low": (1.08, -40.0), "high": (1.32, 125.0)}
SWEEPS = [("low", "high"), ("high", "low")]

PARKED_CONTROL = """
.option method=gear reltol=1e-3
.tran 200p 5u
.control
set num_threads=1
save v(outp) v(outn) v(strobe) v(data) v(vddd) v(window) v(done) v(resumed)
+ v(fo0) v(fo1) v(fo2) v(fo3) v(fo4) v(fo5) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
stop when v(done) > 1.0
run
set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata {name}.dat v(outp) v(outn) v(strobe) v(data) v(vddd) v(window) v(done) v(resumed)
+ v(fo0) v(fo1) v(fo2) v(fo3) v(fo4) v(fo5) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)
.endc
"""


def conditions(end):
    supply, temperature = ENDS[end]
    return f".temp {temperature:g}\n.param vdd={supply:g} vddd={supply:g}\n"


def parked_run(directory, name, end, fo_code, q_code):
    """Delay over one PRBS-7 period with the codes held parked, then over one after they run free.

    The wrapper lets the held codes run free for 96 bits between the two
    periods and flags a code that moved more than one LSB from its held one.
    """
    body = (conditions(end) + ".param start_lsb=0\n" + inline(ROOT / "benches/loop_core.inc", ROOT)
            + f"\n.param hold_park=1 hold_fo={fo_code} hold_q={q_code}\n"
            + PARKED_CONTROL.replace("{name}", name))
    bench.run_deck("drift", directory, name, body, ROOT)
    table = read_table(directory / f"{name}.dat",
                       ["v(outp)", "v(outn)", "v(strobe)", "v(data)", "v(vddd)", "v(window)",
                        "v(done)", "v(resumed)", *BITS[0], *BITS[1]])
    time = table["time"]
    threshold = 0.5 * float(table["v(vddd)"][-1])
    done = first_rise(time, table["v(done)"], threshold)
    if done is None:
        raise bench.BenchError(f"drift: {name} ended before the bench wrapper raised done")
    windows = measure.high_spans(time, table["v(window)"], threshold)
    if len(windows) != 2 or windows[1][1] is None:
        raise bench.BenchError(f"drift: {name} marked {len(windows)} periods, expected a held and a free one")
    output = table["v(outp)"] - table["v(outn)"]
    held, free = (measure.settled_delay(time, output, table["v(strobe)"], threshold, window)["delay_ps"]
                  for window in windows)
    strobes = measure.rising_edges(time, table["v(strobe)"], threshold)
    strobes = strobes[(strobes > windows[1][0]) & (strobes < windows[1][1])]
    fo = measure.codes_at(time, measure.decode_code([table[c] for c in BITS[0]], threshold), strobes)
    q = measure.codes_at(time, measure.decode_code([table[c] for c in BITS[1]], threshold), strobes)
    moved = first_rise(time, table["v(resumed)"], threshold) is not None
    return held, free, moved, (int(fo.min()), int(fo.max())), (int(q.min()), int(q.max())), time.size


def sweep(directory, start, end):
    seed = start_codes("drift", directory, ROOT, conditions(start), f"predict_{start}")
    fo_code, q_code = acquire("drift", directory, ROOT, f"park_{start}", conditions(start), seed)
    acquired = read_table(directory / f"park_{start}.dat", ["v(settled)"])["time"].size
    run = parked_run(directory, f"parked_{end}", end, fo_code, q_code)
    return (fo_code, q_code, *run[:-1], acquired + run[-1])


def main():
    directory = Path(bench.environment("SIGNOFF_DIR", "drift"))
    # both directions at once, one ngspice each, to keep the bench's wall time near a loop run's
    with ThreadPoolExecutor(max_workers=len(SWEEPS)) as pool:
        results = list(pool.map(lambda ends: sweep(directory, *ends), SWEEPS))
    delays, points = [], 0
    for (start, end), (fo_code, q_code, held, free, moved, fo_free, q_free, count) in zip(SWEEPS, results):
        name = f"{start}_to_{end}"
        print(f"{name}_fo_code = {fo_code}")
        print(f"{name}_q_code = {q_code}")
        print(f"{name}_delay_ps = {held:.4g}")
        print(f"{name}_moved = {int(moved)}")
        print(f"{name}_free_fo_code_low = {fo_free[0]}")
        print(f"{name}_free_fo_code_high = {fo_free[1]}")
        print(f"{name}_free_q_code_low = {q_free[0]}")
        print(f"{name}_free_q_code_high = {q_free[1]}")
        print(f"{name}_free_delay_ps = {free:.4g}")
        print(f"{name}_points = {count}")
        delays.append(held)
        points += count
    print(f"parked_delay_ps = {measure.worst_signed(delays):.4g}")
    print(f"points = {points}")


if __name__ == "__main__":
    main()
