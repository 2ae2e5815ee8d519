"""Drift bench: park at one end of the supply and temperature range, then run parked at the other."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from riofil import bench, measure  # noqa: E402
from riofil.acquire import acquire  # noqa: E402
from riofil.deck import inline  # noqa: E402
from riofil.loop_post import first_rise  # noqa: E402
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
save v(outp) v(outn) v(strobe) v(data) v(vddd) v(window) v(done) v(resumed) v(fopark) v(qpark)
stop when v(done) > 1.0
run
set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata {name}.dat v(outp) v(outn) v(strobe) v(data) v(vddd) v(window) v(done) v(resumed)
+ v(fopark) v(qpark)
.endc
"""


def conditions(end):
    supply, temperature = ENDS[end]
    return f".temp {temperature:g}\n.param vdd={supply:g} vddd={supply:g}\n"


def parked_run(directory, name, end, fo_code, q_code):
    """Delay over one PRBS-7 period with the codes held parked, then whether they resume and re-park."""
    body = (conditions(end) + ".param start_lsb=0\n" + inline(ROOT / "benches/loop_core.inc", ROOT)
            + f"\n.param hold_park=1 hold_fo={fo_code} hold_q={q_code}\n"
            + PARKED_CONTROL.replace("{name}", name))
    bench.run_deck("drift", directory, name, body, ROOT)
    table = read_table(directory / f"{name}.dat",
                       ["v(outp)", "v(outn)", "v(strobe)", "v(data)", "v(vddd)", "v(window)",
                        "v(done)", "v(resumed)"])
    time = table["time"]
    threshold = 0.5 * float(table["v(vddd)"][-1])
    done = first_rise(time, table["v(done)"], threshold)
    if done is None:
        raise bench.BenchError(f"drift: {name} ended before the bench wrapper raised done")
    window = measure.window_span(time, table["v(window)"], threshold)
    output = table["v(outp)"] - table["v(outn)"]
    delay = measure.settled_delay(time, output, table["v(strobe)"], threshold, window)["delay_ps"]
    resumed = first_rise(time, table["v(resumed)"], threshold)
    repark = 0
    if resumed is not None:
        repark = measure.count_transitions(time, table["v(data)"], threshold, resumed, done)
    return delay, resumed is not None, repark, time.size


def sweep(directory, start, end):
    seed = start_codes("drift", directory, ROOT, conditions(start), f"predict_{start}")
    fo_code, q_code = acquire("drift", directory, ROOT, f"park_{start}", conditions(start), seed)
    acquired = read_table(directory / f"park_{start}.dat", ["v(settled)"])["time"].size
    delay, resumed, repark, parked = parked_run(directory, f"parked_{end}", end, fo_code, q_code)
    return fo_code, q_code, delay, resumed, repark, acquired + parked


def main():
    directory = Path(bench.environment("SIGNOFF_DIR", "drift"))
    # both directions at once, one ngspice each, to keep the bench's wall time near a loop run's
    with ThreadPoolExecutor(max_workers=len(SWEEPS)) as pool:
        results = list(pool.map(lambda ends: sweep(directory, *ends), SWEEPS))
    delays, points = [], 0
    for (start, end), (fo_code, q_code, delay, resumed, repark, count) in zip(SWEEPS, results):
        print(f"{start}_to_{end}_fo_code = {fo_code}")
        print(f"{start}_to_{end}_q_code = {q_code}")
        print(f"{start}_to_{end}_delay_ps = {delay:.4g}")
        print(f"{start}_to_{end}_resumed = {int(resumed)}")
        print(f"{start}_to_{end}_repark_transitions = {repark}")
        print(f"{start}_to_{end}_points = {count}")
        delays.append(delay)
        points += count
    print(f"parked_delay_ps = {measure.worst_signed(delays):.4g}")
    print(f"points = {points}")


if __name__ == "__main__":
    main()
