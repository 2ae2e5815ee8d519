"""Running the ngspice decks of a signoff command bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

FAILURE = re.compile(r"^\s*(error|fatal)|aborted", re.IGNORECASE | re.MULTILINE)


class BenchError(SystemExit):
    pass


def environment(name, bench):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{bench}: {name} is not set; run this bench through signoff")
    return value


def printed(output, name, bench, error=BenchError):
    """The value of a 'name = value' line of an ngspice log; error names the bench when there is none."""
    for line in output.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            return float(fields[1])
    raise error(f"{bench}: no '{name} =' line in the ngspice output")


def run_deck(bench, directory, name, body, root=None):
    """Write a deck with signoff's header and netlist in front, run it, return its log.

    A non-zero exit or any error line from ngspice fails the bench, with the
    end of the log on stdout.
    """
    root = Path.cwd() if root is None else Path(root)
    header = Path(environment("SIGNOFF_HEADER", bench)).read_text()
    netlist = environment("SIGNOFF_NETLIST", bench)
    text = f"Riofil {bench} bench, {name}\n{header}\n.include {netlist}\n{body}\n.end\n"
    deck = Path(directory) / f"{name}.sp"
    deck.write_text(text.replace("$ROOT", str(root)))
    log = Path(directory) / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                                stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text()
    if result.returncode != 0 or FAILURE.search(output):
        sys.stdout.write(output[-3000:])
        raise BenchError(f"{bench}: ngspice failed on {name}")
    return output
