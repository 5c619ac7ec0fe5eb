# ---------------------------------------------------------------------------
# records.py  long model records at one corner's block parameters
# ---------------------------------------------------------------------------

import json
import random
from pathlib import Path

from beryl import InputError, model, run
from beryl.convert import ALL_ROWS, environment, measure_parameters

CONVERSIONS = 10000
SEED        = 20261225


def dot_products(conversions):
    return [bin(act & weight).count("1") for _, act, weight in conversions]


def errors(codes, dots):
    """Code less the exact dot product."""
    return [code - dot for code, dot in zip(codes, dots)]


def trimmed(codes, dots, zero, full):
    """Codes scaled by the line through the 0 and 16 cell codes, less the dot product."""
    if full == zero:
        raise InputError("the 0 and 16 cell codes are equal, so no trim exists")
    return [16 * (code - zero) / (full - zero) - dot for code, dot in zip(codes, dots)]


def main():
    folder  = Path(environment("SIGNOFF_DIR"))
    corner  = environment("SIGNOFF_CORNER")
    values, _ = measure_parameters(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    parameter_path = folder / "model.params"
    model.write_parameters(parameter_path, values, f"column model at {corner}, from the block runs")
    image = model.compile_model(folder)

    record = {"corner": corner, "parameters": values, "ranges": {}}
    for range64 in (0, 1):
        # Code sweep, 0 to 16 cells back to back
        sweep = [(range64, (1 << cells) - 1, ALL_ROWS) for cells in range(17)]
        codes = [model.code(count) for count in
                 model.convert(image, parameter_path, sweep, folder, f"sweep_range{range64}")]

        # Random weights and activations against their exact dot products
        generator = random.Random(SEED + range64)
        conversions = [(range64, generator.getrandbits(16), generator.getrandbits(16))
                       for _ in range(CONVERSIONS)]
        dots = dot_products(conversions)
        random_codes = [model.code(count) for count in
                        model.convert(image, parameter_path, conversions, folder,
                                      f"random_range{range64}")]
        raw = errors(random_codes, dots)
        trim = trimmed(random_codes, dots, codes[0], codes[16])

        record["ranges"][range64] = {"codes": codes, "inl_lsb": model.endpoint_inl(codes),
                                     "dnl_lsb": model.dnl(codes), "dots": dots,
                                     "codes_random": random_codes}
        print(f"inl_range{range64}_lsb = {model.endpoint_inl(codes):.4f}")
        print(f"dnl_range{range64}_lsb = {max(abs(step) for step in model.dnl(codes)):.4f}")
        print(f"error_range{range64}_max_lsb = {max(abs(value) for value in raw):.4f}")
        print(f"trimmed_error_range{range64}_max_lsb = {max(abs(value) for value in trim):.4f}")

    (folder / "records.json").write_text(json.dumps(record))


if __name__ == "__main__":
    run(main, "records")
