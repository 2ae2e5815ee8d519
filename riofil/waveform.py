"""Reading ngspice wrdata tables (wr_singlescale with wr_vecnames)."""

from pathlib import Path

import numpy as np


class WaveformError(RuntimeError):
    pass


def read_table(path, required=(), scale="time"):
    """Return {name: array} from a wrdata file, with its scale ('time', or 'frequency' for .ac) first.

    A missing file, a missing column, a short or non-numeric row, or time
    that does not increase is an error, never an empty result.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    names = lines[0].split()
    if not names or names[0] != scale:
        raise WaveformError(f"{path}: first line is not a header starting with '{scale}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: {scale} does not increase")
    table = {name.lower(): data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise WaveformError(f"{path}: missing columns {', '.join(missing)}")
    return table
