# ---------------------------------------------------------------------------
# flow.py  stock OpenROAD flow of the sequencer, slack and violations
# ---------------------------------------------------------------------------

import json
import os
import re
import subprocess
from pathlib import Path

from beryl import InputError, run

ROOT      = Path(__file__).resolve().parents[1]
LIBERTY   = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB  = "sky130_fd_sc_hd__ss_n40C_1v28.lib"
FAST_LIB  = "sky130_fd_sc_hd__ff_n40C_1v95.lib"
RESULTS   = "results/sky130hd/beryl_seq/base"
ROUTE_LOG = "logs/sky130hd/beryl_seq/base/5_2_route.json"
SLACK     = re.compile(r"^(setup_slack_ns|hold_slack_ns) = (-?\d+(?:\.\d+)?)$")


def slacks(text):
    """Setup and hold slack from the output of slack.tcl, each printed once."""
    found = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if match:
            if match.group(1) in found:
                raise InputError(f"{match.group(1)} is printed twice")
            found[match.group(1)] = float(match.group(2))
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in found:
            raise InputError(f"the slack report has no {name}")
    return found


def violations(path):
    """Markers left by the detailed router, from its metrics."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise InputError(f"cannot read {path}: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise InputError(f"{path} has no count of routing violations")
    return value


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")) / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY
    environment = dict(os.environ, BERYL_ROOT=str(ROOT), TMPDIR="/tmp")

    # Flow, on one core
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(["make", "-f", f"{flow_home}/Makefile",
                               f"DESIGN_CONFIG={ROOT}/flow/config.mk", "NUM_CORES=1"],
                              cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise InputError(f"the flow failed, see {folder / 'flow.log'}")

    # Slack at both corners
    environment.update(RESULTS=RESULTS, SLOW_LIB=str(liberty / SLOW_LIB),
                       FAST_LIB=str(liberty / FAST_LIB))
    done = subprocess.run(["openroad", "-exit", "-no_init", str(ROOT / "flow" / "slack.tcl")],
                          cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "slack.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise InputError(f"the slack report failed, see {folder / 'slack.log'}")
    found = slacks(done.stdout)

    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"violations = {violations(folder / ROUTE_LOG)}")


if __name__ == "__main__":
    run(main, "flow")
