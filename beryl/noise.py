# ---------------------------------------------------------------------------
# noise.py  input-referred noise over one conversion window
# ---------------------------------------------------------------------------

import argparse
import math

import numpy as np

from beryl import InputError, read_rows, run

WINDOW            = 12.8e-6   # 128 clocks at 10 MHz
LSB               = 1e-6      # unit current of the 16 uA range
POINTS_PER_DECADE = 4000
SAMPLES_PER_LOBE  = 20


def read_density(name, trace=1):
    """Frequency and one-sided density from wrdata rows "f value" or "f value f value".

    Four columns are two traces on one frequency scale, and trace picks one of them.
    """
    path, rows = read_rows(name)
    if len(rows) < 3:
        raise InputError(f"{path}: {len(rows)} rows, at least 3 are needed")

    width = len(rows[0][1])
    if width not in (2, 4):
        raise InputError(f"{path}:{rows[0][0]}: {width} columns, expected f value or f value f value")
    for number, values in rows:
        if len(values) != width:
            raise InputError(f"{path}:{number}: {len(values)} columns where the first row has {width}")
    if trace not in range(1, width // 2 + 1):
        raise InputError(f"{path}: no trace {trace} in {width} columns")

    table = np.array([values for _, values in rows])
    frequency = table[:, 0]
    density = table[:, 2 * trace - 1]
    if width == 4 and not np.allclose(table[:, 2], frequency, rtol=1e-9, atol=0.0):
        raise InputError(f"{path}: columns 1 and 3 hold different frequencies")

    if frequency[0] <= 0:
        raise InputError(f"{path}: the first frequency, {frequency[0]:g} Hz, is not positive")
    rising = np.diff(frequency) > 0
    if not rising.all():
        number = rows[int(np.argmin(rising)) + 1][0]
        raise InputError(f"{path}:{number}: frequency does not rise")
    if (density < 0).any():
        number = rows[int(np.argmax(density < 0))][0]
        raise InputError(f"{path}:{number}: negative noise density")
    return frequency, density


def power_on_grid(frequency, density, grid):
    """Density squared on the grid: a power law between points where both are above zero, linear otherwise."""
    power = density ** 2
    linear = np.interp(grid, frequency, power)
    positive = power > 0
    if not positive.any():
        return linear
    logarithmic = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.where(positive, power, 1.0))))
    segment = np.clip(np.searchsorted(frequency, grid, side="right") - 1, 0, len(frequency) - 2)
    both = positive[segment] & positive[segment + 1]
    return np.where(both, logarithmic, linear)


def window_power(frequency, density, window=WINDOW):
    """Noise power in A^2 through |sin(pi f T) / (pi f T)|^2, over the file's band."""
    decades = math.log10(frequency[-1] / frequency[0])
    grid = np.logspace(math.log10(frequency[0]), math.log10(frequency[-1]),
                       max(2, int(math.ceil(decades * POINTS_PER_DECADE)) + 1))
    grid[0], grid[-1] = frequency[0], frequency[-1]

    # Where the grid can no longer follow the window's lobes, sin^2 is
    # replaced by its mean of 1/2 to avoid aliasing the nulls.
    ratio = 10 ** (1 / POINTS_PER_DECADE)
    resolved = grid * (ratio - 1) < 1 / (SAMPLES_PER_LOBE * window)
    x = math.pi * grid * window
    weight = np.where(resolved, np.sinc(grid * window) ** 2, 0.5 / np.maximum(x, 1e-300) ** 2)

    return float(np.trapezoid(power_on_grid(frequency, density, grid) * weight, grid))


def noise_lsb(frequency, density, window=WINDOW, lsb=LSB, extra=()):
    total = window_power(frequency, density, window) + sum(term ** 2 for term in extra)
    return math.sqrt(total) / lsb


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m beryl.noise",
                                     description="Input-referred current noise over one conversion, in LSB rms.")
    parser.add_argument("file", help="wrdata output of a one-sided density in A/sqrt(Hz): rows of f value, "
                                     "or f value f value; relative to $SIGNOFF_DIR when it is set")
    parser.add_argument("--trace", type=int, default=1, help="which f value pair of a four-column file (default 1)")
    parser.add_argument("--window", type=float, default=WINDOW, help="conversion time T in s (default 12.8e-6)")
    parser.add_argument("--lsb", type=float, default=LSB, help="LSB current in A (default 1e-6)")
    parser.add_argument("--extra", type=float, action="append", default=[],
                        help="an rms current in A added root-sum-square, such as kT/C sampled on G (repeatable)")
    arguments = parser.parse_args(argv)

    for option, value in (("--window", arguments.window), ("--lsb", arguments.lsb)):
        if not (math.isfinite(value) and value > 0):
            raise InputError(f"{option} {value:g} must be above zero")
    for value in arguments.extra:
        if not (math.isfinite(value) and value >= 0):
            raise InputError(f"--extra {value:g} must be an rms value of zero or more")

    frequency, density = read_density(arguments.file, arguments.trace)
    value = noise_lsb(frequency, density, arguments.window, arguments.lsb, arguments.extra)
    print(f"noise_lsb = {value:.6g}")


if __name__ == "__main__":
    run(main, "beryl.noise")
