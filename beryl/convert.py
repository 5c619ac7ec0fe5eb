# ---------------------------------------------------------------------------
# convert.py  transistor conversion and column model at one corner
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from beryl import InputError, run
from beryl import history, model, spice

BENCHES = spice.ROOT / "benches"

TRANSISTOR_FIGURES = ["cycles", "cells", "count", "code_lsb", "vint_release_error_v", "vf_release_min_v",
                      "vf_release_max_v", "vint_peak_v", "plate_fwd_v"]

ALL_ROWS      = 0xffff
SWEEP_CELLS   = range(17)

# The model's chain of the four largest steps into a range, after a start in
# the other range with zero cells: the conversion index of each step.
MEMORY_STEPS = {"rise_change": 1, "fall_same": 2, "fall_change": 4, "rise_same": 5}
MEMORY_CHAIN = {index: [(index, ALL_ROWS), (index, 0), (1 - index, ALL_ROWS), (index, 0), (index, ALL_ROWS)]
                for index in (0, 1)}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise InputError(f"{name} is not set; convert runs under signoff")
    return value


def stage(name):
    print(f"convert: {name}", file=sys.stderr, flush=True)


def block(name, header_text, netlist, folder, figures, tag):
    found = spice.simulate(spice.deck(BENCHES / f"{name}.sp", header_text, netlist), folder, tag)
    return spice.require(found, figures, tag)


def measure_memory(header_text, netlist, folder, tag):
    """Static operating points and the largest steps of the fullscale deck, with no mismatch."""
    spice.simulate(spice.deck(BENCHES / "fullscale.sp", header_text, netlist), folder, tag)
    files = [Path(folder) / tag / f"fullscale_{name}.txt" for name in ("static", "rise", "fall")]
    static = history.read_static(files[0])
    found, _ = history.steps(static, {"rise": history.read_wave(files[1]), "fall": history.read_wave(files[2])})
    return static, found


def measure_parameters(folder, header, netlist):
    """Model parameters from the unit, mirror and fullscale decks in both ranges and the packet
    deck, and the fullscale deck's reading of each range."""
    unit   = {}
    mirror = {}
    memory = {}
    for index in (0, 1):
        text = spice.header(header, index)
        unit[index]   = block("unit", text, netlist, folder, model.UNIT_FIGURES, f"unit_range{index}")
        mirror[index] = block("mirror", text, netlist, folder, model.MIRROR_FIGURES,
                              f"mirror_range{index}")
        memory[index] = measure_memory(text, netlist, folder, f"memory_range{index}")
    packet = block("packet", spice.header(header), netlist, folder, model.PACKET_FIGURES, "packet")
    steps = {index: found for index, (_, found) in memory.items()}
    return model.parameters(unit, mirror, packet, steps), memory


def main():
    folder    = Path(environment("SIGNOFF_DIR"))
    header    = environment("SIGNOFF_HEADER")
    netlist   = environment("SIGNOFF_NETLIST")
    corner    = environment("SIGNOFF_CORNER")
    range64   = int(float(environment("SIGNOFF_RANGE64")))
    other     = 1 - range64

    stage("block decks")
    values, memory = measure_parameters(folder, header, netlist)

    # Transistor conversion, 16 cells in the other range and then the deck's
    # measured cells
    stage("transistor conversion")
    transistor = spice.simulate(spice.deck(BENCHES / "convert.sp", spice.header(header), netlist),
                                folder, "transistor")
    spice.require(transistor, TRANSISTOR_FIGURES, "the transistor conversion")

    # Model on the same sequence
    stage("model")
    parameter_path = folder / "model.params"
    model.write_parameters(parameter_path, values, f"column model at {corner}, from the block runs")
    image = model.compile_model(folder)
    counts = model.convert(image, parameter_path,
                           [(other, ALL_ROWS, ALL_ROWS), (range64, (1 << int(transistor["cells"])) - 1, ALL_ROWS)],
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

    # Model memory after the four largest steps into this range, against the
    # transistors' from the same block run
    static, steps = memory[range64]
    charges = []
    chain = [(other, 0, ALL_ROWS)] + [(index, act, ALL_ROWS) for index, act in MEMORY_CHAIN[range64]]
    model.convert(image, parameter_path, chain, folder, "memory", memory=charges)
    memory_errors = {step: (charges[index] - steps[step]["charge"]) / history.lsb_charge(static)
                     for step, index in MEMORY_STEPS.items()}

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
    for step, error in memory_errors.items():
        print(f"model_memory_{step}_lsb = {error:.6g}")
    print(f"model_memory_error_lsb = {max(abs(error) for error in memory_errors.values()):.6g}")


if __name__ == "__main__":
    run(main, "convert")
