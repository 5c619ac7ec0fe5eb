# ---------------------------------------------------------------------------
# test_history.py  tests of the full-scale and memory measurement
# ---------------------------------------------------------------------------

import numpy as np
import pytest

# support puts the project root on the path, so it comes first
from support import assert_failed, run_module
from beryl import InputError, history

VDD     = 1.1
WINDOW  = 12.8e-6
IREF    = 16e-6
RELEASE = (1.0e-6, 14.9e-6)
CLOSE   = 13.8e-6
END     = 27.7e-6
TAU     = 0.3e-6


def static_lines(i16=20e-6, i0=4e-6, iref=IREF, range_this=0, drop=None):
    values = {"i16": i16, "i0": i0, "iref16": iref, "iref0": iref, "vf16": 0.18, "vf0": 0.18,
              "range_this": range_this, "tintegrate": WINDOW}
    plots = {"i16": "op1", "i0": "op2", "iref16": "op1", "iref0": "op2", "vf16": "op1", "vf0": "op2",
             "range_this": "const", "tintegrate": "const"}
    return "".join(f"{plots[key]}.{plots[key]}.{key} = {value:.10e}\n"
                   for key, value in values.items() if key != drop)


def wave(levels, jumps, vf=(0.18, 0.18), drain=(0.0, 0.0), tau=TAU):
    """Two QRST-open stretches, each relaxing from level + jump to level with time constant tau."""
    time = np.unique(np.concatenate([np.linspace(0, END, 6000), np.array(RELEASE) - 1e-12,
                                     np.linspace(RELEASE[0], RELEASE[0] + 3e-6, 3000),
                                     np.linspace(RELEASE[1], RELEASE[1] + 3e-6, 3000)]))
    current = np.full_like(time, levels[0])
    qrst = np.full_like(time, VDD)
    rbl = np.full_like(time, VDD - vf[0])
    offset = np.zeros_like(time)
    for index, release in enumerate(RELEASE):
        stop = CLOSE if index == 0 else END + 1
        open_ = (time >= release) & (time < stop)
        qrst[open_] = 0.0
        after = time[open_] - release
        current[open_] = levels[index] + jumps[index] * np.exp(-after / tau)
        rbl[open_] = VDD - vf[index]
        offset[open_] = drain[index] * np.exp(-after / tau)
        offset[(time >= release - 0.8e-6) & (time < release)] = drain[index]
    current[(time >= CLOSE) & (time < RELEASE[1])] = levels[1]
    rows = np.column_stack([time, current, qrst, np.full_like(time, VDD), rbl, rbl + offset, rbl + offset])
    header = " ".join(history.WAVE_NAMES)
    return header + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"


def write_case(folder, rise=None, fall=None, static=None):
    files = [folder / "static.txt", folder / "rise.txt", folder / "fall.txt"]
    files[0].write_text(static if static is not None else static_lines())
    files[1].write_text(rise if rise is not None else wave((20e-6, 4e-6), (0.0, 0.0)))
    files[2].write_text(fall if fall is not None else wave((4e-6, 20e-6), (0.0, 0.0)))
    return files


def relaxed(jump, final, tau=TAU):
    """Charge of an exponential from the release until it stays within the settling band."""
    return jump * tau - np.sign(jump) * history.BAND * final * tau


def figures(output):
    found = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def command(files):
    return run_module("beryl.history", *files)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_settled_steps_give_the_static_figure(tmp_path):
    done = command(write_case(tmp_path, static=static_lines(i16=20.32e-6, i0=4.0e-6)))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["fs_static_pct"] == [pytest.approx(2.0, abs=1e-6)]
    assert found["fs_error_pct"] == [pytest.approx(2.0, abs=1e-6)]
    assert found["history_error_lsb"] == [pytest.approx(0.0, abs=1e-6)]


@pytest.mark.parametrize("sign", [1, -1])
def test_lost_charge_after_a_fall(tmp_path, sign):
    # 1 uA relaxing with 0.3 us takes about 0.3 pC: 0.3 pC / (1 uA x 12.8 us)
    # LSB, and at the zero end 0.3 pC / (4 uA x 12.8 us) of the current.
    jump = sign * 1e-6
    done = command(write_case(tmp_path, rise=wave((20e-6, 4e-6), (0.0, jump))))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    charge = relaxed(jump, 4e-6)
    assert found["history_fall_same_lsb"] == [pytest.approx(charge / (1e-6 * WINDOW), rel=2e-3)]
    assert found["memory_fall_same_pct"] == [pytest.approx(100 * charge / (4e-6 * WINDOW), rel=2e-3)]
    assert found["history_error_lsb"] == [pytest.approx(abs(charge) / (1e-6 * WINDOW), rel=2e-3)]
    # More current at the zero end narrows the span
    expected = 100 * ((20e-6 - 4e-6 * (1 + charge / (4e-6 * WINDOW))) / IREF - 1)
    assert found["fs_error_pct"] == [pytest.approx(expected, abs=1e-4)]


