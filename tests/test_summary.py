# ---------------------------------------------------------------------------
# test_summary.py  tests of the main conversion's summary line
# ---------------------------------------------------------------------------

import pytest

# support puts the project root on the path, so it comes first
from support import CASES, assert_failed, run_module


def command(*arguments):
    return run_module("beryl.summary", *arguments)


def log(path, text):
    path.write_text(text)
    return path


def test_known_line():
    done = command(CASES / "convert_run.log", "--corner", "tt", "--range64", "0")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == ("main: COUNT 74 (nominal 75), code 10.80 LSB (nominal 11), "
                                   "corner tt, range 16 uA, 11 active cells")


def test_range_follows_arguments_and_cells_the_log(tmp_path):
    text = (CASES / "convert_run.log").read_text().replace("cells = 11", "cells = 8")
    done = command(log(tmp_path / "run.log", text), "--corner", "ff_hot", "--range64", "1")
    assert done.returncode == 0, done.stderr
    assert "COUNT 74 (nominal 60)" in done.stdout
    assert "8 active cells" in done.stdout
    assert "range 64 uA" in done.stdout
    assert "corner ff_hot" in done.stdout


def test_missing_log_fails(tmp_path):
    assert_failed(command(tmp_path / "none.log", "--corner", "tt", "--range64", "0"),
                  "cannot read")


@pytest.mark.parametrize("text, message", [
    ("cells = 11\ncount = 74\n", "code_lsb"),
    ("count = 74\ncode_lsb = 10.8\n", "cells"),
    ("cells = 11\ncount = seventy\ncode_lsb = 10.8\n", "not a number"),
    ("cells = 11\ncount = 74\ncount = 75\ncode_lsb = 10.8\n", "twice"),
    ("cells = 11\ncount = 74.5\ncode_lsb = 10.9\n", "8-bit"),
    ("cells = 11.5\ncount = 74\ncode_lsb = 10.8\n", "whole number"),
])
def test_bad_log_fails(tmp_path, text, message):
    path = log(tmp_path / "run.log", text)
    assert_failed(command(path, "--corner", "tt", "--range64", "0"), message)
