# ------------------------------------------------------------------------------
# test_characterise.py
# Known answers for the block characterisation's readers
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
from characterise import MeasureError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- ngspice logs
def test_curve_sorted_with_known_points():
    vod, gain = characterise.read_curve(case("characterise_gain.log"))
    assert list(vod) == pytest.approx([-0.3, -0.2, -0.1, 2.5e-8, 0.1, 0.2, 0.3])
    assert list(gain) == pytest.approx([1000, 1100, 1180, 1200, 1170, 1090, 990])


@pytest.mark.parametrize("name", ["characterise_gain_split.log", "characterise_gain_short.log",
                                  "characterise_gain_none.log"])
def test_curve_garbled_short_or_missing_fails(name):
    with pytest.raises(MeasureError):
        characterise.read_curve(case(name))


def test_values_known_and_repeated_unchanged():
    values = characterise.read_values(case("characterise_values.log"), ["weight_u", "offset_mv", "vid_end"])
    assert values == {"weight_u": 0.06232111, "offset_mv": -3.233145e-5, "vid_end": 5.49389e-7}


@pytest.mark.parametrize("name", ["characterise_values_nan.log", "characterise_values_twice.log"])
def test_values_nan_or_changed_fails(name):
    with pytest.raises(MeasureError):
        characterise.read_values(case(name), ["weight_u", "offset_mv"])


def test_values_missing_fails():
    with pytest.raises(MeasureError):
        characterise.read_values(case("characterise_values.log"), ["weight_u", "weight_y2"])


def test_trips_by_first_decision():
    high, low, width = characterise.read_trips(case("characterise_trips.log"))
    assert high == pytest.approx(1.46485e-5)
    assert low == pytest.approx(-4.39455e-5)
    assert width == pytest.approx(0.12 / 4096)


@pytest.mark.parametrize("name", ["characterise_trips_bound.log", "characterise_trips_garbled.log"])
def test_trip_out_of_range_or_garbled_fails(name):
    with pytest.raises(MeasureError):
        characterise.read_trips(case(name))


def test_failed_measure_fails_and_gmin_notes_pass():
    with pytest.raises(MeasureError):
        characterise.check_log(case("characterise_failed.log"), "settling")
    characterise.check_log(case("characterise_clean.log"), "settling")


# ---------------------------------------------------------------- decks
def test_deck_takes_corner_cells_and_maps_flattened_nets():
    netlist = CASES / "characterise_netlist.spice"
    text = characterise.prepare_deck(CASES / "characterise_deck.sp", "header.spice", netlist)
    lines = text.splitlines()
    assert lines[:3] == ["characterise_deck", ".include header.spice", f".include {netlist}"]
    assert "cells/bias.spice" not in text
    assert "v(xa.xcm_ref) + v(xb.xcm.ref) + v(xc.xcm_ref)" in text
    assert "rcm  qcm xa.xcm_cm 1meg" in text
    assert ".nodeset v(xa.xcm_cm)=0.65 v(xa.tail)=0.3 v(xb.xcm.cm)=0.6" in text


@pytest.mark.parametrize("name", ["characterise_untitled.sp", "characterise_missing.sp", "characterise_absent.sp"])
def test_deck_without_title_or_include_fails(name):
    with pytest.raises(MeasureError):
        characterise.prepare_deck(CASES / name, "header.spice", CASES / "characterise_netlist.spice")


# ---------------------------------------------------------------- conversions
ERRORS = {
    "err_p12": -1e-4, "err_m12": 1e-4, "err_p09": 0.0, "err_m09": 0.0, "err_p03": 2e-6, "err_m03": -3e-6,
    "err_m12_from_p02": -2e-4, "err_p12_from_m02": 0.0, "err_p03_from_p02": 1e-6, "err_m03_from_m02": -1e-6,
}
STARTS = {"start_m12_from_p02": 0.1992, "start_p12_from_m02": -0.1990,
          "start_p03_from_p02": 0.1992, "start_m03_from_m02": -0.1990}


def test_settling_rows_by_step_and_measured_start():
    rows = {(row["step_v"], row["y1_start_v"]): row["error_v"]
            for row in characterise.settling_rows(ERRORS, STARTS)}
    assert len(rows) == 10
    assert rows[(1.2, 0.0)] == -1e-4
    assert rows[(-1.2, 0.0)] == 1e-4
    assert rows[(0.3, 0.0)] == 2e-6
    assert rows[(-0.3, 0.0)] == -3e-6
    assert rows[(-1.2, 0.1992)] == -2e-4
    assert rows[(1.2, -0.1990)] == 0.0


