#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core_sheet.py  types the mirror core's half-unit array into its sheet
# ---------------------------------------------------------------------------
"""Write the mirror core's xschem sheet: the drawn frame, then the array.

The frame (pins, cascodes, QFG capacitors, switch, cutoff pfet and notes) is
drawn by hand. The sixteen half units are one regular structure, so they are
typed out here: each is a top device over a cascode device, wired to its own
mid node, with its gates joined and its drain on RBL, NA or NB.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from schematic import junctions  # noqa: E402

# Half units from left to right: name and drain net
HALVES = [(f"{unit}{half}", drain)
          for unit, drain in [("I0", "RBL"), ("I1", "RBL"), ("I2", "RBL"), ("I3", "RBL"),
                              ("A0", "NA"), ("B0", "NB"), ("B1", "NB"), ("B2", "NB")]
          for half in "ab"]
TOP     = {"W": "320", "L": "1.6", "nf": "32"}
CASCODE = {"W": "320", "L": "0.8", "nf": "32"}
PITCH   = 160
SYMBOL  = "sky130_fd_pr/pfet_01v8_lvt.sym"


def device(name, x, y, sizes):
    fields = junctions(sizes) | sizes
    attributes = " ".join([f"name={name}", "model=pfet_01v8_lvt", "spiceprefix=X",
                           *(f"{key}={value}" for key, value in fields.items())])
    return f"C {{{SYMBOL}}} {x} {y} 0 0 {{{attributes}}}"


def label(x, y, net, count, flip=1):
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=a{count} sig_type=std_logic lab={net}}}"


def wire(x1, y1, x2, y2, net=""):
    return f"N {x1} {y1} {x2} {y2} {{lab={net}}}"


def array():
    lines, count = [], 0
    for index, (half, drain) in enumerate(HALVES):
        x = index * PITCH
        group = half[:2]
        lines.append(device(f"M{group}T{half[2]}", x, 0, TOP))
        lines.append(device(f"M{group}C{half[2]}", x, 80, CASCODE))

        lines.append(wire(x + 20, -30, x + 20, -60, "VDD"))
        lines.append(wire(x + 20, 30, x + 20, 50, f"N{half.upper()}"))
        lines.append(wire(x - 20, 0, x - 20, 80, "G"))
        lines.append(wire(x + 20, 110, x + 20, 140, drain))
        for y, net in [(-60, "VDD"), (0, "RBL"), (80, "RBL"), (140, drain)]:
            lines.append(label(x + 20, y, net, count))
            count += 1
        lines.append(label(x - 20, 80, "G", count, flip=0))
        count += 1
    return lines


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: core_sheet.py FRAME.sch TARGET.sch")
    frame = Path(sys.argv[1]).read_text().rstrip("\n").splitlines()
    note = ("T {The half-unit array below the frame is typed out by tools/core_sheet.py; "
            "edit the frame or the script, not this file.} 0 -420 0 0 0.3 0.3 {}")
    Path(sys.argv[2]).write_text("\n".join(frame + [note] + array()) + "\n")


if __name__ == "__main__":
    main()
