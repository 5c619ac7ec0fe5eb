# ---------------------------------------------------------------------------
# rst_table.py  simple reStructuredText tables for generated documents
# ---------------------------------------------------------------------------


def table(header, rows):
    """A simple table, every column as wide as its widest cell."""
    cells = [[str(cell) for cell in row] for row in [header] + rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in cells[1:]]
    return "\n".join(lines + [rule])


def indent(text):
    return "\n".join("   " + line for line in text.splitlines())
