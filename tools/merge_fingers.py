#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_fingers.py  merges parallel fingers of an extracted netlist
# ---------------------------------------------------------------------------
"""Merge the parallel MOS fingers of a flat Magic extraction.

Magic writes every finger as a device of its own. Fingers with the same gate,
body, model and length, between the same two nets, become one device whose
width, junction areas and perimeters are the sums and whose nf is the count,
which is how the schematic draws them. Dummy MIM units with both plates on
one net are dropped, as LVS drops them. Every other line is kept as it is.
"""

import argparse
import sys
from pathlib import Path

SIZES = ("ad", "as", "pd", "ps", "w")
MIMS  = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix."""
    scales = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    lower = text.lower()
    for suffix in sorted(scales, key=len, reverse=True):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * scales[suffix]
    return float(lower)


def parse_mos(words, where):
    """Nets, model and sizes of an extracted MOS line, or None for another device."""
    if len(words) < 6 or "=" in words[5] or not any(word.startswith("l=") for word in words):
        return None
    drain, gate, source, body, model = words[1:6]
    sizes = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"{where}: field {word!r} is not KEY=VALUE")
        try:
            sizes[key.lower()] = number(value)
        except ValueError:
            raise NetlistError(f"{where}: {key} = {value!r} is not a number") from None
    for key in SIZES + ("l",):
        if key not in sizes:
            raise NetlistError(f"{where}: the device has no {key}")
    return drain, gate, source, body, model, sizes


def merge(text, source="netlist"):
    out, groups = [], {}
    for number_, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Xx" and words[3] in MIMS and words[1] == words[2]:
            continue
        device = parse_mos(words, f"{source}:{number_}") if words and words[0][0] in "Xx" else None
        if device is None:
            out.append(line)
            continue
        drain, gate, source_net, body, model, sizes = device
        key = (tuple(sorted((drain, source_net))), gate, body, model, sizes["l"])
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source_net, "count": 0,
                           "sizes": dict.fromkeys(SIZES, 0.0), "l": sizes["l"]}
            out.append(key)
        group = groups[key]
        swapped = drain != group["drain"]
        group["count"] += 1
        for size in SIZES:
            target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(size, size) if swapped else size
            group["sizes"][target] += sizes[size]

    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        (_, gate, body, model, _) = item
        fields = " ".join(f"{size}={group['sizes'][size]:.6g}" for size in SIZES)
        lines.append(f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} "
                     f"{fields} l={group['l']:.6g} nf={group['count']}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Merge parallel MOS fingers of an extracted netlist.")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    arguments = parser.parse_args()
    try:
        text = Path(arguments.extracted).read_text()
    except OSError as error:
        print(f"merge_fingers: error: cannot read {arguments.extracted}: {error.strerror}", file=sys.stderr)
        sys.exit(1)
    if ".subckt" not in text.lower():
        print(f"merge_fingers: error: {arguments.extracted} holds no subcircuit", file=sys.stderr)
        sys.exit(1)
    try:
        merged = merge(text, arguments.extracted)
    except NetlistError as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        sys.exit(1)
    Path(arguments.merged).write_text(merged)


if __name__ == "__main__":
    main()
