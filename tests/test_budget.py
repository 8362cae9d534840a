# ------------------------------------------------------------------------------
# test_budget.py
# Known answers for the loop model and the noise budget
# ------------------------------------------------------------------------------

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import measure  # noqa: E402
from model import budget  # noqa: E402

DESIGN = budget.FIRST_CUT


@pytest.fixture(scope="module")
def ideal_run():
    u = budget.tone()
    bits, y1, y2 = budget.simulate(u)
    return u, bits, y1, y2


# ---------------------------------------------------------------- coefficients and NTF
def test_first_cut_coefficients():
    a1, a2, c0, c1, c2 = budget.coefficients(DESIGN)
    assert (a1, a2, c0, c1, c2) == pytest.approx((0.2, 0.5, 1.0, 5.0, 10.0))
    assert a1 * c1 == pytest.approx(1.0)
    assert a1 * a2 * c2 == pytest.approx(1.0)


def test_crossed_ntf_is_double_differentiator():
    numerator, denominator = budget.ntf(0.2, 0.5, 5.0, 10.0)
    assert numerator.tolist() == [1.0, -2.0, 1.0]
    assert denominator == pytest.approx([1.0, 0.0, 0.0], abs=1e-12)


def test_uncrossed_poles_outside_unit_circle():
    numerator, denominator = budget.ntf(0.2, 0.5, 5.0, 10.0, crossed=False)
    assert denominator == pytest.approx([1.0, -2.0, 2.0])
    assert np.abs(budget.poles(0.2, 0.5, 5.0, 10.0, crossed=False)) == pytest.approx([math.sqrt(2)] * 2)


def test_ntf_matches_loop_response():
    # Linearized loop with the quantizer replaced by a unit gain plus an impulse error.
    a1, a2, c0, c1, c2 = budget.coefficients(DESIGN)
    y1 = y2 = 0.0
    response = []
    for n in range(6):
        y2 = y2 + a2 * y1
        w = c1 * y1 + c2 * y2
        v = w + (1.0 if n == 0 else 0.0)
        y1 = y1 - a1 * v
        response.append(v)
    assert response == pytest.approx([1.0, -2.0, 1.0, 0.0, 0.0, 0.0], abs=1e-12)


# ---------------------------------------------------------------- ideal loop
def test_preset_and_sign_of_zero():
    bits, _, _ = budget.simulate(np.full(3, -0.1))
    assert bits[0] == 1.0
    bits, _, _ = budget.simulate(np.zeros(1), preset=False)
    assert bits[0] == 1.0
    bits, _, _ = budget.simulate(np.full(1, -1e-9), preset=False)
    assert bits[0] == -1.0


def test_swings():
    peak1, peak2 = budget.swings()
    assert 0.19 <= peak1 <= 0.225
    assert 0.16 <= peak2 <= 0.20


def test_quantization_noise(ideal_run):
    u, bits, _, _ = ideal_run
    _, noise = budget.band_powers(budget.FULL_SCALE * bits)
    assert budget.dbfs(noise) == pytest.approx(-90.7, abs=1.0)


def test_tone_level(ideal_run):
    u, bits, _, _ = ideal_run
    signal, _ = budget.band_powers(budget.FULL_SCALE * bits)
    assert budget.dbfs(signal) == pytest.approx(-6.02, abs=0.05)


@pytest.mark.xfail(strict=True, reason="a single-bit quantizer's error power is about 0.55, not the 1/3 of the "
                                       "linear model, so the ideal loop sits about 3 dB below the textbook figure")
def test_sqnr_near_textbook(ideal_run):
    u, bits, _, _ = ideal_run
    assert budget.sqnr_db(bits) == pytest.approx(budget.textbook_sqnr_db(-6.02), abs=2.0)


def test_textbook_figure():
    # pi^4 / 5 / OSR^5 of a uniform error between levels +-1, full-scale sine of power 1/2
    assert budget.textbook_sqnr_db(0.0) == pytest.approx(94.2, abs=0.05)


def test_sqnr_near_linear_model_with_measured_error(ideal_run):
    u, bits, _, _ = ideal_run
    measured = budget.error_power(u)
    assert 0.4 < measured < 0.7
    assert budget.sqnr_db(bits) == pytest.approx(budget.textbook_sqnr_db(-6.02, measured), abs=1.5)


def test_pydsm_cross_check():
    ours, theirs = budget.crosscheck_sqnr()
    assert ours == pytest.approx(theirs, abs=0.2)
    assert ours == pytest.approx(85.0, abs=1.0)


