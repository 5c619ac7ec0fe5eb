# ---------------------------------------------------------------------------
# summary.py  one-line result of the main conversion
# ---------------------------------------------------------------------------

import argparse
import re

from beryl import InputError, read_text, run

UNIT_UA = {0: 16, 1: 64}
FIGURE  = re.compile(r"^\s*(cells|count|code_lsb)\s*=\s*(\S+)\s*$")


def read_figures(name):
    """Active cells, COUNT and the code in LSB from the lines of a convert run log, each printed once."""
    path, text = read_text(name)
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        key, value = match.groups()
        if key in found:
            raise InputError(f"{path}:{number}: {key} printed twice")
        try:
            found[key] = float(value)
        except ValueError:
            raise InputError(f"{path}:{number}: {key} is not a number: {value!r}") from None

    for key in ("cells", "count", "code_lsb"):
        if key not in found:
            raise InputError(f"{path}: no line '{key} = ...'")
    count = found["count"]
    if count != round(count) or not 0 <= count <= 255:
        raise InputError(f"{path}: count = {count:g} is not an 8-bit whole number")
    cells = found["cells"]
    if cells != round(cells) or not 0 <= cells <= 16:
        raise InputError(f"{path}: cells = {cells:g} is not a whole number from 0 to 16")
    return int(cells), int(count), found["code_lsb"]


def line(count, code, corner, range64, cells):
    nominal = 5 * (cells + 4)
    return (f"main: COUNT {count} (nominal {nominal}), code {code:.2f} LSB (nominal {cells}), "
            f"corner {corner}, range {UNIT_UA[range64]} uA, {cells} active cells")


def main():
    parser = argparse.ArgumentParser(description="Print the main conversion's result on one line.")
    parser.add_argument("log", help="run.log of the convert bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--range64", type=int, choices=sorted(UNIT_UA), required=True)
    arguments = parser.parse_args()
    cells, count, code = read_figures(arguments.log)
    print(line(count, code, arguments.corner, arguments.range64, cells))


if __name__ == "__main__":
    run(main, "summary")
