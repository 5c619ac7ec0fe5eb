# ---------------------------------------------------------------------------
# test_zin.py  tests of the input-impedance fit
# ---------------------------------------------------------------------------

import numpy as np
import pytest

# support puts the project root on the path, so it comes first
from support import assert_failed, run_module

FREQUENCY = 100e3
AMPLITUDE = 0.5e-6
START     = 3e-6
WINDOW    = (5e-6, 25e-6)


def stimulus_lines(drop=None, window=WINDOW):
    values = {"ftest": FREQUENCY, "atest": AMPLITUDE, "tsine": START, "tfrom": window[0], "tto": window[1]}
    return "".join(f"const.{key} = {value:.10e}\n" for key, value in values.items() if key != drop)


def wave_text(impedance, phase_deg=0.0, drift=0.0, points=3000):
    # Uneven time points, as a transient writes them
    time = np.sort(np.concatenate([np.linspace(0, 25e-6, points), np.random.default_rng(7).uniform(0, 25e-6, 500)]))
    phase = 2 * np.pi * FREQUENCY * (time - START) + np.radians(phase_deg)
    voltage = 0.92 - impedance * AMPLITUDE * np.sin(phase) + drift * (time - WINDOW[0]) / (WINDOW[1] - WINDOW[0])
    return "time v(rbl)\n" + "".join(f"{t:.12e} {v:.12e}\n" for t, v in zip(time, voltage))


def run_fit(tmp_path, wave, stimulus=None):
    (tmp_path / "stimulus.txt").write_text(stimulus if stimulus is not None else stimulus_lines())
    (tmp_path / "wave.txt").write_text(wave)
    return run_module("beryl.zin", tmp_path / "stimulus.txt", tmp_path / "wave.txt")


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("impedance", [700.0, 1400.0])
def test_impedance_of_a_clean_sine(tmp_path, impedance):
    done = run_fit(tmp_path, wave_text(impedance))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["zin_ohm"] == pytest.approx(impedance, rel=1e-3)


def test_quadrature_counts_in_the_magnitude(tmp_path):
    found = figures(run_fit(tmp_path, wave_text(900.0, phase_deg=60.0)).stdout)
    assert found["zin_ohm"] == pytest.approx(900.0, rel=1e-3)


@pytest.mark.parametrize("drift", [2.9e-3, -2.9e-3])
def test_drift_is_fitted_and_not_read_as_impedance(tmp_path, drift):
    found = figures(run_fit(tmp_path, wave_text(964.0, drift=drift)).stdout)
    assert found["zin_ohm"] == pytest.approx(964.0, rel=1e-3)
    assert found["zin_drift_mv"] == pytest.approx(drift * 1e3, rel=1e-2)
    assert found["zin_residue_mv"] < 0.01


def test_residue_shows_what_the_fit_cannot_follow(tmp_path):
    # A second harmonic of 0.2 mV peak leaves an rms residue near 0.2 / sqrt(2)
    # mV, a little less because the drift term takes a share of it
    clean = wave_text(800.0).splitlines()
    rows = ["time v(rbl)"]
    for line in clean[1:]:
        t, v = map(float, line.split())
        rows.append(f"{t:.12e} {v + 2e-4 * np.sin(4 * np.pi * FREQUENCY * t):.12e}")
    found = figures(run_fit(tmp_path, "\n".join(rows) + "\n").stdout)
    assert found["zin_residue_mv"] == pytest.approx(0.2 / np.sqrt(2), rel=0.05)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_missing_amplitude_fails(tmp_path):
    assert_failed(run_fit(tmp_path, wave_text(800.0), stimulus_lines(drop="atest")), "atest")


def test_window_beyond_the_data_fails(tmp_path):
    assert_failed(run_fit(tmp_path, wave_text(800.0), stimulus_lines(window=(5e-6, 30e-6))), "outside")


def test_garbled_wave_fails(tmp_path):
    assert_failed(run_fit(tmp_path, wave_text(800.0).replace("e-06", "e-0x6", 1)), "not numbers")


def test_wrong_header_fails(tmp_path):
    assert_failed(run_fit(tmp_path, wave_text(800.0).replace("v(rbl)", "v(out)", 1)), "header")


def test_missing_wave_fails(tmp_path):
    (tmp_path / "stimulus.txt").write_text(stimulus_lines())
    done = run_module("beryl.zin", tmp_path / "stimulus.txt", tmp_path / "absent.txt")
    assert_failed(done, "cannot read")
