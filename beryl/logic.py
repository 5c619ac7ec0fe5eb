# ---------------------------------------------------------------------------
# logic.py  logic bench: reset test and the bench around the model
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import tempfile
from pathlib import Path

from beryl import InputError, run

ROOT  = Path(__file__).resolve().parents[1]
FLAGS = ["-g2012", "-Wall", "-Wno-timescale", "-I", str(ROOT / "rtl")]

RESET_TOP     = "tb_beryl_seq_reset"
RESET_SOURCES = ["rtl/tb_beryl_seq_reset.sv", "rtl/beryl_seq.sv"]
BENCH_TOP     = "tb_beryl_logic"
BENCH_SOURCES = ["rtl/tb_beryl_logic.sv", "rtl/beryl_mac.sv", "rtl/beryl_seq.sv", "model/beryl_column.sv"]

# Runs of the bench around the model: name, parameter file, plusargs
MODEL_RUNS = [
    ("nominal", "logic_tt.params",           []),
    ("clipped", "logic_overload.params",     ["+overload=clipped"]),
    ("gap",     "logic_overload_gap.params", ["+overload=gap"]),
]


def figure(text, name):
    """The whole number of the one line 'name = N' in a simulation's output."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    values = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
    if not values:
        raise InputError(f"no line '{name} = N'")
    if len(values) > 1:
        raise InputError(f"{name} printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise InputError(f"{name} is not a whole number: {values[0]!r}")
    return int(values[0])


def result(text, status, name):
    """The figure of a finished run. A bench exits non-zero exactly when it counts a failure."""
    value = figure(text, name)
    if (status != 0) != (value > 0):
        raise InputError(f"exit status {status} with {name} = {value}")
    return value


def compile_bench(folder, top, sources):
    image = Path(folder) / f"{top}.vvp"
    done = subprocess.run(["iverilog", *FLAGS, "-s", top, "-o", str(image),
                           *[str(ROOT / source) for source in sources]],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise InputError(f"{top} does not compile: {done.stderr.strip()}")
    return image


def simulate(image, arguments, folder, name, figure_name):
    done = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=ROOT,
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    log = Path(folder) / f"{name}.log"
    log.write_text(output)
    for line in output.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(f"{name}: {line}")
    try:
        return result(output, done.returncode, figure_name)
    except InputError as error:
        raise InputError(f"run {name} failed ({log}): {error}") from None


def bench(folder, cases):
    reset_image = compile_bench(folder, RESET_TOP, RESET_SOURCES)
    unknowns = simulate(reset_image, [], folder, "reset", "unknown_outputs")

    bench_image = compile_bench(folder, BENCH_TOP, BENCH_SOURCES)
    failures = 0
    for name, parameters, plusargs in MODEL_RUNS:
        path = Path(cases) / parameters
        if not path.is_file():
            raise InputError(f"no parameter file {path}")
        count = simulate(bench_image, [f"+model_params={path}", *plusargs], folder, name, "failures")
        print(f"run {name}: {count} failed checks, parameters {parameters}")
        failures += count
    return failures, unknowns


def main():
    parser = argparse.ArgumentParser(description="Run the reset test and the logic bench around the model.")
    parser.add_argument("--cases", default=str(ROOT / "tests" / "cases"),
                        help="folder of the model parameter files")
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory(prefix="beryl_logic_") as scratch:
        failures, unknowns = bench(folder or scratch, arguments.cases)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")


if __name__ == "__main__":
    run(main, "logic")
