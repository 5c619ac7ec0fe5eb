# ---------------------------------------------------------------------------
# schematic.py  MOS junction areas for typed-out sheet devices
# ---------------------------------------------------------------------------


def junctions(fields):
    """Drain and source areas and perimeters of a MOS, as the kit's symbols work them out, in numbers."""
    width, fingers = float(fields.get("W", 1)), int(fields.get("nf", 1))
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    finger = width / fingers
    return {"ad": f"{drains * finger * 0.29:.4g}", "as": f"{sources * finger * 0.29:.4g}",
            "pd": f"{2 * drains * (finger + 0.29):.4g}", "ps": f"{2 * sources * (finger + 0.29):.4g}",
            "nrd": f"{0.29 / width:.4g}", "nrs": f"{0.29 / width:.4g}"}
