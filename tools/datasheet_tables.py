# ---------------------------------------------------------------------------
# datasheet_tables.py  datasheet tables from the sign-off reports
# ---------------------------------------------------------------------------

import argparse
import csv
import json
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
WIDTH    = 72
REASON   = 150
SOURCES  = {"logic": "RTL in Icarus", "flow": "routed logic, OpenROAD"}
FIGURES  = {"convert.code_error_lsb": "model against transistors",
            "convert.model_code_inl_lsb": "model"}
RANGES   = {"0": "16 uA", "1": "64 uA"}


def rows(path):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    table = tomllib.loads(Path(path).read_text())
    found = []
    if "include" in table:
        found += rows(ROOT / table["include"])
    return found + table.get("spec", [])


def corners(path):
    """The corner names of a configuration and of the files it includes."""
    table = tomllib.loads(Path(path).read_text())
    found = corners(ROOT / table["include"]) if "include" in table else []
    return found + [corner["name"] for corner in table.get("corner", [])]


def planned(row, names):
    """What a row asks to run, for a row whose runs gave no value."""
    chosen = row.get("corners", names)
    parts = [chosen[0] if len(chosen) == 1 else f"{len(chosen)} corners"]
    ranges = row.get("at", {}).get("range64")
    if ranges is not None:
        ranges = ranges if isinstance(ranges, list) else [ranges]
        parts.append(" and ".join(RANGES[str(value)] for value in ranges)
                     + (" ranges" if len(ranges) > 1 else " range"))
    if row.get("samples"):
        parts.append(f"{row['samples']} samples")
    return ", ".join(parts)


def drawn(path):
    """The cells of a configuration that carry a layout."""
    table = tomllib.loads(Path(path).read_text())
    return [cell["name"] for cell in table.get("cell", []) if cell.get("layout")]


def pending(path):
    """The one-line reason of each open item: the first sentence of its row."""
    reasons = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        key, _, text = line.partition(" ")
        sentence = re.split(r"(?<=\.)\s", text.strip(), maxsplit=1)[0]
        if len(sentence) > REASON or not sentence.endswith("."):
            raise SystemExit(f"datasheet_tables: {key} in {path} does not open with a sentence "
                             f"of at most {REASON} characters")
        reasons[key] = sentence
    return reasons


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return "reported"


def place(where):
    """A run's place in words: corner, range, other conditions and sample."""
    words = []
    for field in where.split():
        name, _, value = field.partition("=")
        if not value:
            words.append(name)
        elif name == "range64":
            words.append(RANGES.get(value.rstrip(".0") or "0", value))
        elif name == "sample":
            words.append(f"sample {value}")
        else:
            words.append(f"{name} {value}")
    return ", ".join(words)


def condition(entries):
    """What the row's runs spanned: corners, ranges, other conditions and samples."""
    corners, ranges, others, samples = [], set(), set(), set()
    for entry in entries:
        fields = entry["where"].split()
        if fields[0] not in corners:
            corners.append(fields[0])
        for field in fields[1:]:
            name, _, value = field.partition("=")
            if name == "range64":
                ranges.add(RANGES.get(value.rstrip(".0") or "0", value))
            elif name == "sample":
                samples.add(value)
            else:
                others.add(f"{name} {value}")
    parts = [corners[0] if len(corners) == 1 else f"{len(corners)} corners"]
    if ranges:
        parts.append(" and ".join(sorted(ranges)) + (" ranges" if len(ranges) > 1 else " range"))
    parts += sorted(others)
    if len(samples) > 1:
        parts.append(f"{len(samples)} samples")
    return ", ".join(parts)


def source(run, row, entries, blocks):
    """Where a row's figure comes from, and which blocks were extracted for it."""
    figure = row["figure"]
    if entries and all(entry["netlist"] == "layout" for entry in entries):
        return "transistors, extracted layout"
    if figure in FIGURES:
        return FIGURES[figure]
    bench = figure.split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if bench in blocks:
        return "drawn layout"
    netlists = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not netlists:
        raise SystemExit(f"datasheet_tables: no netlist of bench {bench} in {run}")
    marked = [set(re.findall(r"^\* (\w+), extracted", path.read_text(), re.MULTILINE)) for path in netlists]
    extracted = [block for block in blocks if all(block in names for names in marked)]
    if any(names - set(extracted) for names in marked):
        raise SystemExit(f"datasheet_tables: bench {bench} extracts blocks in some runs only")
    if not extracted:
        return "transistors, schematics"
    return "transistors, extracted " + ", ".join(block.removeprefix("beryl_").replace("_", " ")
                                                 for block in extracted)


