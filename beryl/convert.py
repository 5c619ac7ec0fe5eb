# ---------------------------------------------------------------------------
# convert.py  transistor conversion and column model at one corner
# ---------------------------------------------------------------------------

import os
from pathlib import Path

from beryl import InputError, run
from beryl import model, spice

BENCHES = spice.ROOT / "benches"

TRANSISTOR_FIGURES = ["cycles", "count", "code_lsb", "vint_release_error_v", "vf_release_min_v",
                      "vf_release_max_v", "vint_peak_v", "plate_fwd_v"]

ALL_ROWS      = 0xffff
MEASURED_ACTS = 0x07ff    # 11 cells
SWEEP_CELLS   = range(17)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise InputError(f"{name} is not set; convert runs under signoff")
    return value


def block(name, header_text, netlist, folder, figures, tag):
    found = spice.simulate(spice.deck(BENCHES / f"{name}.sp", header_text, netlist), folder, tag)
    return spice.require(found, figures, tag)


def measure_parameters(folder, header, netlist):
    """Model parameters from the unit and mirror decks in both ranges and the packet deck."""
    unit   = {}
    mirror = {}
    for index in (0, 1):
        text = spice.header(header, index)
        unit[index]   = block("unit", text, netlist, folder, model.UNIT_FIGURES, f"unit_range{index}")
        mirror[index] = block("mirror", text, netlist, folder, model.MIRROR_FIGURES,
                              f"mirror_range{index}")
    packet = block("packet", spice.header(header), netlist, folder, model.PACKET_FIGURES, "packet")
    return model.parameters(unit, mirror, packet)


def main():
    folder    = Path(environment("SIGNOFF_DIR"))
    header    = environment("SIGNOFF_HEADER")
    netlist   = environment("SIGNOFF_NETLIST")
    corner    = environment("SIGNOFF_CORNER")
    range64   = int(float(environment("SIGNOFF_RANGE64")))
    other     = 1 - range64

    values = measure_parameters(folder, header, netlist)

    # Transistor conversion, 16 cells in the other range and then 11 cells
    transistor = spice.simulate(spice.deck(BENCHES / "convert.sp", spice.header(header), netlist),
                                folder, "transistor")
    spice.require(transistor, TRANSISTOR_FIGURES, "the transistor conversion")

    # Model on the same sequence
    parameter_path = folder / "model.params"
    model.write_parameters(parameter_path, values, f"column model at {corner}, from the block runs")
    image = model.compile_model(folder)
    counts = model.convert(image, parameter_path,
                           [(other, ALL_ROWS, ALL_ROWS), (range64, MEASURED_ACTS, ALL_ROWS)],
                           folder, "conversion")
    model_code = model.code(counts[1])
    code_error = abs(model_code - transistor["code_lsb"])

    # Model code sweep, 0 to 16 cells back to back after a full-scale conversion
    sweep = [(other, ALL_ROWS, ALL_ROWS)] + [(range64, (1 << cells) - 1, ALL_ROWS)
                                              for cells in SWEEP_CELLS]
    sweep_codes = [model.code(count) for count in model.convert(image, parameter_path, sweep,
                                                                  folder, "sweep")[1:]]
    (folder / "model_sweep.txt").write_text(
        "# cells code_lsb\n" + "".join(f"{cells} {value:g}\n" for cells, value in zip(SWEEP_CELLS, sweep_codes)))

    for name, value in transistor.items():
        print(f"{name} = {value:.6g}")
    for name in ("vf_release_min_v", "vf_release_max_v"):
        print(f"vf_release_v = {transistor[name]:.6g}")
    for name, value in values.items():
        print(f"model_{name} = {value:.6g}")
    print(f"model_count = {counts[1]}")
    print(f"model_code_lsb = {model_code:.6g}")
    print(f"code_error_lsb = {code_error:.6g}")
    print(f"model_code_inl_lsb = {model.endpoint_inl(sweep_codes):.6g}")


if __name__ == "__main__":
    run(main, "convert")
