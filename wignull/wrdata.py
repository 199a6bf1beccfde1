from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    """A wrdata file that cannot be read, or a vector that it does not hold."""


class Record(dict):
    """Vectors of one wrdata file by name, the scale under "time"."""

    def __init__(self, path, vectors):
        super().__init__(vectors)
        self.path = path

    def __missing__(self, name):
        raise WrdataError(f"{self.path}: no vector {name!r} (holds {', '.join(self)})")


def read(path, names=()):
    """Read a file written with wr_singlescale and wr_vecnames set.

    Returns a Record of float arrays, time in seconds. Every name in `names`
    must be present, and looking up an absent name later raises too.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except OSError as error:
        raise WrdataError(f"{path}: cannot be read ({error.strerror or error})") from error
    except UnicodeDecodeError as error:
        raise WrdataError(f"{path}: not a text file") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WrdataError(f"{path}: empty file")

    # A file cut short can end inside a number that still parses, so every row must be complete.
    if not text.endswith("\n"):
        raise WrdataError(f"{path}, line {lines[-1][0]}: no row end after the last row, the file is cut short")

    # HEADER
    header = lines[0][1]
    if _is_number(header[0]):
        raise WrdataError(f"{path}: no header line (write it with set wr_vecnames)")
    if header[0] != "time":
        raise WrdataError(f"{path}: first column is {header[0]!r}, not 'time'")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise WrdataError(f"{path}: repeated vector names {', '.join(repeated)} (write it with set wr_singlescale)")

    # ROWS
    rows = lines[1:]
    if not rows:
        raise WrdataError(f"{path}: header but no data")
    for number, fields in rows:
        if len(fields) != len(header):
            raise WrdataError(f"{path}, line {number}: {len(fields)} fields under a header of {len(header)} names")
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        number, field = next((number, field) for number, fields in rows for field in fields if not _is_number(field))
        raise WrdataError(f"{path}, line {number}: {field!r} is not a number") from None
    bad = np.flatnonzero(~np.all(np.isfinite(table), axis=1))
    if bad.size:
        raise WrdataError(f"{path}, line {rows[bad[0]][0]}: value is not finite")

    # TIME ORDER
    # Time steps below the printed resolution come out as repeated times. ngspice prints
    # more digits after set numdgt=12, which cures it.
    time = table[:, 0]
    stalled = np.flatnonzero(np.diff(time) <= 0)
    if stalled.size:
        index = stalled[0] + 1
        raise WrdataError(
            f"{path}, line {rows[index][0]}: time {time[index]:.9g} s does not increase "
            f"from {time[index - 1]:.9g} s"
        )

    if isinstance(names, str):
        names = (names,)
    record = Record(path, {name: table[:, column].copy() for column, name in enumerate(header)})
    missing = [name for name in names if name not in record]
    if missing:
        raise WrdataError(f"{path}: no vector {', '.join(map(repr, missing))} (holds {', '.join(record)})")
    return record


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
