# ---------------------------------------------------------------------------
# test_logic.py  tests of the logic bench script
# ---------------------------------------------------------------------------

import os
import shutil

import pytest

# support puts the project root on the path, so it comes first
from support import CASES, assert_failed, run_module

from beryl import InputError, logic

PARAMETER_FILES = [parameters for _, parameters, _ in logic.MODEL_RUNS]


def copy_cases(folder):
    for name in PARAMETER_FILES:
        shutil.copy(CASES / name, folder / name)


# ---------------------------------------------------------------------------
# Reading a run
# ---------------------------------------------------------------------------

def test_known_output():
    text = "11 cells  range 0: COUNT  74, code  10.80 LSB\nfailures = 3\n$finish called\n"
    assert logic.figure(text, "failures") == 3


@pytest.mark.parametrize("text, message", [
    ("", "no line"),
    ("failures: 0\n", "no line"),
    ("failures = three\n", "not a whole number"),
    ("failures = -1\n", "not a whole number"),
    ("failures = 1.5\n", "not a whole number"),
    ("failures = 0\nfailures = 0\n", "2 times"),
])
def test_bad_output_fails(text, message):
    with pytest.raises(InputError, match=message):
        logic.figure(text, "failures")


@pytest.mark.parametrize("status, value", [(0, 0), (1, 4)])
def test_status_agrees_with_figure(status, value):
    assert logic.result(f"unknown_outputs = {value}\n", status, "unknown_outputs") == value


@pytest.mark.parametrize("status, value", [(1, 0), (0, 2)])
def test_status_against_figure_fails(status, value):
    with pytest.raises(InputError, match="exit status"):
        logic.result(f"failures = {value}\n", status, "failures")


# ---------------------------------------------------------------------------
# Whole bench
# ---------------------------------------------------------------------------

def test_bench_passes(tmp_path):
    done = run_module("beryl.logic", environment=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines
    assert (tmp_path / "reset.log").is_file()
    assert (tmp_path / "nominal.log").is_file()


def test_missing_parameter_file_fails(tmp_path):
    assert_failed(run_module("beryl.logic", "--cases", tmp_path), "no parameter file")


def test_garbled_parameter_file_fails(tmp_path):
    copy_cases(tmp_path)
    nominal = tmp_path / PARAMETER_FILES[0]
    nominal.write_text("".join(line + "\n" for line in nominal.read_text().splitlines()
                               if not line.startswith("q_pk0")))
    assert_failed(run_module("beryl.logic", "--cases", tmp_path), "run nominal failed")
