# ---------------------------------------------------------------------------
# model.py  parameters and conversions of the column model
# ---------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

from beryl import InputError
from beryl.logic import compile_bench

ROOT    = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/beryl_mac.sv", "rtl/beryl_seq.sv", "model/beryl_column.sv", "model/beryl_column_run.sv"]
RESULT  = re.compile(r"^conversion (\d+) range (\d) cells (\d+) count (\d+) overflow ([01])$")
MEMORY  = re.compile(r"^memory (\d+) charge (\S+)$")
TAU_MIN = 10e-9     # shortest time constant given to the memory charge

VF_UNIT   = 0.18    # V_F at which the unit deck reads the cells
V_INT_REF = 0.45    # V_INT at which the mirror deck reads the ratio

UNIT_FIGURES   = ["i_unit_a", "i_standing_a", "cell_gds_per_v"]
MIRROR_FIGURES = ["ratio_0", "ratio_16", "out_gds_per_v", "r_in_ohm", "vf_release_v"]
PACKET_FIGURES = ["c_int_f", "q_pk0_c", "q_pk_slope_f", "v_th_v", "v_trip_v", "v_rst_v",
                  "release_error_4u_v", "release_error_v"]


def bitline_current(unit, cells, index):
    """Bitline current of a number of active cells in range index, from the unit deck's figures."""
    return unit[index]["i_standing_a"] + cells * unit[index]["i_unit_a"]


def step_nepers(unit, index):
    """Logarithmic change of the bitline current of each largest step into range index."""
    other = 1 - index
    full, zero = bitline_current(unit, 16, index), bitline_current(unit, 0, index)
    return {"rise_change": math.log(full / bitline_current(unit, 0, other)),
            "fall_same":   math.log(zero / full),
            "fall_change": math.log(zero / bitline_current(unit, 16, other)),
            "rise_same":   math.log(full / zero)}


def memory_fit(unit, steps, index):
    """Charge per neper of bitline current for rises and for falls into range index, fitted by
    least squares through zero over the two largest steps of each kind, and the time constant,
    the charge-weighted mean of the steps' centroids."""
    nepers = step_nepers(unit, index)
    fit = {}
    for kind in ("rise", "fall"):
        names = [name for name in nepers if name.startswith(kind)]
        fit[kind] = (sum(steps[name]["charge"] * nepers[name] for name in names)
                     / sum(nepers[name] ** 2 for name in names))
    weight = sum(abs(step["charge"]) for step in steps.values())
    tau = sum(abs(step["charge"]) * step["centroid"] for step in steps.values()) / weight if weight else 0.0
    return fit["rise"], fit["fall"], max(tau, TAU_MIN)


def parameters(unit, mirror, packet, memory):
    """Model parameters from the block figures: unit, mirror and memory hold one dict a range,
    memory the charge, current and centroid of each largest step into that range."""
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
        rise, fall, tau = memory_fit(unit, memory[index], index)
        found["memory_rise" + suffix] = rise
        found["memory_fall" + suffix] = fall
        found["memory_tau" + suffix]  = tau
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


def convert(image, parameter_path, conversions, folder, name="model", memory=None):
    """Back-to-back conversions of (range64, act, weight); returns the counts. A list given as
    memory receives the memory charge that each conversion was released with."""
    folder = Path(folder)
    sequence = folder / f"{name}.sequence"
    sequence.write_text("".join(f"{range64} {act:04x} {weight:04x}\n"
                                for range64, act, weight in conversions))
    done = subprocess.run(["vvp", "-n", str(image), f"+model_params={parameter_path}",
                           f"+sequence={sequence}"], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    counts = []
    charges = []
    for line in done.stdout.splitlines():
        match = RESULT.match(line.strip())
        if match:
            counts.append(int(match.group(4)))
        match = MEMORY.match(line.strip())
        if match:
            charges.append(float(match.group(2)))
    if memory is not None:
        memory.extend(charges)
    if (done.returncode != 0 or len(counts) != len(conversions) or len(charges) != len(conversions)
            or "FATAL" in done.stdout + done.stderr):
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
