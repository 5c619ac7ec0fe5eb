# ---------------------------------------------------------------------------
# test_noise.py  tests of the conversion-window noise measurement
# ---------------------------------------------------------------------------

import math
import os

import numpy as np
import pytest

# support puts the project root on the path, so it comes first
from support import CASES, assert_failed, run_module
from beryl import InputError, noise

WINDOW    = 12.8e-6
FREQUENCY = np.logspace(0, 9, 91)


def white_rms(density, window=WINDOW):
    """One-sided white density through |sinc|^2: density * sqrt(1 / 2T)."""
    return density * math.sqrt(1 / (2 * window))


def write(path, *columns):
    path.write_text("".join(" " + "\t".join(f"{value:.9e}" for value in row) + "\n" for row in zip(*columns)))
    return path


def command(*arguments, environment=None):
    return run_module("beryl.noise", *arguments, environment=environment)


def figure(done):
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.split("=")
    assert name.strip() == "noise_lsb" and len(done.stdout.splitlines()) == 1
    return float(value)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_white_density():
    density = np.full_like(FREQUENCY, 2e-12)
    expected = white_rms(2e-12) / 1e-9
    assert noise.noise_lsb(FREQUENCY, density, lsb=1e-9) == pytest.approx(expected, rel=1e-3)


def test_longer_window_passes_less():
    density = np.full_like(FREQUENCY, 2e-12)
    value = noise.noise_lsb(FREQUENCY, density, window=2 * WINDOW, lsb=1e-9)
    assert value == pytest.approx(white_rms(2e-12, 2 * WINDOW) / 1e-9, rel=1e-3)


def test_flicker_density():
    # 1/f well below 1/T, where the window passes everything: K ln(f2 / f1).
    frequency = np.logspace(0, 3, 31)
    density = np.sqrt(1e-22 / frequency)
    value = noise.noise_lsb(frequency, density, lsb=1e-12)
    assert value == pytest.approx(math.sqrt(1e-22 * math.log(1000)) / 1e-12, rel=1e-3)


def test_density_far_above_one_over_t():
    # Past a few lobes |sinc|^2 averages 1 / (2 (pi f T)^2).
    frequency = np.logspace(7, 9, 21)
    density = np.full_like(frequency, 2e-12)
    power = 4e-24 / (2 * math.pi ** 2 * WINDOW ** 2) * (1 / 1e7 - 1 / 1e9)
    assert noise.noise_lsb(frequency, density, lsb=1e-12) == pytest.approx(math.sqrt(power) / 1e-12, rel=1e-3)


def test_extra_terms_add_root_sum_square():
    density = np.full_like(FREQUENCY, 2e-12)
    base = white_rms(2e-12)
    value = noise.noise_lsb(FREQUENCY, density, lsb=1e-9, extra=(3e-10, 4e-10))
    assert value == pytest.approx(math.sqrt(base ** 2 + 3e-10 ** 2 + 4e-10 ** 2) / 1e-9, rel=1e-3)


# ---------------------------------------------------------------------------
# Command line and layouts
# ---------------------------------------------------------------------------

def test_command_two_columns(tmp_path):
    path = write(tmp_path / "density.txt", FREQUENCY, np.full_like(FREQUENCY, 2e-12))
    assert figure(command(path, "--lsb", "1e-9")) == pytest.approx(white_rms(2e-12) / 1e-9, rel=1e-3)
    assert figure(command(path, "--lsb", "4e-9")) == pytest.approx(white_rms(2e-12) / 4e-9, rel=1e-3)


def test_command_extra_terms(tmp_path):
    path = write(tmp_path / "density.txt", FREQUENCY, np.full_like(FREQUENCY, 2e-12))
    expected = math.sqrt(white_rms(2e-12) ** 2 + 5e-10 ** 2) / 1e-9
    assert figure(command(path, "--lsb", "1e-9", "--extra", "3e-10", "--extra", "4e-10")) == pytest.approx(expected, rel=1e-3)


def test_default_lsb_and_window():
    assert figure(command(CASES / "noise_pairs.txt")) == pytest.approx(white_rms(2e-12) / 1e-6, rel=1e-3)


@pytest.mark.parametrize("first, second", [(2e-12, 1e-12), (1e-12, 2e-12)])
def test_four_columns_pick_by_position(tmp_path, first, second):
    path = write(tmp_path / "pairs.txt", FREQUENCY, np.full_like(FREQUENCY, first),
                 FREQUENCY, np.full_like(FREQUENCY, second))
    assert figure(command(path, "--lsb", "1e-9")) == pytest.approx(white_rms(first) / 1e-9, rel=1e-3)
    assert figure(command(path, "--lsb", "1e-9", "--trace", "2")) == pytest.approx(white_rms(second) / 1e-9, rel=1e-3)


def test_path_relative_to_signoff_dir(tmp_path):
    write(tmp_path / "density.txt", FREQUENCY, np.full_like(FREQUENCY, 2e-12))
    done = command("density.txt", "--lsb", "1e-9", environment=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert figure(done) == pytest.approx(white_rms(2e-12) / 1e-9, rel=1e-3)


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def rows(*columns):
    return "".join(" ".join(str(value) for value in row) + "\n" for row in zip(*columns))


FLAT = [2e-12] * 4
BAD = {
    "empty":               "",
    "two rows":            rows([1, 10], [2e-12, 2e-12]),
    "not a number":        rows([1, 10, 100, 1000], ["2e-12", "2e-12", "n/a", "2e-12"]),
    "not finite":          rows([1, 10, 100, 1000], [2e-12, float("inf"), 2e-12, 2e-12]),
    "three columns":       rows([1, 10, 100, 1000], FLAT, FLAT),
    "mixed widths":        rows([1, 10, 100, 1000], FLAT) + "1e4 2e-12 1e4 2e-12\n",
    "falling frequency":   rows([1, 100, 10, 1000], FLAT),
    "repeated frequency":  rows([1, 10, 10, 1000], FLAT),
    "zero frequency":      rows([0, 10, 100, 1000], FLAT),
    "negative density":    rows([1, 10, 100, 1000], [2e-12, -2e-12, 2e-12, 2e-12]),
    "frequencies differ":  rows([1, 10, 100, 1000], FLAT, [1, 10, 100, 999], FLAT),
}


@pytest.mark.parametrize("name", BAD)
def test_bad_file_fails(tmp_path, name):
    path = tmp_path / "density.txt"
    path.write_text(BAD[name])
    with pytest.raises(InputError):
        noise.read_density(path)
    done = command(path)
    assert_failed(done, "error")


def test_missing_file_fails(tmp_path):
    done = command(tmp_path / "absent.txt")
    assert_failed(done, "cannot read")


@pytest.mark.parametrize("arguments", [["--trace", "2"], ["--lsb", "0"], ["--window", "-1e-6"], ["--extra", "-1e-10"]])
def test_bad_option_fails(tmp_path, arguments):
    path = write(tmp_path / "density.txt", FREQUENCY, np.full_like(FREQUENCY, 2e-12))
    done = command(path, *arguments)
    assert_failed(done)
