# ---------------------------------------------------------------------------
# history.py  full scale and memory of the largest activation steps
# ---------------------------------------------------------------------------

import argparse

import numpy as np

import beryl
from beryl import InputError, read_values, run

CELLS  = 16
BAND   = 5e-4      # settled within 0.05 % of the final current
TAIL   = 0.5e-6    # final current from the last 0.5 us of a segment
GUARD  = 1.0e-6    # the current must have settled this long before the end
VF_LAG = 1.0e-6    # V_F is read from 1 us after the release
DRAIN_LAG = 0.2e-6 # output drains are read from 0.2 us after the release
CLOSE_LEVEL = 0.1  # QRST starts to close G at a tenth of VDD
CLOSE_GUARD = 10e-9

STATIC_NAMES = ("i16", "i0", "iref16", "iref0", "vf16", "vf0", "range_this", "tintegrate")
WAVE_NAMES   = ("time", "i(vint)", "v(qrst_b)", "v(vdd)", "v(rbl)",
                "v(xmirror.xcore.na)", "v(xmirror.xcore.nb)")

# Each transient takes two steps into the range under test. The rise
# transient goes up first and the fall transient down first.
STEPS = {"rise": ("rise_change", "fall_same"),
         "fall": ("fall_change", "rise_same")}


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def read_static(name):
    """Values of the static operating points."""
    path, values = read_values(name, STATIC_NAMES)
    if values["range_this"] not in (0.0, 1.0):
        raise InputError(f"{path}: range_this = {values['range_this']:g}, expected 0 or 1")
    if values["tintegrate"] <= 0:
        raise InputError(f"{path}: tintegrate = {values['tintegrate']:g} is not a window")
    return values


def read_wave(name):
    """Columns of a wrdata file of the fullscale deck."""
    return beryl.read_wave(name, WAVE_NAMES)


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def crossings(time, signal, level, falling):
    """Times at which the signal crosses the level, by linear interpolation."""
    above = signal > level
    edges = np.flatnonzero(above[:-1] & ~above[1:]) if falling else np.flatnonzero(~above[:-1] & above[1:])
    times = []
    for index in edges:
        t0, t1 = time[index], time[index + 1]
        s0, s1 = signal[index], signal[index + 1]
        times.append(t0 + (level - s0) * (t1 - t0) / (s1 - s0))
    return times


def segments(wave):
    """(release, end) of each QRST-open stretch: from a falling edge through VDD/2 to CLOSE_GUARD
    before the next rise through CLOSE_LEVEL VDD, or to the data's end."""
    time = wave["time"]
    qrst = wave["v(qrst_b)"] / wave["v(vdd)"]
    releases = crossings(time, qrst, 0.5, falling=True)
    closes = crossings(time, qrst, CLOSE_LEVEL, falling=False)
    spans = []
    for release in releases:
        later = [close - CLOSE_GUARD for close in closes if close > release]
        spans.append((release, later[0] if later else float(time[-1])))
    return spans


def resample(time, values, start, end):
    """The data's time points inside start to end with both ends added, and values on them."""
    grid = np.union1d(time[(time > start) & (time < end)], [start, end])
    return grid, np.interp(grid, time, values)


def window_mean(time, values, start, end):
    """Time-weighted mean of values over start to end."""
    grid, sampled = resample(time, values, start, end)
    return float(np.trapezoid(sampled, grid) / (end - start))


def memory(time, current, release, end):
    """Charge of the current against its settled value from the release until it stays within the band.

    Returns (charge in C, settled current in A, settling time after the release in s, centroid in s).
    The centroid is the mean time after the release weighted by the current's distance from its
    settled value, which is the time constant of an exponential. The settled
    current is the mean of the last TAIL of the segment; the deck's span is too short when the
    current leaves the band later than GUARD before the end or still drifts between the last two
    TAIL windows."""
    if end - release < GUARD + TAIL:
        raise InputError(f"segment from {release * 1e6:.3f} us is {(end - release) * 1e6:.3f} us long, "
                         f"shorter than {(GUARD + TAIL) * 1e6:.1f} us")
    final = window_mean(time, current, end - TAIL, end)
    earlier = window_mean(time, current, end - 2 * TAIL, end - TAIL)
    band = BAND * abs(final)
    if abs(earlier - final) > band:
        raise InputError(f"current still drifts at the end of the segment from {release * 1e6:.3f} us: "
                         f"{earlier:.6e} then {final:.6e} A")

    inside = (time >= release) & (time <= end)
    outside = inside & (np.abs(current - final) > band)
    settled = float(time[outside][-1]) if outside.any() else release
    if settled > end - GUARD:
        raise InputError(f"current not within {BAND * 100:g} % of {final:.6e} A until "
                         f"{(settled - release) * 1e6:.3f} us after the release at {release * 1e6:.3f} us, "
                         f"within {GUARD * 1e6:g} us of the span's end")

    if settled == release:
        return 0.0, final, 0.0, 0.0
    grid, sampled = resample(time, current, release, settled)
    error = sampled - final
    charge = float(np.trapezoid(error, grid))
    weight = float(np.trapezoid(np.abs(error), grid))
    centroid = float(np.trapezoid(np.abs(error) * (grid - release), grid) / weight) if weight > 0 else 0.0
    return charge, final, settled - release, centroid


