# ---------------------------------------------------------------------------
# datasheet_tables.py  datasheet tables from the sign-off reports
# ---------------------------------------------------------------------------

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

from rst_table import indent, table

ROOT     = Path(__file__).resolve().parents[1]
SOURCES  = {"logic": "RTL in Icarus", "flow": "routed logic, OpenROAD",
            "beryl_mirror_core": "drawn layout"}
FIGURES  = {"convert.code_error_lsb": "model against transistors",
            "convert.model_code_inl_lsb": "model"}


def rows(path):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    table = tomllib.loads(Path(path).read_text())
    found = []
    if "include" in table:
        found += rows(ROOT / table["include"])
    return found + table.get("spec", [])


def limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return "reported"


def source(run, row, entries):
    """Where a row's figure comes from: the model, the logic, or the transistor netlist."""
    figure = row["figure"]
    if entries and all(entry["netlist"] == "layout" for entry in entries):
        return "transistors, extracted layout"
    if figure in FIGURES:
        return FIGURES[figure]
    bench = figure.split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    netlists = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not netlists:
        raise SystemExit(f"datasheet_tables: no netlist of bench {bench} in {run}")
    extracted = ["extracted by the project" in path.read_text() for path in netlists]
    if all(extracted):
        return "transistors, extracted core"
    if not any(extracted):
        return "transistors, schematic"
    return "transistors, extracted core in part"


def values(run):
    table = {}
    with open(run / "spec" / "values.csv") as handle:
        for entry in csv.DictReader(handle):
            table.setdefault(entry["row"], []).append(entry)
    return table


def typical(entries, range64=None):
    """Values at tt in one range, or at tt where a row has no range."""
    def wanted(where):
        fields = where.split()
        if range64 is None:
            return fields == ["tt"]
        return fields[0] == "tt" and f"range64={range64}" in fields
    found = [float(entry["value"]) for entry in entries if wanted(entry["where"])]
    if not found:
        return ""
    return f"{min(found):.4g}" if len(found) == 1 else f"{min(found):.4g} to {max(found):.4g}"


def report_rows(run, configuration, ranges=(0, 1)):
    report = json.loads((run / "report.json").read_text())
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    table = values(run)
    lines = []
    for row in rows(configuration):
        item = items.get(row["name"])
        entries = table.get(row["name"], [])
        figure = report["figures"].get("spec." + row["name"])
        if figure is None or not entries:
            worst, status = "not measured", "open"
            missing = re.match(r"(\d+ of \d+ runs) gave no value", item["text"]) if item else None
            if missing:
                worst = f"no value in {missing.group(1)}, see signoff/pending"
        else:
            worst = f"{figure:.4g}"
            places = [entry["where"] for entry in entries if float(entry["value"]) == figure]
            if len(entries) > 1 and places:
                worst += f" ({places[0]})"
            if "min" not in row and "max" not in row:
                status = "reported"
            elif item is not None:
                status = "met" if item["status"] == "pass" else ("open" if "pending" in item else "missed")
            else:
                inside = row.get("min", -float("inf")) <= figure <= row.get("max", float("inf"))
                status = "met" if inside else "missed"
        if row.get("stretch"):
            status += ", stretch"
        lines.append([row.get("about", row["name"]), limit(row), row.get("unit", ""),
                      *[typical(entries, range64) for range64 in ranges], worst, status, source(run, row, entries)])
    return report["verdict"], lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("signoff", help="build/signoff of a whole sign-off run")
    parser.add_argument("output")
    parser.add_argument("--run", required=True, help="the run that made the reports")
    arguments = parser.parse_args()
    folder = Path(arguments.signoff)

    header = ["Row", "Limit", "Unit", "tt, 16 uA", "tt, 64 uA", "Worst", "Status", "Source"]
    column_verdict, column = report_rows(folder / "beryl", ROOT / "signoff" / "beryl.toml")
    core_verdict, core = report_rows(folder / "beryl_mirror_core", ROOT / "signoff" / "beryl_mirror_core.toml",
                                     ranges=(None,))

    text = f"""\
.. Generated by tools/datasheet_tables.py from the sign-off reports; do not edit.

The figures below come from {arguments.run}. Its verdicts were SIGNOFF
{column_verdict} for the column (signoff/beryl.toml) and SIGNOFF {core_verdict}
for the drawn mirror core (signoff/beryl_mirror_core.toml).

.. table:: Rows of the column at every corner

{indent(table(header, column))}

.. table:: Rows of the drawn mirror core

{indent(table(header[:3] + ["tt"] + header[5:], core))}
"""
    Path(arguments.output).write_text(text)


if __name__ == "__main__":
    sys.exit(main())
