"""Reader for ngspice wrdata files."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_text(path):
    """Text of a file, or a MeasureError that names the file."""
    path = Path(path)
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None


class Waves:
    """Columns of one wrdata file, looked up by name without regard to case."""

    def __init__(self, path, names, time, columns):
        self.path = Path(path)
        self.names = list(names)
        self.time = time
        self._columns = {name.lower(): column for name, column in zip(names, columns)}

    def __contains__(self, name):
        return name.strip().lower() in self._columns

    def __getitem__(self, name):
        key = name.strip().lower()
        if key == "time":
            return self.time
        if key not in self._columns:
            raise MeasureError(
                f"{self.path.name}: no column {name!r} (columns: {', '.join(self.names)})"
            )
        return self._columns[key]

    def __len__(self):
        return len(self.time)


def read_wrdata(path, names=None):
    """Read a transient written with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    where = path.name
    text = read_text(path)

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{where}: file is empty")

    # header
    header_line, header = lines[0]
    if _is_number(header[0]):
        raise MeasureError(f"{where}: line {header_line} has no names (set wr_vecnames)")
    if header[0].lower() != "time":
        raise MeasureError(f"{where}: first column is {header[0]!r}, not time")
    lowered = [name.lower() for name in header]
    for name in lowered:
        if lowered.count(name) > 1:
            hint = " (set wr_singlescale)" if name == "time" else ""
            raise MeasureError(f"{where}: column {name!r} appears twice{hint}")

    # rows
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{where}: {len(rows)} data rows, at least 2 are needed")
    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasureError(
                f"{where}: line {number} has {len(fields)} fields, header has {len(header)}"
            )
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for name, field in zip(header, fields):
                if not _is_number(field):
                    raise MeasureError(
                        f"{where}: line {number} column {name}: {field!r} is not a number"
                    ) from None
        raise MeasureError(f"{where}: data rows cannot be read as numbers") from None
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        raise MeasureError(
            f"{where}: line {rows[row][0]} column {header[column]}: {rows[row][1][column]!r}"
        )

    # time axis
    # ngspice can print a breakpoint twice, or two steps closer than the
    # printed precision, so a row whose time equals the one before is dropped.
    time = data[:, 0]
    step = np.diff(time)
    back = np.flatnonzero(step < 0)
    if len(back):
        row = back[0] + 1
        raise MeasureError(
            f"{where}: time goes back at line {rows[row][0]} "
            f"({time[row]:.8e} after {time[row - 1]:.8e})"
        )
    keep = np.concatenate(([True], step > 0))
    data = data[keep]
    if len(data) < 2:
        raise MeasureError(f"{where}: fewer than 2 distinct time points")

    waves = Waves(path, header, data[:, 0].copy(), [data[:, k].copy() for k in range(len(header))])
    if isinstance(names, str):
        names = [names]
    for name in names or ():
        if name not in waves:
            raise MeasureError(f"{where}: no column {name!r} (columns: {', '.join(header)})")
    return waves


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True