def extremes(time, values, start, end):
    """Smallest and largest value over start to end, the ends interpolated."""
    _, sampled = resample(time, values, start, end)
    return float(sampled.min()), float(sampled.max())


def fullscale_error(static, found):
    """Full scale against the IREF pin current, in percent: from the operating points, from the
    currents settled after the release, and the worst of the settled currents with the memory of a
    step into each end. The settled currents count, because the release ends whatever current the
    operating point carries with QRST asserted."""
    iref = (static["iref16"] + static["iref0"]) / 2
    window = static["tintegrate"]
    static_pct = 100 * ((static["i16"] - static["i0"]) / iref - 1)
    settled = []
    worst = None
    for top in ("rise_change", "rise_same"):
        for bottom in ("fall_change", "fall_same"):
            high = found[top]["current"]
            low = found[bottom]["current"]
            settled.append(100 * ((high - low) / iref - 1))
            high += found[top]["charge"] / window
            low += found[bottom]["charge"] / window
            error = 100 * ((high - low) / iref - 1)
            if worst is None or abs(error) > abs(worst):
                worst = error
    return static_pct, max(settled, key=abs), worst


def steps(static, waves):
    """Charge (C), settled current (A) and centroid (s) of each step, by step name, and the figures of each."""
    found = {}
    figures = []
    for transient, wave in waves.items():
        spans = segments(wave)
        if len(spans) != 2:
            raise InputError(f"{transient}: {len(spans)} releases of QRST, expected 2")
        time = wave["time"]
        settled_currents = []
        for step, (release, end) in zip(STEPS[transient], spans):
            charge, final, settle, centroid = memory(time, wave["i(vint)"], release, end)
            settled_currents.append(final)
            found[step] = {"charge": charge, "current": final, "centroid": centroid}
            vf = wave["v(vdd)"] - wave["v(rbl)"]
            vf_low, vf_high = extremes(time, vf, release + VF_LAG, end)
            figures += [(f"settle_{step}_us", settle * 1e6),
                        (f"centroid_{step}_us", centroid * 1e6),
                        ("vf_step_release_v", vf_low),
                        ("vf_step_release_v", vf_high)]

            drains = [("na", wave["v(xmirror.xcore.na)"])]
            if static["range_this"] == 0:
                drains.append(("nb", wave["v(xmirror.xcore.nb)"]))
            for drain, values in drains:
                offset = values - wave["v(rbl)"]
                at_release = float(np.interp(release, time, offset))
                low, high = extremes(time, offset, release + DRAIN_LAG, end)
                worst = high if abs(high) >= abs(low) else low
                figures += [(f"drain_{drain}_release_{step}_mv", 1e3 * at_release),
                            (f"drain_{drain}_{step}_mv", 1e3 * worst)]

        rising = transient == "rise"
        if (settled_currents[0] > settled_currents[1]) != rising:
            raise InputError(f"{transient}: settled currents {settled_currents[0]:.4e} then "
                             f"{settled_currents[1]:.4e} A do not follow the order of its steps")

    return found, figures


def lsb_charge(static):
    """Charge of one LSB over the conversion: a cell's share of the IREF pin current for INTEGRATE."""
    return (static["iref16"] + static["iref0"]) / 2 / CELLS * static["tintegrate"]


def measure(static, waves):
    """Figures of the deck, in printing order, as (name, value) pairs."""
    found, figures = steps(static, waves)
    memories = {step: value["charge"] / (value["current"] * static["tintegrate"]) for step, value in found.items()}
    history = {step: value["charge"] / lsb_charge(static) for step, value in found.items()}
    for step in found:
        figures += [(f"memory_{step}_pct", 100 * memories[step]), (f"history_{step}_lsb", history[step])]
    static_pct, settled_pct, error_pct = fullscale_error(static, found)
    figures += [("iref_ua", 1e6 * (static["iref16"] + static["iref0"]) / 2),
                ("fs_static_pct", static_pct),
                ("fs_settled_pct", settled_pct),
                ("fs_error_pct", error_pct),
                ("history_error_lsb", max(abs(value) for value in history.values()))]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m beryl.history",
                                     description="Full scale and memory of the largest steps, "
                                                 "from the fullscale deck's files.")
    parser.add_argument("static", help="print lines of the static operating points")
    parser.add_argument("rise", help="wrdata of the transient that steps up first")
    parser.add_argument("fall", help="wrdata of the transient that steps down first")
    arguments = parser.parse_args(argv)

    static = read_static(arguments.static)
    waves = {"rise": read_wave(arguments.rise), "fall": read_wave(arguments.fall)}
    for name, value in measure(static, waves):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run(main, "beryl.history")
