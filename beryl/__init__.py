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


def run(main, program):
    """Run a command-line main, turning an input error into a message and exit status 1."""
    try:
        main()
    except InputError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        sys.exit(1)
