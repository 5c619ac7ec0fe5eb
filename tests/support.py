# ---------------------------------------------------------------------------
# support.py  shared paths and command runs of the measurement tests
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def run_module(module, *arguments, environment=None):
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def assert_failed(done, message=None):
    """A failed run prints no figure, and names the fault on stderr when a message is given."""
    assert done.returncode != 0
    assert done.stdout == ""
    if message is not None:
        assert message in done.stderr
