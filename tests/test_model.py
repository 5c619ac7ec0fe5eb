# ---------------------------------------------------------------------------
# test_model.py  tests of the column model and its block figures
# ---------------------------------------------------------------------------

import math

import pytest

# support puts the project root on the path, so it comes first
from support import CASES

from beryl import InputError, model, spice

IDEAL    = CASES / "model_ideal.params"
ALL_ROWS = 0xffff


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def conversions(image, tmp_path, sequence, parameters=IDEAL):
    return model.convert(image, parameters, sequence, tmp_path)


# ---------------------------------------------------------------------------
# Model conversions
# ---------------------------------------------------------------------------

def test_ideal_column_counts_five_a_cell(image, tmp_path):
    sequence = [(0, (1 << cells) - 1, ALL_ROWS) for cells in (0, 1, 11, 16)]
    assert conversions(image, tmp_path, sequence) == [20, 25, 75, 100]


def test_weights_gate_the_activations(image, tmp_path):
    assert conversions(image, tmp_path, [(0, ALL_ROWS, 0x00ff), (0, 0x00ff, ALL_ROWS)]) == [60, 60]


def test_range_selects_its_own_ratio(image, tmp_path):
    # the ideal file gives the 64 uA range half the current at the integrator
    assert conversions(image, tmp_path, [(1, ALL_ROWS, ALL_ROWS), (0, ALL_ROWS, ALL_ROWS)]) == [50, 100]


def test_larger_packet_lowers_the_count(image, tmp_path):
    values = model.read_parameters(IDEAL)
    values["q_pk0"] *= 2
    path = tmp_path / "double.params"
    model.write_parameters(path, values, "packet doubled")
    assert conversions(image, tmp_path, [(0, 0x07ff, ALL_ROWS)], path) == [38]


def test_missing_parameter_fails(image, tmp_path):
    values = model.read_parameters(IDEAL)
    del values["c_int"]
    path = tmp_path / "short.params"
    model.write_parameters(path, values, "no C_INT")
    with pytest.raises(InputError, match="failed"):
        conversions(image, tmp_path, [(0, 0, ALL_ROWS)], path)


def test_missing_parameter_file_fails(image, tmp_path):
    with pytest.raises(InputError, match="failed"):
        conversions(image, tmp_path, [(0, 0, ALL_ROWS)], tmp_path / "none.params")


def test_garbled_parameter_line_fails(tmp_path):
    path = tmp_path / "garbled.params"
    path.write_text("c_int eighty\n")
    with pytest.raises(InputError, match="not a parameter line"):
        model.read_parameters(path)


# ---------------------------------------------------------------------------
# Codes and linearity
# ---------------------------------------------------------------------------

def test_code_of_count():
    assert model.code(75) == pytest.approx(11.0)
    assert model.code(20) == pytest.approx(0.0)


def test_endpoint_inl_finds_the_middle_bow():
    codes = [0, 1, 2.4, 3, 4]
    assert model.endpoint_inl(codes) == pytest.approx(0.4)
    assert model.endpoint_inl([-value for value in codes]) == pytest.approx(0.4)


def test_endpoint_inl_ignores_gain_and_offset():
    assert model.endpoint_inl([3 + 2 * cells for cells in range(17)]) == pytest.approx(0.0)


def test_endpoint_inl_needs_three_codes():
    with pytest.raises(InputError):
        model.endpoint_inl([0, 1])


def test_dnl_of_a_missing_step():
    assert model.dnl([0, 1, 1, 3, 4]) == pytest.approx([0, -1, 1, 0])


# ---------------------------------------------------------------------------
# Block figures
# ---------------------------------------------------------------------------

LOG = """\
Note: some line
i_unit_a = 1.02e-06
ratio_16            =  2.51e-01 at=  1.6e-05
v_th_v = 0.4951
print = text
"""


def test_figures_of_a_log():
    found = spice.figures(LOG)
    assert found == {"i_unit_a": 1.02e-06, "ratio_16": 0.251, "v_th_v": 0.4951}


def test_last_of_a_repeated_figure_stands():
    assert spice.figures("c_int_f = 9e-11\nc_int_f = 8e-11\n") == {"c_int_f": 8e-11}


def test_missing_figure_fails():
    with pytest.raises(InputError, match="printed no r_in_ohm"):
        spice.require(spice.figures(LOG), ["i_unit_a", "r_in_ohm"], "mirror")


def test_header_takes_the_range(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 27\n.param vdd=1.2\n.param range64=0.0\n")
    assert ".param range64=1\n" in spice.header(path, 1)
    assert ".param range64=0.0" in spice.header(path)


def test_header_without_range_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".temp 27\n")
    with pytest.raises(InputError, match="no range64"):
        spice.header(path, 1)


def test_deck_writes_out_includes(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "part.inc").write_text("* part\n.include inner.inc\n")
    (benches / "inner.inc").write_text("a cosim $ROOT/build/seq.vvp\n")
    deck = benches / "block.sp"
    deck.write_text("* block\n.include part.inc\nxd a b cell\n.end\n")
    text = spice.deck(deck, "* corner\n", tmp_path / "cells.spice", root=tmp_path)
    lines = text.splitlines()
    assert lines[:3] == ["* block", "* corner", f".include {tmp_path / 'cells.spice'}"]
    assert lines[3:] == ["* part", f"a cosim {tmp_path}/build/seq.vvp", "xd a b cell", ".end"]


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "block.sp"
    deck.write_text("* block\n.include none.inc\n")
    with pytest.raises(InputError, match="cannot read"):
        spice.deck(deck, "* corner\n", tmp_path / "cells.spice", root=tmp_path)


