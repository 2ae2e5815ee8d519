"""Composing ngspice decks from the project's include files."""

import re
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def inline(path, root):
    """Text of a deck file with every .include of the project inlined and $ROOT resolved.

    ngspice reads $ROOT in include paths from the environment, but not inside
    a d_cosim model's sim_args, so the text is resolved here.
    """
    root = Path(root)
    lines = []
    for line in Path(path).read_text().replace("$ROOT", str(root)).splitlines():
        match = INCLUDE.match(line)
        target = Path(match.group(1).strip('"')) if match else None
        if target is not None and target.is_file() and root in target.parents:
            lines.append(inline(target, root))
        else:
            lines.append(line)
    return "\n".join(lines)
