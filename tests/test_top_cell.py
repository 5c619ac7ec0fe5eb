# ---------------------------------------------------------------------------
# test_top_cell.py  pins of beryl_mac in its three views
# ---------------------------------------------------------------------------

import re

from support import ROOT

SPICE   = ROOT / "cells" / "spice" / "beryl_mac.sp"
SYMBOL  = ROOT / "cells" / "xschem" / "beryl_mac.sym"
VERILOG = ROOT / "rtl" / "beryl_mac.sv"

# The datasheet's pins in order, with their directions
DATASHEET = [
    ("VDD", "inout"), ("VSS", "inout"), ("IREF", "inout"), ("VREF", "inout"), ("RANGE", "in"),
    ("ACT[15:0]", "in"), ("WWL[15:0]", "in"), ("WBL", "in"), ("WBLB", "in"), ("CLK", "in"),
    ("RST_N", "in"), ("START", "in"), ("COUNT[7:0]", "out"), ("DONE", "out"), ("OVERFLOW", "out"),
]


def expand(name):
    """A bus pin NAME[high:low] as SPICE pins, high first."""
    match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
    if not match:
        return [name]
    base, high, low = match.group(1), int(match.group(2)), int(match.group(3))
    return [f"{base}{index}" for index in range(high, low - 1, -1)]


def spice_pins():
    text = SPICE.read_text()
    match = re.search(r"^\.subckt\s+beryl_mac\s+(.*?)\n(?!\+)", text, re.MULTILINE | re.DOTALL)
    assert match, "beryl_mac.sp has no .subckt beryl_mac"
    return match.group(1).replace("\n+", " ").split()


def symbol_pins():
    return re.findall(r"^B 5 [^{]*\{name=(\S+) dir=(\w+)\}", SYMBOL.read_text(), re.MULTILINE)


def verilog_pins():
    text = VERILOG.read_text()
    header = text[text.index("module beryl_mac ("):text.index(");")]
    found = []
    for direction, bus, name in re.findall(r"(input|output|inout)\s+wire\s+(\[\d+:\d+\])?\s*(\w+)", header):
        found.append((name + bus, {"input": "in", "output": "out"}.get(direction, direction)))
    return found


def test_symbol_follows_the_datasheet():
    assert symbol_pins() == DATASHEET


def test_verilog_follows_the_datasheet():
    assert verilog_pins() == DATASHEET


def test_spice_follows_the_datasheet():
    assert spice_pins() == [pin for name, _ in DATASHEET for pin in expand(name)]


def test_bus_expands_high_first():
    assert expand("COUNT[2:0]") == ["COUNT2", "COUNT1", "COUNT0"]
    assert expand("DONE") == ["DONE"]
