"""Closed-loop bench: settled delay after an acquisition, restart from +-8 LSB, or strobe moves.

Run by signoff as a command bench, once per corner, sample and start, from the project root.
The nominal run at start_lsb 0 acquires from reset at every corner. Every other run first
predicts the settled codes from the frozen filter and starts its own acquisition there, since
only the park that it reaches matters to its rows. A strobe-move run (strobe_move_ps) moves
the strobe late and then early after that park and measures the delay after each.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from riofil import bench, loop_post  # noqa: E402
from riofil.deck import inline  # noqa: E402
from riofil.predict import start_codes  # noqa: E402

ROOT = Path.cwd()
DEFAULTS = re.compile(r"^\.param (vdd|start_lsb|strobe_move_ps)=.*$", re.MULTILINE)


def whole(variable, name, unit):
    text = os.environ.get(variable, "0")
    try:
        value = float(text)
    except ValueError:
        raise bench.BenchError(f"loop: {name} of '{text}' is not a number") from None
    if value != int(value):
        raise bench.BenchError(f"loop: {name} of {value:g} is not a whole {unit}")
    return int(value)


def start_lsb():
    return whole("SIGNOFF_START_LSB", "start_lsb", "LSB")


def strobe_move_ps():
    return whole("SIGNOFF_STROBE_MOVE_PS", "strobe_move_ps", "picosecond")


def nominal(header):
    """True for the nominal die, False for a mismatch sample.

    signoff leaves SIGNOFF_SEED empty for the nominal run, while both the
    nominal run and sample 1 carry seed=1 in the header. The header's choice
    of models must agree, so a change on either side fails here.
    """
    seed = os.environ.get("SIGNOFF_SEED")
    if seed is None:
        raise bench.BenchError("loop: SIGNOFF_SEED is not set; run this bench through signoff")
    statistical = "_mismatch" in header
    if (seed.strip() == "") == statistical:
        raise bench.BenchError(f"loop: SIGNOFF_SEED of '{seed}' disagrees with the header's "
                               f"{'mismatch' if statistical else 'nominal'} models")
    return not statistical


def main():
    directory = Path(bench.environment("SIGNOFF_DIR", "loop"))
    start = start_lsb()
    move = strobe_move_ps()
    if move and start:
        raise bench.BenchError("loop: a strobe move runs from the park, so start_lsb must be 0")
    # the deck's own defaults give way to the corner's supplies and this run's start and move
    deck = DEFAULTS.sub("", inline(ROOT / "benches/loop.sp", ROOT).split("\n", 1)[1])
    header = Path(bench.environment("SIGNOFF_HEADER", "loop")).read_text()
    # every run checks the seed against the models, not only the one that acquires from reset
    from_reset = nominal(header) and start == 0 and move == 0
    seed = ""
    if not from_reset:
        fo_code, q_code = start_codes("loop", directory, ROOT)
        seed = f".param hold_fo={fo_code} hold_q={q_code} seed_codes=1\n"
    body = (f".param start_lsb={start} strobe_move_ps={move}\n"
            + deck.replace(".control", seed + ".control", 1))
    bench.run_deck("loop", directory, "loop", body, ROOT)
    results = loop_post.figures(directory, move)
    if not from_reset:
        results["seeded_fo_code"] = fo_code
        results["seeded_q_code"] = q_code
        results["seeded_acquire_transitions"] = results.pop("acquire_transitions")
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
