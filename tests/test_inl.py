# ---------------------------------------------------------------------------
# test_inl.py  tests of the endpoint INL and full-scale measurement
# ---------------------------------------------------------------------------

import os

import numpy as np
import pytest

# support puts the project root on the path, so it comes first
from support import CASES, assert_failed, run_module
from beryl import InputError, inl

UNIT   = 1e-6
OFFSET = 4e-6
CELLS  = np.arange(17)


def currents(deviation=None, unit=UNIT, offset=OFFSET):
    """Sweep currents with a deviation in LSB added per cell."""
    bow = np.zeros(17) if deviation is None else np.asarray(deviation, dtype=float)
    return offset + unit * (CELLS + bow)


def write(path, rows):
    path.write_text("".join(f"{k} {float(current):.12e}\n" for k, current in rows))
    return path


def command(*arguments, environment=None):
    return run_module("beryl.inl", *arguments, environment=environment)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("peak", [0.3, -0.3])
def test_parabola_bow(peak):
    bow = peak * CELLS * (16 - CELLS) / 64
    assert inl.endpoint_inl(CELLS, currents(bow)) == pytest.approx(0.3, abs=1e-9)


def test_gain_error_is_not_nonlinearity():
    sweep = currents(unit=1.03e-6)
    assert inl.endpoint_inl(CELLS, sweep) == pytest.approx(0.0, abs=1e-9)
    assert inl.fullscale_error(sweep) == pytest.approx(3.0, abs=1e-9)


def test_line_runs_through_both_endpoints():
    # Only the last cell is 0.5 LSB high, so the fitted slope is 16.5 / 16
    # and cell 15 sits 0.46875 / (16.5 / 16) LSB under the line.
    deviation = np.zeros(17)
    deviation[16] = 0.5
    assert inl.endpoint_inl(CELLS, currents(deviation)) == pytest.approx(0.46875 / (16.5 / 16), abs=1e-9)
    deviation = np.zeros(17)
    deviation[0] = 0.5
    assert inl.endpoint_inl(CELLS, currents(deviation)) == pytest.approx(0.46875 / (15.5 / 16), abs=1e-9)


@pytest.mark.parametrize("first, last", [(0.2, -0.45), (-0.45, 0.2), (0.45, -0.2), (-0.2, 0.45)])
def test_worst_of_both_signs_in_both_orders(first, last):
    deviation = np.zeros(17)
    deviation[1], deviation[15] = first, last
    assert inl.endpoint_inl(CELLS, currents(deviation)) == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("unit, error", [(1.01e-6, 1.0), (0.98e-6, -2.0)])
def test_fullscale_sign(unit, error):
    assert inl.fullscale_error(currents(unit=unit)) == pytest.approx(error, abs=1e-9)


def test_negative_currents_need_a_negative_span():
    sweep = -currents(unit=1.01e-6)
    assert inl.endpoint_inl(CELLS, sweep) == pytest.approx(0.0, abs=1e-9)
    assert inl.fullscale_error(sweep, span=-16e-6) == pytest.approx(1.0, abs=1e-9)
    assert inl.fullscale_error(sweep, span=16e-6) == pytest.approx(-201.0, abs=1e-9)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def test_command_prints_only_inl():
    done = command(CASES / "inl_bow.txt")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "inl_lsb = 0.25\n"


def test_command_prints_fullscale_on_request():
    done = command(CASES / "inl_bow.txt", "--fullscale", "--span", "16.4e-6")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "inl_lsb = 0.25"
    assert lines[1].startswith("fs_error_pct = ")
    assert float(lines[1].split("=")[1]) == pytest.approx((16 / 16.4 - 1) * 100, rel=1e-5)


def test_path_relative_to_signoff_dir(tmp_path):
    write(tmp_path / "sweep.txt", zip(CELLS, currents(0.1 * CELLS * (16 - CELLS) / 64)))
    done = command("sweep.txt", environment=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert done.stdout == "inl_lsb = 0.1\n"


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

def good_rows():
    return [f"{k} {float(current):.12e}" for k, current in zip(CELLS, currents())]


def edited(change):
    rows = good_rows()
    change(rows)
    return "\n".join(rows) + "\n"


BAD = {
    "empty":         "",
    "comments only": "# k current\n* nothing\n",
    "two rows":      "0 4e-6\n16 20e-6\n",
    "not a number":  edited(lambda rows: rows.__setitem__(5, "5 five")),
    "not finite":    edited(lambda rows: rows.__setitem__(5, "5 nan")),
    "three columns": edited(lambda rows: rows.__setitem__(5, rows[5] + " 0")),
    "one column":    edited(lambda rows: rows.__setitem__(5, "5")),
    "duplicate k":   edited(lambda rows: rows.insert(6, rows[5])),
    "missing k":     edited(lambda rows: rows.pop(7)),
    "missing last":  edited(lambda rows: rows.pop()),
    "beyond 16":     edited(lambda rows: rows.append("17 21e-6")),
    "fractional k":  edited(lambda rows: rows.__setitem__(5, "5.5 9.5e-6")),
    "descending k":  edited(lambda rows: rows.__setitem__(slice(4, 6), [rows[5], rows[4]])),
    "zero span":     edited(lambda rows: rows.__setitem__(16, "16 4e-6")),
}


@pytest.mark.parametrize("name", BAD)
def test_bad_file_fails(tmp_path, name):
    path = tmp_path / "sweep.txt"
    path.write_text(BAD[name])
    with pytest.raises(InputError):
        inl.read_sweep(path)
    done = command(path)
    assert_failed(done, "error")


def test_missing_file_fails(tmp_path):
    done = command(tmp_path / "absent.txt")
    assert_failed(done, "cannot read")


def test_zero_nominal_span_fails():
    done = command(CASES / "inl_bow.txt", "--fullscale", "--span", "0")
    assert_failed(done)