# ---------------------------------------------------------------- noise entries
def test_ktc_of_2pf_at_85c():
    kt = 1.380649e-23 * 358.15
    assert kt / 2e-12 == pytest.approx(2.4724e-9, rel=1e-4, abs=0)
    assert budget.ktc_cs1(DESIGN) == pytest.approx(4 * kt / 2e-12 / 128, rel=1e-12, abs=0)
    assert budget.dbfs(budget.ktc_cs1(DESIGN)) == pytest.approx(-93.67, abs=0.02)


def test_thermal_formula():
    # n (1 + xi) kb beta kT / CL_eff with everything at one and no parasitic gives kT/C.
    design = dataclasses.replace(DESIGN, slope=1.0, excess=0.0, mirror_ratio=1.0, cp_fixed=0.0,
                                 width_n=0.0, width_p=0.0, cs1=1e-18, ci1=1e-6, cs2=0.0, cff1=0.0, wiring=1e-12)
    kt = 1.380649e-23 * 358.15
    assert budget.svma1_thermal(design) == pytest.approx(kt / 1e-12 / 128, rel=1e-5, abs=0)


def test_thermal_scales_with_mirror_ratio():
    low = budget.svma1_thermal(dataclasses.replace(DESIGN, excess=0.5, mirror_ratio=1.0))
    high = budget.svma1_thermal(dataclasses.replace(DESIGN, excess=0.5, mirror_ratio=4.0))
    assert high / low == pytest.approx(4.0)


def test_flicker_of_pairs_alone():
    # Mirrors made huge leave the pairs: (2e-22 / 80 um^2 + 5.4e-22 / 120 um^2) / 2 = 3.5e-12 V^2/Hz
    # at 1 Hz, times ln(1000), when both pairs have the same gm.
    design = dataclasses.replace(DESIGN, width_n=40e-6, length_n=2e-6, width_p=60e-6, length_p=2e-6,
                                 unit_pw=1.0, unit_pl=1.0, unit_nw=1.0, unit_nl=1.0)
    _, _, pairs = budget.device_noise(design)
    gm_n = budget.transconductance(2e-6, 40e-6, 2e-6, budget.SPECIFIC_NMOS, design)[0]
    gm_p = budget.transconductance(2e-6, 60e-6, 2e-6, budget.SPECIFIC_PMOS, design)[0]
    weights = (2e-22 / 80e-12 * gm_n**2 + 5.4e-22 / 120e-12 * gm_p**2) * 2 / (gm_n + gm_p) ** 2
    assert weights == pytest.approx(3.5e-12, rel=0.02)
    assert budget.svma1_flicker(design) / budget.input_referral(design) == pytest.approx(
        weights * math.log(1000), rel=1e-6)


def test_mirrors_add_flicker():
    # A mirror unit of half the length raises the mirror terms fourfold in strong inversion.
    short = dataclasses.replace(DESIGN, unit_pl=DESIGN.unit_pl / 2, unit_nl=DESIGN.unit_nl / 2,
                                unit_pw=DESIGN.unit_pw / 2, unit_nw=DESIGN.unit_nw / 2)
    assert budget.svma1_flicker(short) > 1.5 * budget.svma1_flicker(DESIGN)
    _, flicker, _ = budget.device_noise(DESIGN)
    assert 0.3 < sum(flicker[:2]) / sum(flicker) < 0.7


def test_weak_inversion_transconductance():
    # Deep in weak inversion gm = I / (n UT); UT at 85 C is 30.86 mV.
    gm, inversion = budget.transconductance(1e-9, 100e-6, 1e-6, budget.SPECIFIC_NMOS, DESIGN)
    assert inversion < 1e-4
    assert gm == pytest.approx(1e-9 / (1.35 * 0.030863), rel=1e-3)
    strong, _ = budget.transconductance(1e-6, 1e-6, 10e-6, budget.SPECIFIC_NMOS, DESIGN)
    assert strong < 0.3 * 1e-6 / (1.35 * 0.030863)


def test_excess_counts_the_mirrors():
    assert 0.5 < budget.mirror_excess(DESIGN) < 1.5
    assert budget.mirror_excess(dataclasses.replace(DESIGN, excess=0.25)) == 0.25
    wide = dataclasses.replace(DESIGN, unit_pw=4 * DESIGN.unit_pw, unit_nw=4 * DESIGN.unit_nw)
    assert budget.mirror_excess(wide) > budget.mirror_excess(DESIGN)


def test_gate_capacitance_known_answer():
    # 0.075 fF/um^2 x 80 um^2
    assert budget.gate_capacitance(40e-6, 2e-6) == pytest.approx(6.0e-15, rel=1e-9)


# svma1_noise at slow_hot, sizes as in cells/svma1.spice
BENCH_SLOW_HOT = {"SVMA1 thermal": -96.155, "SVMA1 flicker": -96.356}