def test_settling_missing_error_or_stray_start_fails():
    with pytest.raises(MeasureError):
        characterise.settling_rows({tag: error for tag, error in ERRORS.items() if tag != "err_p09"}, STARTS)
    with pytest.raises(MeasureError):
        characterise.settling_rows(ERRORS, {**STARTS, "start_p03_from_p02": 0.09})
    with pytest.raises(MeasureError):
        characterise.settling_rows(ERRORS, {**STARTS, "start_m03_from_m02": 0.1990})


def test_settling_held_step_short_of_its_state():
    rows = {(row["step_v"], row["y1_start_v"]): row["error_v"]
            for row in characterise.settling_rows(ERRORS, {**STARTS, "start_m03_from_m02": -0.1306})}
    assert (-0.3, -0.1306) in rows


def test_noise_entries_known_answer():
    kt = 1.380649e-23 * 300.15
    powers = characterise.noise_entries(1e-10, 3e-11, 2e-12, 0.5e-12, 27.0)
    assert powers["input_white_v2"] == pytest.approx(1e-10 * 128 + 4 * kt / 2e-12, rel=1e-9)
    assert powers["input_flicker_v2"] == 3e-11
    assert powers["int2_white_v2"] == pytest.approx(4 * kt / 0.5e-12, rel=1e-9)
    assert 4 * kt / 2e-12 == pytest.approx(8.288e-9, rel=1e-3)


@pytest.mark.parametrize("arguments", [(0.0, 3e-11, 2e-12, 0.5e-12), (1e-10, math.nan, 2e-12, 0.5e-12),
                                       (1e-10, 3e-11, 2.0, 0.5e-12), (1e-10, 3e-11, 2e-12, -0.5e-12)])
def test_noise_entries_bad_input_fails(arguments):
    with pytest.raises(MeasureError):
        characterise.noise_entries(*arguments, 27.0)


FFSUM_NAMES = ["weight_u", "ratio_y1", "ratio_y2", "offset_mv"]


def test_feedforward_weights_from_the_ffsum_log():
    values = characterise.read_values(case("characterise_ffsum.log"), FFSUM_NAMES)
    assert characterise.feedforward_weights(values) == {"c1": 4.965, "c2": 9.92}


def test_uncrossed_feedforward_weight_fails():
    values = characterise.read_values(case("characterise_ffsum_uncrossed.log"), FFSUM_NAMES)
    with pytest.raises(MeasureError, match="c1"):
        characterise.feedforward_weights(values)


@pytest.mark.parametrize("name", ["characterise_ffsum_garbled.log", "characterise_ffsum_no_y2.log"])
def test_garbled_or_missing_feedforward_weight_fails(name):
    with pytest.raises(MeasureError, match="ratio_y2"):
        characterise.read_values(case(name), FFSUM_NAMES)


def test_feedback_factor_known_answer():
    assert characterise.feedback_factor(1.2155) == pytest.approx(0.822707, rel=1e-6)
    assert characterise.feedback_factor(2.5) == pytest.approx(0.4)


@pytest.mark.parametrize("gain", [1.0, 0.8, -1.2, math.nan, math.inf])
def test_feedback_factor_without_gain_fails(gain):
    with pytest.raises(MeasureError):
        characterise.feedback_factor(gain)


def test_svma1_offset_enters_u_with_opposite_sign():
    assert characterise.svma1_offset(0.5) == pytest.approx(-5e-4)
    assert characterise.svma1_offset(-1.25) == pytest.approx(1.25e-3)


def test_comparator_offset_and_hysteresis_in_both_orders():
    offset, hysteresis = characterise.comparator_entries(1e-4, 3e-4, 1e-5, 0.0625, 0.0)
    assert offset == pytest.approx(-3.2e-3)
    assert hysteresis == pytest.approx(3.2e-3)
    offset, hysteresis = characterise.comparator_entries(3e-4, 1e-4, 1e-5, 0.0625, 1e-4)
    assert offset == pytest.approx(-1.6e-3)
    assert hysteresis == pytest.approx(-3.2e-3)


def test_comparator_hysteresis_within_resolution_is_zero():
    _, hysteresis = characterise.comparator_entries(1.46485e-5, -1.46485e-5, 0.12 / 4096, 0.0625, 0.0)
    assert hysteresis == 0.0
    _, hysteresis = characterise.comparator_entries(1.46485e-5, -4.39455e-5, 0.12 / 4096, 0.0625, 0.0)
    assert hysteresis == pytest.approx(-5.8594e-5 / 0.0625)


def test_comparator_without_weight_fails():
    with pytest.raises(MeasureError):
        characterise.comparator_entries(1e-4, 3e-4, 1e-5, 0.0, 0.0)
