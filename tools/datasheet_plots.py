# ---------------------------------------------------------------------------
# datasheet_plots.py  datasheet plots from a sign-off run's folders
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from beryl.inl import read_sweep  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
RANGES  = {0: "16 uA", 1: "64 uA"}
LOOPS   = {"well": "well servo", "rwl0": "V_RWL servo", "dump4": "dump loop, 4 uA"}


def run_folder(spec, bench, corner, range64, suffix=""):
    """The one run folder of a bench at a corner and range, named by signoff run or signoff sim."""
    found = [path for path in spec.glob(f"{bench}/{corner}_range64_{range64}*")
             if path.name in (f"{corner}_range64_{range64}{suffix}", f"{corner}_range64_{range64}.0{suffix}")]
    if len(found) != 1:
        raise SystemExit(f"datasheet_plots: {spec}/{bench} has {len(found)} runs at {corner}, range {range64}")
    return found[0]


def mirror_plot(spec, images):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for range64, name in RANGES.items():
        for corner in CORNERS:
            cells, currents = read_sweep(run_folder(spec, "sweep", corner, range64) / "sweep_current.txt")
            lsb = (currents[-1] - currents[0]) / 16
            inl = (currents - currents[0] - lsb * cells) / lsb
            style = "-" if range64 == 0 else "--"
            top.plot(cells, currents * 1e6, style, marker=".", label=f"{corner}, {name}")
            bottom.plot(cells, inl, style, marker=".")
    top.set_ylabel("mirrored current (uA)")
    top.legend(fontsize=6, ncol=2)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("active cells")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(images / "mirror_sweep.png", dpi=90)


def conversion_plot(spec, images):
    table = np.loadtxt(run_folder(spec, "convert", "tt", 0) / "transistor" / "vint.txt")
    figure, axis = plt.subplots(figsize=(7, 3))
    axis.plot(table[:, 0] * 1e6, table[:, 1], linewidth=0.6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V_INT (V)")
    axis.set_title("Two conversions at tt, 16 uA range: 16 cells in the 64 uA range, then 11 cells", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(images / "conversion_vint.png", dpi=90)


def loop_plot(spec, images):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    folder = run_folder(spec, "stability", "tt", 0)
    for tag, name in LOOPS.items():
        table = np.loadtxt(folder / f"loop_{tag}.txt")
        gain.semilogx(table[:, 0], table[:, 1], label=name)
        phase.semilogx(table[:, 0], table[:, 3])
    gain.axhline(0, color="black", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    gain.legend(fontsize=7)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(alpha=0.3)
    figure.suptitle("Loop gains at tt, zero cells, 16 uA range", fontsize=9)
    figure.tight_layout()
    figure.savefig(images / "loop_gains.png", dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the spec folder of a sign-off run of signoff/beryl.toml")
    parser.add_argument("images")
    arguments = parser.parse_args()
    spec, images = Path(arguments.spec), Path(arguments.images)
    mirror_plot(spec, images)
    conversion_plot(spec, images)
    loop_plot(spec, images)


if __name__ == "__main__":
    main()