def test_flicker_agrees_with_noise_bench():
    assert budget.dbfs(budget.svma1_flicker(DESIGN)) == pytest.approx(BENCH_SLOW_HOT["SVMA1 flicker"], abs=1.0)


@pytest.mark.xfail(strict=True, reason="the budget reads 1.2 dB below the bench; the mirrors' thermal noise in the "
                                       "bench is 30 % above the interpolation, and the cause is not found yet")
def test_thermal_agrees_with_noise_bench():
    assert budget.dbfs(budget.svma1_thermal(DESIGN)) == pytest.approx(BENCH_SLOW_HOT["SVMA1 thermal"], abs=1.0)


def test_input_referral_is_squared():
    design = dataclasses.replace(DESIGN, width_n=0.0, width_p=0.0, cp_fixed=1e-12)
    assert budget.virtual_ground_capacitance(design) == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert budget.input_referral(design) == pytest.approx(2.25)
    assert budget.feedback_factor(design) == pytest.approx(10 / 13)


def test_flicker_falls_with_area():
    small = dataclasses.replace(DESIGN, cp_fixed=0.0, unit_pw=1.0, unit_pl=1.0, unit_nw=1.0, unit_nl=1.0)
    large = dataclasses.replace(small, width_n=2 * small.width_n, width_p=2 * small.width_p)
    ratio = (budget.svma1_flicker(large) / budget.input_referral(large)) / (
        budget.svma1_flicker(small) / budget.input_referral(small))
    assert ratio == pytest.approx(0.5, rel=0.03)


def test_jitter_entry():
    assert budget.dbfs(budget.jitter(DESIGN)) == pytest.approx(-131.1, abs=0.1)


def test_factor_two_moves_the_right_entry():
    base = budget.split(DESIGN)
    doubled = budget.split(dataclasses.replace(DESIGN, cs1=2 * DESIGN.cs1, ci1=2 * DESIGN.ci1))
    assert doubled["kT/C, Cs1"] - base["kT/C, Cs1"] == pytest.approx(-3.01, abs=0.01)
    assert doubled["clock jitter"] == pytest.approx(base["clock jitter"])
    assert doubled["quantization"] == pytest.approx(base["quantization"])
    assert doubled["kT/C, Cs2"] == pytest.approx(base["kT/C, Cs2"])

    wider = dataclasses.replace(DESIGN, cs2=2 * DESIGN.cs2, ci2=2 * DESIGN.ci2)
    assert budget.dbfs(budget.ktc_cs2(wider)) - base["kT/C, Cs2"] == pytest.approx(-3.01, abs=0.01)
    assert budget.ktc_cs1(wider) == pytest.approx(budget.ktc_cs1(DESIGN), rel=1e-12, abs=0)

    summing = dataclasses.replace(DESIGN, cff2=2 * DESIGN.cff2)
    assert budget.coefficients(summing)[4] == pytest.approx(20.0)
    assert budget.ktc_cs1(summing) == pytest.approx(budget.ktc_cs1(DESIGN), rel=1e-12, abs=0)


def test_sizing_keeps_first_cut_capacitors():
    sized = budget.size_input_devices(DESIGN)
    for name in ("cs1", "ci1", "cs2", "ci2", "cff0", "cff1", "cff2"):
        assert getattr(sized, name) == getattr(DESIGN, name)
    assert sized.width_p > sized.width_n


def test_settling_variation_is_first_order_shaped():
    # A settling error that follows y1 at a fixed step is nearly the difference of a function of y1.
    assert budget.settling_variation_limit() > 0.0005


# ---------------------------------------------------------------- review cases
def test_random_settling_error_costs_six_db():
    clean, noisy = budget.settling_noise_case()
    assert clean == pytest.approx(81.6, abs=1.0)
    assert noisy == pytest.approx(75.6, abs=1.0)
    assert 5.0 <= clean - noisy <= 7.0


def test_settled_mean_window():
    assert budget.settled_mean([1] + [-1] * 15 + [1] * 64) == pytest.approx(1.0)
    assert budget.settled_mean([1] * 16 + [-1] + [1] * 63) == pytest.approx(1 - 2 / 1056)
    with pytest.raises(ValueError):
        budget.settled_mean([1] * 79)


def test_mean_residue_over_start_states():
    found = budget.mean_residue_case()
    assert set(found) == {-0.5, 0.0, 0.5}
    widest = max(max(abs(low), abs(high)) for low, high, _ in found.values())
    assert 0.004 <= widest <= 0.008
    for low, high, reset in found.values():
        assert reset == pytest.approx(0.0, abs=1e-12)


def test_same_triangle_as_the_bench():
    assert budget.triangle_weights(64) == pytest.approx(measure.triangle_weights(64))
