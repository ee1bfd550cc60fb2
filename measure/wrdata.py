import numpy as np


class MeasureError(Exception):
    pass


def read_text(path):
    """A file's text; a file that cannot be read is a measurement error."""
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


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


def read_vectors(path, vectors, width):
    """Scale and per-vector column blocks of a wrdata file.

    wrdata repeats the scale before each vector, so a row holds `width` columns a vector.
    """
    table = read_table(path, width * vectors)
    scale = table[:, 0]
    blocks = []
    for k in range(vectors):
        if not np.array_equal(table[:, width * k], scale):
            raise MeasureError(f"{path}: scale columns differ")
        blocks.append(table[:, width * k + 1:width * (k + 1)])
    return scale, blocks


def read_ac(path, vectors=1):
    """Frequency and complex responses from `wrdata FILE v1 v2 ...` after an AC run.

    Returns (frequency, response) for one vector, (frequency, [responses]) for more.
    """
    frequency, blocks = read_vectors(path, vectors, 3)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency not increasing")
    responses = [block[:, 0] + 1j * block[:, 1] for block in blocks]
    return frequency, (responses[0] if vectors == 1 else responses)


def read_tran(path, vectors=1):
    """Time and values from `wrdata FILE v1 v2 ...` after a transient run.

    Returns (time, value) for one vector, (time, [values]) for more.
    """
    time, blocks = read_vectors(path, vectors, 2)
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time not increasing")
    values = [block[:, 0] for block in blocks]
    return time, (values[0] if vectors == 1 else values)


def emit(name, value):
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