def values(run):
    table = {}
    with open(run / "spec" / "values.csv") as handle:
        for entry in csv.DictReader(handle):
            table.setdefault(entry["row"], []).append(entry)
    return table


def typical(entries):
    """Mean at tt in each range, or at tt where a row has no range."""
    groups = {}
    for entry in entries:
        fields = entry["where"].split()
        if fields[0] != "tt":
            continue
        ranges = [field for field in fields if field.startswith("range64=")]
        groups.setdefault(place(ranges[0]) if ranges else "", []).append(float(entry["value"]))
    parts = []
    for name, found in groups.items():
        mean = sum(found) / len(found)
        parts.append(f"{mean:.3g}" + (f" ({name})" if name and len(groups) > 1 else ""))
    return ", ".join(parts)


def extreme(entries, pick):
    entry = pick(entries, key=lambda item: float(item["value"]))
    return f"{float(entry['value']):.3g} ({place(entry['where'])})"


def report_rows(run, configuration, reasons):
    report = json.loads((run / "report.json").read_text())
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    table = values(run)
    blocks = drawn(configuration)
    names = corners(configuration)
    name = report["name"]
    lines = []
    for row in rows(configuration):
        item = items.get(row["name"])
        entries = table.get(row["name"], [])
        low = extreme(entries, min) if entries else "no value"
        high = extreme(entries, max) if entries else ""
        if "min" not in row and "max" not in row:
            status = "reported"
        elif item is None:
            figure = report["figures"].get("spec." + row["name"])
            if figure is None:
                raise SystemExit(f"datasheet_tables: {run} has neither an item nor a figure for row {row['name']}")
            inside = row.get("min", -float("inf")) <= figure <= row.get("max", float("inf"))
            status = "met" if inside else "missed"
        elif item["status"] == "pass":
            status = "met"
        elif "pending" in item:
            status = "open"
        else:
            status = "missed"
        missing = re.match(r"(\d+ of \d+ runs) gave no value", item["text"]) if item else None
        if missing:
            status += f" (no value in {missing.group(1)})"
        if status.startswith("open"):
            key = f"{name}:spec:{row['name']}"
            if key not in reasons:
                raise SystemExit(f"datasheet_tables: open row {key} has no line in signoff/pending")
            status += ": " + reasons[key]
        if row.get("stretch"):
            status = "stretch, " + status
        lines.append([row.get("about", row["name"]), condition(entries) if entries else planned(row, names),
                      source(run, row, entries, blocks), low, typical(entries), high, limit(row), status])
    return report["verdict"], lines


def list_table(title, header, lines):
    """A list-table whose cells wrap, so no line is longer than the page."""
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header] + lines:
        for index, cell in enumerate(line):
            wrapped = textwrap.wrap(str(cell), WIDTH) or [""]
            lead = "   * - " if index == 0 else "     - "
            text.append((lead + wrapped[0]).rstrip())
            text += ["       " + part for part in wrapped[1:]]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("signoff", help="build/signoff of a whole sign-off run")
    parser.add_argument("output")
    parser.add_argument("--run", required=True, help="the run that made the reports")
    arguments = parser.parse_args()
    folder = Path(arguments.signoff)
    reasons = pending(ROOT / "signoff" / "pending")

    header = ["Row", "Condition", "Source", "Min", "Typ (tt)", "Max", "Limit", "Status"]
    configurations = [ROOT / "signoff" / "beryl.toml"]
    configurations += [ROOT / "signoff" / f"{block}.toml" for block in drawn(configurations[0])]
    sections, verdicts = [], []
    for configuration in configurations:
        name = configuration.stem
        verdict, lines = report_rows(folder / name, configuration, reasons)
        title = "Rows of the column" if name == "beryl" else f"Rows of the drawn block {name}"
        verdicts.append(f"SIGNOFF {verdict} for {configuration.relative_to(ROOT)}")
        sections.append(list_table(title, header, lines))

    run = textwrap.fill(f"The figures below come from {arguments.run}. Its verdicts were "
                        + ", ".join(verdicts) + ".", WIDTH + 7)
    text = "\n\n".join([".. Generated by tools/datasheet_tables.py from the sign-off reports; do not edit.",
                        run, *sections]) + "\n"
    Path(arguments.output).write_text(text)


if __name__ == "__main__":
    sys.exit(main())
