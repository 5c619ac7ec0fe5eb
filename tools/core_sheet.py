#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core_sheet.py  types the mirror core's half-unit array into its sheet
# ---------------------------------------------------------------------------
"""Write the mirror core's xschem sheet: the drawn frame, then the array.

The frame (pins, cascodes, QFG capacitors, switch, cutoff pfet and notes) is
drawn by hand. The sixteen half units are one regular structure, so they are
placed here: each is the half-unit symbol (cells/xschem/beryl_mirror_half.sch
holds its devices and their sizes) with its gate on G, its body on RBL and its
drain on RBL, NA or NB.
"""

import sys
from pathlib import Path

# Half units from left to right: name and drain net
HALVES = [(f"{unit}{half}", drain)
          for unit, drain in [("I0", "RBL"), ("I1", "RBL"), ("I2", "RBL"), ("I3", "RBL"),
                              ("A0", "NA"), ("B0", "NB"), ("B1", "NB"), ("B2", "NB")]
          for half in "ab"]
PITCH   = 160
SYMBOL  = "beryl_mirror_half.sym"


def label(x, y, net, count, flip=1):
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=a{count} sig_type=std_logic lab={net}}}"


def wire(x1, y1, x2, y2, net=""):
    return f"N {x1} {y1} {x2} {y2} {{lab={net}}}"


def array():
    lines, count = [], 0
    for index, (half, drain) in enumerate(HALVES):
        x = index * PITCH
        lines.append(f"C {{{SYMBOL}}} {x} 0 0 0 {{name=x{half}}}")
        pins = [(x - 50, 0, x - 70, 0, "G", 0), (x, -60, x, -80, "VDD", 1),
                (x + 50, 0, x + 70, 0, "RBL", 1), (x, 60, x, 80, drain, 1)]
        for x1, y1, x2, y2, net, flip in pins:
            lines.append(wire(x1, y1, x2, y2, net))
            lines.append(label(x2, y2, net, count, flip))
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
