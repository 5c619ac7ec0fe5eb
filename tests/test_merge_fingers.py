# ---------------------------------------------------------------------------
# test_merge_fingers.py  tests of the finger merge of extracted netlists
# ---------------------------------------------------------------------------

import subprocess
import sys

# support puts the project root on the path, so it comes first
from support import CASES, ROOT, assert_failed

TOOL = ROOT / "tools" / "merge_fingers.py"


def command(*arguments):
    return subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def merged(tmp_path, source=CASES / "fingers.spice"):
    target = tmp_path / "merged.spice"
    done = command(source, target)
    assert done.returncode == 0, done.stderr
    return target.read_text().splitlines()


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def fields(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_parallel_fingers_become_one_device(tmp_path):
    found = devices(merged(tmp_path))
    assert set(found) == {"X0", "X3", "X4"}
    sizes = fields(found["X0"])
    assert float(sizes["w"]) == 30
    assert sizes["nf"] == "3"
    assert found["X0"].split()[1:5] == ["A", "G", "VDD", "VDD"]


def test_swapped_finger_adds_to_the_other_side(tmp_path):
    # X1 has its drain on VDD, so its ad belongs to the merged source
    sizes = fields(devices(merged(tmp_path))["X0"])
    assert float(sizes["ad"]) == 1 + 1 + 1
    assert float(sizes["as"]) == 2 + 3 + 2
    assert float(sizes["pd"]) == 4 + 4 + 4
    assert float(sizes["ps"]) == 6 + 8 + 6


def test_other_length_stays_apart(tmp_path):
    found = devices(merged(tmp_path))
    assert fields(found["X3"])["l"] == "0.8"
    assert fields(found["X4"])["l"] == "1.6"
    assert fields(found["X3"])["nf"] == "1"


def test_other_lines_kept(tmp_path):
    lines = merged(tmp_path)
    assert "Cw0 A B 1.5e-15" in lines
    assert lines[1] == ".subckt cell A B G VDD"
    assert lines[-1] == ".ends cell"


def test_shorted_mim_dropped(tmp_path):
    source = tmp_path / "mim.spice"
    source.write_text(".subckt c A VSS\n"
                      "X0 A VSS sky130_fd_pr__cap_mim_m3_1 l=21.26 w=21.26\n"
                      "X1 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=21.26 w=21.26\n"
                      "X2 A A sky130_fd_pr__res_high_po_0p35 l=76\n"
                      ".ends c\n")
    found = devices(merged(tmp_path, source))
    assert set(found) == {"X0", "X2"}


def test_garbled_size_fails(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text(".subckt c A G\nX0 A G A A pmos ad=1 pd=4 as=1 ps=4 w=ten l=1\n.ends c\n")
    assert_failed(command(source, tmp_path / "out.spice"), "not a number")


def test_missing_length_fails(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text(".subckt c A G\nX0 A G A A pmos ad=1 pd=4 as=1 ps=4 w=1 l=1\nX1 A G A A pmos ad=1 pd=4 ps=4 w=1 l=1\n.ends c\n")
    assert_failed(command(source, tmp_path / "out.spice"), "no as")


def test_missing_file_fails(tmp_path):
    assert_failed(command(tmp_path / "none.spice", tmp_path / "out.spice"), "cannot read")


def test_no_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    assert_failed(command(source, tmp_path / "out.spice"), "no subcircuit")
