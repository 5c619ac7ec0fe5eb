#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# schematic.py  types out xschem leaf schematics from device lists
# ---------------------------------------------------------------------------
"""Write an xschem schematic from a short device list.

A source file holds one entry a line (a trailing backslash continues it):

    port  NAME [NAME ...]                     ports, in order
    pfet_01v8  MNAME  D=net G=net S=net B=net  W=2 L=1 nf=1  # reason
    cap_mim_m3_1  CNAME  c0=net c1=net  W=20 L=20 MF=1       # reason
    res_high_po  RNAME  P=net M=net B=net  W=0.35 L=10       # reason

The symbol is looked up in the kit's sky130_fd_pr folder, its pins are read
from the symbol, and each pin gets a net label at its own point, so no wire
is drawn. MOS junction areas and perimeters come from the symbol's template.
"""

import os
import re
import sys
from pathlib import Path

SYMBOLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech/xschem/sky130_fd_pr"
PITCH_X, PITCH_Y, PER_ROW = 400, 200, 6


def pins(symbol):
    """Pin name to its point, from the symbol's B 5 boxes."""
    path = SYMBOLS / f"{symbol}.sym"
    if not path.exists():
        raise SystemExit(f"schematic.py: no symbol {symbol} in {SYMBOLS}")
    found = {}
    for x1, y1, x2, y2, name in re.findall(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", path.read_text()):
        found[name] = (round((float(x1) + float(x2)) / 2), round((float(y1) + float(y2)) / 2))
    return found


def junctions(fields):
    """Drain and source areas and perimeters of a MOS, as the kit's symbols work them out, in numbers."""
    width, fingers = float(fields.get("W", 1)), int(fields.get("nf", 1))
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    finger = width / fingers
    return {"ad": f"{drains * finger * 0.29:.4g}", "as": f"{sources * finger * 0.29:.4g}",
            "pd": f"{2 * drains * (finger + 0.29):.4g}", "ps": f"{2 * sources * (finger + 0.29):.4g}",
            "nrd": f"{0.29 / width:.4g}", "nrs": f"{0.29 / width:.4g}"}


def parse(text, source):
    ports, devices = [], []
    lines = re.sub(r"\\\n", " ", text).splitlines()
    for number, raw in enumerate(lines, 1):
        body, _, comment = raw.partition("#")
        words = body.split()
        if not words:
            continue
        if words[0] == "port":
            ports += words[1:]
            continue
        if len(words) < 3:
            raise SystemExit(f"{source}:{number}: a device needs a symbol, a name and its pins")
        symbol, name, rest = words[0], words[1], words[2:]
        assignments = dict(word.split("=", 1) for word in rest if "=" in word)
        if len(assignments) != len(rest):
            raise SystemExit(f"{source}:{number}: every field after the name is KEY=VALUE")
        devices.append((symbol, name, assignments, comment.strip(), number))
    return ports, devices


def write(source, target):
    ports, devices = parse(Path(source).read_text(), source)
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{Typed out by tools/schematic.py from {Path(source).name}; edit that file, not this one.}} 0 -200 0 0 0.3 0.3 {{}}"]
    for index, port in enumerate(ports):
        out.append(f"C {{devices/iopin.sym}} {index * 160} -100 0 0 {{name=p{index} lab={port}}}")
    labels = 0
    for index, (symbol, name, fields, comment, number) in enumerate(devices):
        points = pins(symbol)
        x, y = (index % PER_ROW) * PITCH_X, (index // PER_ROW) * PITCH_Y + 100
        nets = {pin: fields.pop(pin) for pin in list(fields) if pin in points}
        if missing := set(points) - set(nets):
            raise SystemExit(f"{source}:{number}: {name} leaves pins {sorted(missing)} of {symbol} open")
        if symbol.startswith(("pfet", "nfet")):
            fields = junctions(fields) | fields
        attributes = " ".join([f"name={name}", f"model={symbol}", "spiceprefix=X", *(f"{key}={value}" for key, value in fields.items())])
        out.append(f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in nets.items():
            px, py = points[pin]
            flip = 1 if px > 0 else 0
            out.append(f"C {{devices/lab_pin.sym}} {x + px} {y + py} 0 {flip} {{name=l{labels} sig_type=std_logic lab={net}}}")
            labels += 1
        if comment:
            out.append(f"T {{{comment}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}")
    Path(target).write_text("\n".join(out) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: schematic.py SOURCE.txt TARGET.sch")
    write(sys.argv[1], sys.argv[2])
