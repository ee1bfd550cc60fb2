import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Numeric table written by ngspice's wrdata, every row exactly `columns` wide."""
    rows = []
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number") from error

    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")
    return table


def read_ac(path, vectors=1):
    """Frequency and complex responses from `wrdata FILE v1 v2 ...` after an AC run.

    wrdata repeats the frequency before each vector, so a row holds three columns a vector.
    Returns (frequency, response) for one vector, (frequency, [responses]) for more.
    """
    table = read_table(path, 3 * vectors)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency not increasing")
    responses = []
    for k in range(vectors):
        if not np.array_equal(table[:, 3 * k], frequency):
            raise MeasureError(f"{path}: frequency columns differ")
        responses.append(table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2])
    return frequency, (responses[0] if vectors == 1 else responses)


def read_tran(path, vectors=1):
    """Time and values from `wrdata FILE v1 v2 ...` after a transient run.

    Returns (time, value) for one vector, (time, [values]) for more.
    """
    table = read_table(path, 2 * vectors)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time not increasing")
    values = []
    for k in range(vectors):
        if not np.array_equal(table[:, 2 * k], time):
            raise MeasureError(f"{path}: time columns differ")
        values.append(table[:, 2 * k + 1])
    return time, (values[0] if vectors == 1 else values)


def emit(name, value):
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
