# ---------------------------------------------------------------------------
# zin.py  input impedance from a sine fit with drift
# ---------------------------------------------------------------------------

import argparse

import numpy as np

import beryl
from beryl import InputError, read_values, run

STIMULUS_NAMES = ("ftest", "atest", "tsine", "tfrom", "tto")
POINTS = 4000


def read_wave(name):
    """Time and bitline voltage from a wrdata file with the header "time v(rbl)"."""
    columns = beryl.read_wave(name, ("time", "v(rbl)"))
    return columns["time"], columns["v(rbl)"]


def fit(time, voltage, stimulus):
    """Least-squares fit of offset, linear drift and the stimulus' in-phase and quadrature terms.

    Returns (impedance in Ohm, drift over the window in V, rms residue in V). The voltage is
    resampled on a uniform grid so that uneven time points weigh equally."""
    start, stop = stimulus["tfrom"], stimulus["tto"]
    if not time[0] <= start < stop <= time[-1]:
        raise InputError(f"fit window {start:.3g} to {stop:.3g} s lies outside the data, "
                         f"{time[0]:.3g} to {time[-1]:.3g} s")
    if stimulus["atest"] == 0 or stimulus["ftest"] <= 0:
        raise InputError("the stimulus has no amplitude or no frequency")

    grid = np.linspace(start, stop, POINTS)
    sampled = np.interp(grid, time, voltage)
    phase = 2 * np.pi * stimulus["ftest"] * (grid - stimulus["tsine"])
    basis = np.column_stack([np.ones_like(grid), grid - (start + stop) / 2, np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    residue = sampled - basis @ coefficients
    impedance = np.hypot(coefficients[2], coefficients[3]) / abs(stimulus["atest"])
    return float(impedance), float(coefficients[1] * (stop - start)), float(np.sqrt(np.mean(residue**2)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m beryl.zin",
                                     description="Input impedance from the zin deck's files.")
    parser.add_argument("stimulus", help="print lines of ftest, atest, tsine, tfrom and tto")
    parser.add_argument("wave", help="wrdata of v(rbl)")
    arguments = parser.parse_args(argv)

    _, stimulus = read_values(arguments.stimulus, STIMULUS_NAMES)
    impedance, drift, residue = fit(*read_wave(arguments.wave), stimulus)
    print(f"zin_ohm = {impedance:.6g}")
    print(f"zin_drift_mv = {drift * 1e3:.6g}")
    print(f"zin_residue_mv = {residue * 1e3:.6g}")


if __name__ == "__main__":
    run(main, "beryl.zin")
