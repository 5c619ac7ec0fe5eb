# ---------------------------------------------------------------------------
# test_summary.py  tests of the main conversion's summary line
# ---------------------------------------------------------------------------

# support puts the project root on the path, so it comes first
from support import CASES, assert_failed, run_module


def command(*arguments):
    return run_module("beryl.summary", *arguments)


def log(path, text):
    path.write_text(text)
    return path


def test_known_line():
    done = command(CASES / "convert_run.log", "--corner", "tt", "--range64", "0", "--cells", "11")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == ("main: COUNT 74 (nominal 75), code 10.80 LSB (nominal 11), "
                                   "corner tt, range 16 uA, 11 active cells")


def test_range_and_cells_follow_arguments():
    done = command(CASES / "convert_run.log", "--corner", "ff_hot", "--range64", "1", "--cells", "8")
    assert done.returncode == 0, done.stderr
    assert "COUNT 74 (nominal 60)" in done.stdout
    assert "range 64 uA" in done.stdout
    assert "corner ff_hot" in done.stdout


def test_missing_log_fails(tmp_path):
    assert_failed(command(tmp_path / "none.log", "--corner", "tt", "--range64", "0", "--cells", "11"),
                  "cannot read")


def test_missing_code_fails(tmp_path):
    path = log(tmp_path / "run.log", "count = 74\n")
    assert_failed(command(path, "--corner", "tt", "--range64", "0", "--cells", "11"), "code_lsb")


def test_garbled_count_fails(tmp_path):
    path = log(tmp_path / "run.log", "count = seventy\ncode_lsb = 10.8\n")
    assert_failed(command(path, "--corner", "tt", "--range64", "0", "--cells", "11"), "not a number")


def test_count_printed_twice_fails(tmp_path):
    path = log(tmp_path / "run.log", "count = 74\ncount = 75\ncode_lsb = 10.8\n")
    assert_failed(command(path, "--corner", "tt", "--range64", "0", "--cells", "11"), "twice")


def test_fractional_count_fails(tmp_path):
    path = log(tmp_path / "run.log", "count = 74.5\ncode_lsb = 10.9\n")
    assert_failed(command(path, "--corner", "tt", "--range64", "0", "--cells", "11"), "8-bit")
