# ---------------------------------------------------------------------------
# spice.py  block decks at a sign-off corner, and their figures
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from beryl import InputError

ROOT    = Path(__file__).resolve().parents[1]
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE  = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
RANGE   = re.compile(r"^\.param\s+range64\s*=.*$", re.MULTILINE)


def figures(text):
    """Every 'name = number' line of an ngspice log. Measures inside a loop print a
    name once a pass, so the last value stands."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def require(found, names, what):
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{what} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def header(path, range64=None):
    """The corner's header, with the range parameter set where it is given."""
    text = Path(path).read_text()
    if range64 is None:
        return text
    if not RANGE.search(text):
        raise InputError(f"{path} sets no range64")
    return RANGE.sub(f".param range64={range64}", text)


def inline(path, root, depth=0):
    """A file's lines with its includes written out in place, $ROOT filled in."""
    if depth > 8:
        raise InputError(f"{path}: includes nest deeper than 8")
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror or error}") from None
    text = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            text += inline((Path(path).parent / match.group(1)).resolve(), root, depth + 1)
        else:
            text.append(line.replace("$ROOT", str(root)))
    return text


def deck(deck_path, header_text, netlist_path, root=ROOT):
    """A bench deck made whole: its title, the corner, the cells and its body with
    every include written out, as signoff does for a deck bench."""
    lines = inline(deck_path, root)
    if not lines:
        raise InputError(f"{deck_path} is empty")
    return "\n".join([lines[0], header_text.rstrip(), f".include {Path(netlist_path).resolve()}",
                      *lines[1:], ""])


def simulate(text, folder, name):
    """Run one deck in its own folder and return the figures of its log."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text()
    errors = [line for line in output.splitlines()
              if line.lower().startswith("error") or "fatal" in line.lower()]
    if done.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {done.returncode}"
        raise InputError(f"{folder / 'run.log'}: the simulation failed: {first}")
    return figures(output)
