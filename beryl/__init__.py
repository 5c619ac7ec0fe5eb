# ---------------------------------------------------------------------------
# __init__.py  beryl-mac measurement scripts, shared input reading
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path


class InputError(Exception):
    pass


def input_path(name):
    # Posts run from the project root while ngspice writes into the run folder.
    path = Path(name)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not path.is_absolute():
        path = Path(folder) / path
    return path


def read_text(name):
    """The path of an input file and its text."""
    path = input_path(name)
    try:
        return path, path.read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror or error}") from None


def read_rows(name):
    """Numeric rows of a text file as (line number, values). Lines starting with # or * are comments."""
    path, text = read_text(name)

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] in "#*":
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}:{number}: a value is not finite: {line.strip()!r}")
        rows.append((number, values))
    return path, rows


def read_values(name, keys):
    """Values from ngspice print lines "plot.name = value", keyed by the name's last part; every key must be there."""
    path, text = read_text(name)
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split("=")
        if len(fields) != 2 or len(fields[0].split()) != 1 or len(fields[1].split()) != 1:
            raise InputError(f"{path}:{number}: not a line of name = value: {line.strip()!r}")
        key = fields[0].strip().split(".")[-1]
        try:
            value = float(fields[1])
        except ValueError:
            raise InputError(f"{path}:{number}: {fields[1].strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{path}:{number}: {key} is not finite")
        values[key] = value
    missing = [key for key in keys if key not in values]
    if missing:
        raise InputError(f"{path}: no value for {', '.join(missing)}")
    return path, values


def read_wave(name, names):
    """Columns of an ngspice wrdata file whose first line names them, time first, as a dict of
    arrays keyed by those names."""
    import numpy as np    # only the wave posts need numpy

    path, text = read_text(name)
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise InputError(f"{path}: empty")
    header = lines[0].split()
    if tuple(header) != tuple(names):
        raise InputError(f"{path}: columns {' '.join(header)}, expected {' '.join(names)}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise InputError(f"{path}: a row is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 10:
        raise InputError(f"{path}: rows do not hold {len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise InputError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise InputError(f"{path}: time runs backwards")
    return dict(zip(names, table.T))


def run(main, program):
    """Run a command-line main, turning an input error into a message and exit status 1."""
    try:
        main()
    except InputError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        sys.exit(1)
