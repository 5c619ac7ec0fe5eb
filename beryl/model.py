# ---------------------------------------------------------------------------
# model.py  parameters and conversions of the column model
# ---------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

from beryl import InputError
from beryl.logic import compile_bench

ROOT    = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/beryl_seq.sv", "model/beryl_column.sv", "model/beryl_column_run.sv"]
RESULT  = re.compile(r"^conversion (\d+) range (\d) cells (\d+) count (\d+) overflow ([01])$")

VF_UNIT   = 0.18    # V_F at which the unit deck reads the cells
V_INT_REF = 0.45    # V_INT at which the mirror deck reads the ratio

UNIT_FIGURES   = ["i_unit_a", "i_standing_a", "cell_gds_per_v"]
MIRROR_FIGURES = ["ratio_0", "ratio_16", "out_gds_per_v", "r_in_ohm", "vf_release_v"]
PACKET_FIGURES = ["c_int_f", "q_pk0_c", "q_pk_slope_f", "v_th_v", "v_trip_v", "v_rst_v",
                  "release_error_4u_v", "release_error_v"]


def parameters(unit, mirror, packet):
    """Model parameters from the block figures: unit and mirror hold one dict a range."""
    found = {}
    for index in (0, 1):
        suffix = f"_range{index}"
        found["i_unit" + suffix]     = unit[index]["i_unit_a"]
        found["i_standing" + suffix] = unit[index]["i_standing_a"]
        found["cell_gds" + suffix]   = unit[index]["cell_gds_per_v"]
        found["ratio_0" + suffix]    = mirror[index]["ratio_0"]
        found["ratio_16" + suffix]   = mirror[index]["ratio_16"]
        found["out_gds" + suffix]    = mirror[index]["out_gds_per_v"]
        found["r_in" + suffix]       = mirror[index]["r_in_ohm"]
        found["vf_release" + suffix] = mirror[index]["vf_release_v"]
    found["vf_unit"]           = VF_UNIT
    found["v_int_ref"]         = V_INT_REF
    found["c_int"]             = packet["c_int_f"]
    found["q_pk0"]             = packet["q_pk0_c"]
    found["q_pk_slope"]        = packet["q_pk_slope_f"]
    found["v_th"]              = packet["v_th_v"]
    found["cmp_offset"]        = packet["v_trip_v"] - packet["v_th_v"]
    found["v_rst"]             = packet["v_rst_v"]
    found["release_error_4u"]  = packet["release_error_4u_v"]
    found["release_error_20u"] = packet["release_error_v"]
    return found


def write_parameters(path, values, heading):
    lines = [f"# {heading}"] + [f"{name} {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            name, value = fields[0], float(fields[1])
        except (IndexError, ValueError):
            raise InputError(f"{path}:{number}: not a parameter line: {line!r}") from None
        values[name] = value
    return values


def compile_model(folder):
    """The sequencer and the model, built into folder."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    return compile_bench(folder, "beryl_column_run", SOURCES)


def convert(image, parameter_path, conversions, folder, name="model"):
    """Back-to-back conversions of (range64, act, weight); returns the counts."""
    folder = Path(folder)
    sequence = folder / f"{name}.sequence"
    sequence.write_text("".join(f"{range64} {act:04x} {weight:04x}\n"
                                for range64, act, weight in conversions))
    done = subprocess.run(["vvp", "-n", str(image), f"+model_params={parameter_path}",
                           f"+sequence={sequence}"], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    counts = []
    for line in done.stdout.splitlines():
        match = RESULT.match(line.strip())
        if match:
            counts.append(int(match.group(4)))
    if done.returncode != 0 or len(counts) != len(conversions) or "FATAL" in done.stdout + done.stderr:
        raise InputError(f"the model run {name} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return counts


def code(count):
    """The code in LSB: five counts a cell, four standing cells."""
    return count / 5 - 4


def endpoint_inl(codes):
    """Largest distance of the codes from the line through the first and the last."""
    if len(codes) < 3:
        raise InputError("an endpoint fit needs three codes or more")
    last = len(codes) - 1
    slope = (codes[last] - codes[0]) / last
    return max(abs(value - codes[0] - slope * index) for index, value in enumerate(codes))


def dnl(codes):
    """Step of each code against the mean step, in LSB of the mean step."""
    last = len(codes) - 1
    step = (codes[last] - codes[0]) / last
    return [(codes[index + 1] - codes[index]) / step - 1 for index in range(last)]
