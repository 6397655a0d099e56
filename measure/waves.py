import math
import os


class MeasureError(Exception):
    pass


def finite_number(value, what):
    """value as a finite float, or a MeasureError that names what it is."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is not finite")
    return number


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"missing file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"no data in {path}")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields for {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


def read_pairs(path, count=None):
    """Read 'x y' lines, as written by echo from a bench loop."""
    if not os.path.exists(path):
        raise MeasureError(f"missing file {path}")
    pairs = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected two fields")
            try:
                x, y = float(fields[0]), float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if not (math.isfinite(x) and math.isfinite(y)):
                raise MeasureError(f"{path}:{number}: value not finite")
            pairs.append((x, y))
    if count is not None and len(pairs) != count:
        raise MeasureError(f"{path}: {len(pairs)} points, expected {count}")
    if not pairs:
        raise MeasureError(f"{path}: no points")
    return pairs