def test_settling_time_counts_from_the_release(tmp_path):
    # 1 uA in 20 uA leaves the 0.05 % band after ln(1 uA / 10 nA) time constants
    done = command(write_case(tmp_path, rise=wave((20e-6, 4e-6), (1e-6, 0.0))))
    found = figures(done.stdout)
    assert found["settle_rise_change_us"] == [pytest.approx(TAU * np.log(100) * 1e6, rel=0.02)]


@pytest.mark.parametrize("first, second", [(0.5e-6, -1.5e-6), (-1.5e-6, 0.5e-6)])
def test_worst_step_into_each_end(tmp_path, first, second):
    # Two steps into the zero end, the worse taken in either order
    rise = wave((20e-6, 4e-6), (0.0, first))
    fall = wave((4e-6, 20e-6), (second, 0.0))
    done = command(write_case(tmp_path, rise=rise, fall=fall))
    found = figures(done.stdout)
    worst = abs(relaxed(-1.5e-6, 4e-6)) / (1e-6 * WINDOW)
    assert found["history_error_lsb"] == [pytest.approx(worst, rel=2e-3)]
    low = 4e-6 + relaxed(-1.5e-6, 4e-6) / WINDOW
    assert found["fs_error_pct"] == [pytest.approx(100 * ((20e-6 - low) / IREF - 1), abs=1e-4)]


def test_vf_extremes_after_the_lag(tmp_path):
    rise = wave((20e-6, 4e-6), (0.0, 0.0), vf=(0.20, 0.16))
    done = command(write_case(tmp_path, rise=rise))
    found = figures(done.stdout)
    assert found["vf_step_release_v"][:4] == pytest.approx([0.20, 0.20, 0.16, 0.16], abs=1e-9)


def test_drain_read_at_release_and_after_the_lag(tmp_path):
    # A 40 mV drain offset relaxing with 0.3 us reads 40 mV at the release and
    # 40 exp(-0.2 / 0.3) mV from 0.2 us on.
    rise = wave((20e-6, 4e-6), (0.0, 0.0), drain=(0.04, 0.0))
    found = figures(command(write_case(tmp_path, rise=rise)).stdout)
    assert found["drain_na_release_rise_change_mv"] == [pytest.approx(40.0, rel=1e-3)]
    assert found["drain_na_rise_change_mv"] == [pytest.approx(40 * np.exp(-2 / 3), rel=1e-3)]
    assert "drain_nb_rise_change_mv" in found


def test_64ua_range_reads_the_centre_drain_only(tmp_path):
    found = figures(command(write_case(tmp_path, static=static_lines(range_this=1))).stdout)
    assert "drain_na_rise_same_mv" in found
    assert not any(name.startswith("drain_nb") for name in found)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_current_that_never_settles_fails(tmp_path):
    rise = wave((20e-6, 4e-6), (0.0, 1e-6), tau=3e-6)
    assert_failed(command(write_case(tmp_path, rise=rise)), "drifts")


def test_steps_out_of_order_fail(tmp_path):
    assert_failed(command(write_case(tmp_path, rise=wave((4e-6, 20e-6), (0.0, 0.0)))), "order")


def test_missing_static_value_fails(tmp_path):
    assert_failed(command(write_case(tmp_path, static=static_lines(drop="iref0"))), "iref0")


def test_missing_file_fails(tmp_path):
    files = write_case(tmp_path)
    files[2].unlink()
    assert_failed(command(files), "cannot read")


def test_garbled_wave_fails(tmp_path):
    text = wave((20e-6, 4e-6), (0.0, 0.0)).replace("e-06", "x-06", 1)
    assert_failed(command(write_case(tmp_path, rise=text)), "not numbers")


def test_wrong_columns_fail(tmp_path):
    text = wave((20e-6, 4e-6), (0.0, 0.0)).replace("v(rbl)", "v(out)", 1)
    assert_failed(command(write_case(tmp_path, rise=text)), "columns")


def test_one_release_fails():
    time = np.linspace(0, 10e-6, 200)
    one = {"time": time, "i(vint)": np.ones_like(time), "v(qrst_b)": np.where(time < 1e-6, VDD, 0.0),
           "v(vdd)": np.full_like(time, VDD)}
    static = dict.fromkeys(history.STATIC_NAMES, 1.0) | {"range_this": 0.0, "tintegrate": WINDOW}
    with pytest.raises(InputError, match="1 releases"):
        history.measure(static, {"rise": one, "fall": one})


def test_centroid_is_the_time_constant(tmp_path):
    # The centroid of an exponential cut at the band sits a little under tau
    tau = 0.4e-6
    rise = wave((20e-6, 4e-6), (0.0, -2e-6), tau=tau)
    found = figures(command(write_case(tmp_path, rise=rise)).stdout)
    assert found["centroid_fall_same_us"] == [pytest.approx(tau * 1e6, rel=0.05)]
    assert found["centroid_rise_change_us"] == [0.0]