def test_parameters_map_the_blocks():
    unit = {index: {"i_unit_a": 1e-6 * (1 + 3 * index), "i_standing_a": 4e-6, "cell_gds_per_v": 0.01}
            for index in (0, 1)}
    mirror = {index: {"ratio_0": 1.0 - 0.75 * index, "ratio_16": 0.99, "out_gds_per_v": -0.002,
                      "r_in_ohm": 700.0, "vf_release_v": 0.18} for index in (0, 1)}
    packet = {"c_int_f": 8.1e-11, "q_pk0_c": 1.7e-12, "q_pk_slope_f": 1.9e-12, "v_th_v": 0.495,
              "v_trip_v": 0.497, "v_rst_v": 0.4725, "release_error_4u_v": 0.001,
              "release_error_v": 0.003}
    quiet = {name: {"charge": 0.0, "current": 1e-5, "centroid": 0.0}
             for name in ("rise_change", "fall_same", "fall_change", "rise_same")}
    values = model.parameters(unit, mirror, packet, {0: quiet, 1: quiet})
    assert values["memory_rise_range0"] == 0.0
    assert values["memory_tau_range1"] == pytest.approx(model.TAU_MIN)
    assert values["i_unit_range1"] == pytest.approx(4e-6)
    assert values["ratio_0_range1"] == pytest.approx(0.25)
    assert values["cmp_offset"] == pytest.approx(0.002)
    assert values["release_error_20u"] == pytest.approx(0.003)


# ---------------------------------------------------------------------------
# Memory of the previous conversion
# ---------------------------------------------------------------------------

UNIT = {index: {"i_unit_a": 1e-6 * (1 + 3 * index), "i_standing_a": 4e-6 * (1 + 3 * index)} for index in (0, 1)}


def steps(charges, centroids=None):
    centroids = centroids or {}
    return {name: {"charge": charge, "current": 1e-5, "centroid": centroids.get(name, 0.3e-6)}
            for name, charge in charges.items()}


def test_largest_steps_in_nepers():
    # 16 uA range: 0 cells at 64 uA (16 uA) to 16 cells (20 uA), 20 to 4 uA,
    # 80 to 4 uA, and 4 to 20 uA
    nepers = model.step_nepers(UNIT, 0)
    assert nepers["rise_change"] == pytest.approx(math.log(1.25))
    assert nepers["fall_same"] == pytest.approx(-math.log(5))
    assert nepers["fall_change"] == pytest.approx(-math.log(20))
    assert nepers["rise_same"] == pytest.approx(math.log(5))
    assert model.step_nepers(UNIT, 1)["rise_change"] == pytest.approx(math.log(20))


def test_memory_proportional_to_nepers_is_fitted_exactly():
    nepers = model.step_nepers(UNIT, 0)
    charges = {name: (2e-13 if step > 0 else -5e-13) * step for name, step in nepers.items()}
    rise, fall, tau = model.memory_fit(UNIT, steps(charges), 0)
    assert rise == pytest.approx(2e-13)
    assert fall == pytest.approx(-5e-13)
    assert tau == pytest.approx(0.3e-6)


@pytest.mark.parametrize("big, small", [("fall_change", "fall_same"), ("fall_same", "fall_change")])
def test_memory_fit_weighs_both_falls(big, small):
    # One fall carries charge and the other none: the fit lands between them,
    # and the time constant is that of the step with the charge
    charges = dict.fromkeys(("rise_change", "fall_same", "fall_change", "rise_same"), 0.0)
    charges[big] = -8e-12
    rise, fall, tau = model.memory_fit(UNIT, steps(charges, {big: 0.5e-6, small: 2e-6}), 0)
    nepers = model.step_nepers(UNIT, 0)
    expected = -8e-12 * nepers[big] / (nepers["fall_same"] ** 2 + nepers["fall_change"] ** 2)
    assert rise == 0.0
    assert fall == pytest.approx(expected)
    assert tau == pytest.approx(0.5e-6)


def test_memory_charge_moves_the_count(image, tmp_path):
    # A fall from 16 to 0 cells released with 1.6 LSB of extra charge (12.8 pC
    # x 1.6) counts 8 more than the ideal 20
    values = model.read_parameters(IDEAL)
    values["memory_fall_range0"] = -1.6 * 12.8e-12 / math.log(5)
    values["memory_tau_range0"] = 0.5e-6
    path = tmp_path / "memory.params"
    model.write_parameters(path, values, "memory after a fall")
    charges = []
    counts = model.convert(image, path, [(0, ALL_ROWS, ALL_ROWS), (0, 0, ALL_ROWS)], tmp_path, memory=charges)
    assert counts == [100, 28]
    assert charges[1] == pytest.approx(1.6 * 12.8e-12, rel=1e-4)


def test_memory_tau_must_be_positive(image, tmp_path):
    values = model.read_parameters(IDEAL)
    values["memory_tau_range0"] = 0.0
    path = tmp_path / "no_tau.params"
    model.write_parameters(path, values, "no time constant")
    with pytest.raises(InputError, match="failed"):
        conversions(image, tmp_path, [(0, 0, ALL_ROWS)], path)
