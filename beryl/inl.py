# ---------------------------------------------------------------------------
# inl.py  endpoint INL and full-scale error of a current sweep
# ---------------------------------------------------------------------------

import argparse

import numpy as np

from beryl import InputError, read_rows, run

CELLS = 16
SPAN  = 16e-6   # nominal I(16) - I(0) in A


def read_sweep(name, cells=CELLS):
    """Cells k and currents from rows of "k current", with every k from 0 to cells once and ascending."""
    path, rows = read_rows(name)
    if len(rows) < 3:
        raise InputError(f"{path}: {len(rows)} rows, at least 3 are needed")

    seen = set()
    previous = None
    for number, values in rows:
        if len(values) != 2:
            raise InputError(f"{path}:{number}: {len(values)} columns, expected k and current")
        k = values[0]
        if k != round(k) or not 0 <= k <= cells:
            raise InputError(f"{path}:{number}: k = {k:g} is not a whole number of cells from 0 to {cells}")
        if k in seen:
            raise InputError(f"{path}:{number}: k = {k:g} repeated")
        if previous is not None and k < previous:
            raise InputError(f"{path}:{number}: k = {k:g} follows k = {previous:g}, so k is not ascending")
        seen.add(k)
        previous = k

    missing = sorted(set(range(cells + 1)) - seen)
    if missing:
        raise InputError(f"{path}: no row for k = {', '.join(str(k) for k in missing)}")

    table = np.array([values for _, values in rows])
    if table[-1, 1] == table[0, 1]:
        raise InputError(f"{path}: zero span, I({cells}) equals I(0)")
    return table[:, 0], table[:, 1]


def endpoint_inl(cells, currents):
    """Largest deviation from the line through the first and last point, in LSB (the line's slope)."""
    lsb = (currents[-1] - currents[0]) / (cells[-1] - cells[0])
    line = currents[0] + lsb * (cells - cells[0])
    return float(np.max(np.abs((currents - line) / lsb)))


def fullscale_error(currents, span=SPAN):
    """Error of I(last) - I(0) against the nominal span, in percent. The span carries the currents' sign."""
    return float(((currents[-1] - currents[0]) / span - 1.0) * 100.0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m beryl.inl",
                                     description="Endpoint INL of a sweep of active cells, in LSB.")
    parser.add_argument("file", help='rows of "k current" in A; lines starting with # or * are skipped; '
                                     "relative to $SIGNOFF_DIR when it is set")
    parser.add_argument("--span", type=float, default=SPAN,
                        help="nominal I(16) - I(0) in A, with the sign of the file's currents (default 16e-6)")
    parser.add_argument("--cells", type=int, default=CELLS, help="last k of the sweep (default 16)")
    parser.add_argument("--fullscale", action="store_true", help="also print fs_error_pct")
    arguments = parser.parse_args(argv)

    if arguments.span == 0 or not np.isfinite(arguments.span):
        raise InputError(f"--span {arguments.span:g} is not a usable span")
    if arguments.cells < 2:
        raise InputError(f"--cells {arguments.cells} leaves fewer than 3 rows")

    cells, currents = read_sweep(arguments.file, arguments.cells)
    print(f"inl_lsb = {endpoint_inl(cells, currents):.6g}")
    if arguments.fullscale:
        print(f"fs_error_pct = {fullscale_error(currents, arguments.span):.6g}")


if __name__ == "__main__":
    run(main, "beryl.inl")
