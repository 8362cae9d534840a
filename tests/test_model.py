# ------------------------------------------------------------------------------
# test_model.py
# Known answers for the real-number model and its runner
# ------------------------------------------------------------------------------

import copy
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from model import budget, run_model, spectrum  # noqa: E402

CASES       = ROOT / "tests" / "cases"
IDEAL       = run_model.load_parameters(CASES / "params_ideal.json")
TYPICAL     = run_model.load_parameters(CASES / "params_typical.json")
FULL_SCALE  = budget.FULL_SCALE


def changed(parameters, **values):
    result = copy.deepcopy(parameters)
    result.update(values)
    return result


def long_mean(parameters, vin_fs, folder, cycles=4096):
    bits = run_model.dc_bits(parameters, vin_fs, cycles=cycles, folder=folder)
    return measure.weighted_mean(bits[256:])


@pytest.fixture(scope="module")
def ideal_program(tmp_path_factory):
    return run_model.build(IDEAL, tmp_path_factory.mktemp("ideal"))


# ---------------------------------------------------------------- ideal loop
@pytest.mark.parametrize("vin_fs", [-0.5, 0.0, 0.37, 0.5])
def test_dc_matches_budget_loop(ideal_program, vin_fs):
    bits = run_model.execute(ideal_program, 3000, level=vin_fs)
    expected, _, _ = budget.simulate(np.full(3000, vin_fs * FULL_SCALE))
    assert np.array_equal(bits, expected)


def test_tone_matches_budget_loop(ideal_program):
    bits = run_model.tone_bits(IDEAL, 0.5, 67, 1 << 14, settling=0, program=ideal_program)
    expected, _, _ = budget.simulate(budget.tone(0.5, 67, 1 << 14))
    assert np.array_equal(bits, expected)


def test_measured_weights_match_budget_loop(tmp_path):
    # The loop with c1 = 4.8 and c2 = 9.5 against the budget's loop with the same capacitors
    weighted = changed(IDEAL, feedforward={"c1": 4.8, "c2": 9.5})
    design = budget.Design(cff1=480e-15, cff2=950e-15)
    count, level = 3000, 0.37
    bits = run_model.dc_bits(weighted, level, cycles=count, folder=tmp_path)
    expected, _, _ = budget.simulate(np.full(count, level * FULL_SCALE), design)
    nominal, _, _ = budget.simulate(np.full(count, level * FULL_SCALE))
    assert np.array_equal(bits, expected)
    assert not np.array_equal(bits, nominal)


@pytest.mark.parametrize("beta, parasitic", [(1 / 1.25, 0.05), (1 / 1.2155, 0.0155), (1 / 1.2, 0.0)])
def test_beta_sets_the_virtual_ground_load(beta, parasitic):
    model = run_model.check_parameters(changed(IDEAL, svma1_beta=beta))
    assert model["int1_parasitic"] == pytest.approx(parasitic, abs=1e-12)
    assert re.search(r"^\s*p1 = (\S+);$", run_model.parameters_include(model), re.MULTILINE)


def test_preset_and_first_decision(tmp_path):
    bits = run_model.dc_bits(IDEAL, -0.5, folder=tmp_path)
    assert len(bits) == 80
    assert bits[0] == 1.0
    assert bits[1] == -1.0
    assert measure.weighted_mean(bits[16:80]) == pytest.approx(-0.5, abs=0.01)


# ---------------------------------------------------------------- offsets
@pytest.mark.parametrize("offset", [0.006, -0.006])
def test_svma1_offset_shifts_mean(tmp_path, offset):
    base = long_mean(IDEAL, 0.25, tmp_path)
    shifted = long_mean(changed(IDEAL, svma1_offset_v=offset), 0.25, tmp_path)
    assert shifted - base == pytest.approx(offset / FULL_SCALE, abs=0.001)


def test_comparator_offset_is_shaped(tmp_path):
    base = long_mean(IDEAL, 0.25, tmp_path)
    shifted = long_mean(changed(IDEAL, comparator_offset_v=0.05), 0.25, tmp_path)
    assert abs(shifted - base) < 0.001


def test_settling_error_acts_as_offset(tmp_path):
    # A constant E added to y1 each cycle stands for an input of E / a1.
    error = 6e-4
    rows = [dict(row, error_v=error) for row in IDEAL["settling"]]
    base = long_mean(IDEAL, 0.25, tmp_path)
    shifted = long_mean(changed(IDEAL, settling=rows), 0.25, tmp_path)
    assert shifted - base == pytest.approx(error / 0.2 / FULL_SCALE, abs=0.001)


def test_settling_slope_from_rows():
    rows = [{"step_v": step, "y1_start_v": 0.0, "error_v": -2e-5 * step} for step in (-1.2, -0.3, 0.3, 1.2)]
    rows += [{"step_v": 1.2, "y1_start_v": -0.2, "error_v": -2.4e-5 + 4e-4 * -0.2},
             {"step_v": -0.3, "y1_start_v": 0.2, "error_v": 0.6e-5 + 1e-4 * 0.2}]
    steps, errors, slope_steps, slopes = run_model.settling_tables(rows)
    assert errors == pytest.approx([2.4e-5, 0.6e-5, -0.6e-5, -2.4e-5])
    assert slope_steps.tolist() == [-0.3, 1.2]
    assert slopes == pytest.approx([1e-4, 4e-4])


# ---------------------------------------------------------------- noise
def test_white_input_noise_lowers_sndr(tmp_path):
    record, tone_bin, in_band = 1 << 15, 37, budget.FULL_SCALE_POWER * 1e-8
    clean_bits = run_model.tone_bits(IDEAL, 0.5, tone_bin, record, folder=tmp_path)
    signal, quantization = spectrum.band_powers(FULL_SCALE * clean_bits, tone_bin)
    expected = 10 * math.log10(signal / (quantization + in_band))

    noisy = changed(IDEAL, noise={"input_white_v2": in_band * spectrum.OSR, "input_flicker_v2": 0.0,
                                  "int2_white_v2": 0.0})
    noisy_bits = run_model.tone_bits(noisy, 0.5, tone_bin, record, folder=tmp_path)
    assert 10 * math.log10(signal / quantization) > expected + 5.0
    assert spectrum.sndr_db(noisy_bits, tone_bin) == pytest.approx(expected, abs=1.0)


def test_flicker_generator_power():
    poles = run_model.flicker_poles()
    sigma = run_model.flicker_sigma(3e-11, poles)
    assert sigma**2 * sum(run_model.process_band_power(pole) for pole in poles) == pytest.approx(3e-11, rel=1e-9)
    assert run_model.process_band_power(poles[4], 0.0, run_model.CLOCK / 2) == pytest.approx(1.0)


def test_flicker_record_in_band(tmp_path):
    # 30 Hz to 1 kHz holds ln(1000 / 30) / ln(1000) of a 1/f power from 1 Hz.
    power, count = 1e-9, 1 << 17
    flicker = changed(IDEAL, noise={"input_white_v2": 0.0, "input_flicker_v2": power, "int2_white_v2": 0.0})
    _, noise = run_model.simulate(flicker, count, tmp_path, level=0.1, noise=True)
    step = run_model.CLOCK / count
    low, high = round(30 / step), round(1000 / step)
    measured = spectrum.power_spectrum(noise)[low:high + 1].sum()
    expected = power * math.log(1000 / 30) / math.log(1000)
    assert 10 * math.log10(measured / expected) == pytest.approx(0.0, abs=1.0)


def test_white_record_power(tmp_path):
    white = changed(IDEAL, noise={"input_white_v2": 4e-8, "input_flicker_v2": 0.0, "int2_white_v2": 0.0})
    _, noise = run_model.simulate(white, 8192, tmp_path, noise=True)
    assert np.var(noise) == pytest.approx(4e-8, rel=0.05)


def test_seeds_repeat_and_differ(tmp_path):
    first = run_model.dc_bits(TYPICAL, 0.1, cycles=2000, seed=3, folder=tmp_path)
    again = run_model.dc_bits(TYPICAL, 0.1, cycles=2000, seed=3, folder=tmp_path)
    other = run_model.dc_bits(TYPICAL, 0.1, cycles=2000, seed=4, folder=tmp_path)
    quiet = [run_model.dc_bits(run_model.noiseless(TYPICAL), 0.1, cycles=2000, seed=seed, folder=tmp_path)
             for seed in (3, 4)]
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.array_equal(*quiet)


# ---------------------------------------------------------------- runner
def figure_lines(text):
    return re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, flags=re.MULTILINE)


def test_command_prints_worst_of_the_seeds(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py"), str(CASES / "params_typical.json"),
                             "--tone-dbfs", "-6", "--record", "16384", "--tone-bin", "37", "--seeds", "2", "5",
                             "--folder", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in figure_lines(result.stdout)}
    assert list(figures) == ["sndr_db", "sndr_mean_db", "sndr_spread_db", "sfdr_db", "sfdr_mean_db", "sfdr_spread_db"]

    each = [run_model.tone_figures(TYPICAL, -6, 37, 16384, seed=seed, folder=tmp_path) for seed in (2, 5)]
    sndrs, sfdrs = [sndr for sndr, _ in each], [sfdr for _, sfdr in each]
    assert sndrs[0] != sndrs[1]
    assert figures["sndr_db"] == pytest.approx(min(sndrs), abs=0.006)
    assert figures["sndr_mean_db"] == pytest.approx(sum(sndrs) / 2, abs=0.006)
    assert figures["sndr_spread_db"] == pytest.approx(abs(sndrs[0] - sndrs[1]), abs=0.006)
    assert figures["sfdr_db"] == pytest.approx(min(sfdrs), abs=0.006)


@pytest.mark.parametrize("values", [[82.0, 81.09, 81.5], [81.5, 81.09, 82.0], [81.09, 82.0, 81.5]])
def test_worst_of_in_any_order(values):
    lowest, mean, spread = run_model.worst_of(values, "SNDR")
    assert lowest == 81.09
    assert mean == pytest.approx(81.53)
    assert spread == pytest.approx(0.91)


@pytest.mark.parametrize("values", [[], [82.0, math.nan], [82.0, "81"], [82.0, None]])
def test_worst_of_without_values_fails(values):
    with pytest.raises(run_model.ModelError):
        run_model.worst_of(values, "SNDR")


def test_repeated_seed_fails(tmp_path):
    assert run_model.main([str(CASES / "params_ideal.json"), "--tone-dbfs", "-6", "--seeds", "3", "3",
                           "--folder", str(tmp_path)]) == 1


def test_signoff_folder_is_used(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    before = sorted(path.name for path in (ROOT / "model").iterdir())
    run_model.dc_bits(IDEAL, 0.0)
    assert (tmp_path / "modulator.vvp").is_file()
    assert sorted(path.name for path in (ROOT / "model").iterdir()) == before


def test_short_record_fails(tmp_path):
    assert run_model.main([str(CASES / "params_ideal.json"), "--tone-dbfs", "-6", "--record", "4096",
                           "--tone-bin", "7", "--folder", str(tmp_path)]) == 1


def write(folder, text):
    path = folder / "parameters.json"
    path.write_text(text)
    return path


def bad_files():
    typical = json.loads((CASES / "params_typical.json").read_text())
    cases = {"garbled": "{\"corner\": \"typical\", \"svma1_gain\": ["}
    for key in ("svma1_gain", "settling", "noise", "comparator_offset_v", "corner", "feedforward", "svma1_beta"):
        cases[f"no {key}"] = json.dumps({name: value for name, value in typical.items() if name != key})
    missing_flicker = copy.deepcopy(typical)
    del missing_flicker["noise"]["input_flicker_v2"]
    cases["no flicker"] = json.dumps(missing_flicker)
    text = json.dumps(typical)
    cases["nan offset"] = text.replace('"svma1_offset_v": 0.0005', '"svma1_offset_v": NaN')
    cases["nan gain"] = text.replace("[210,", "[NaN,")
    cases["text gain"] = text.replace("[210,", "[\"210\",")
    cases["short curve"] = text.replace('"gain_vv": [150, 290, 340, 300, 160]', '"gain_vv": [150, 290, 340, 300]')
    cases["zero gain"] = text.replace("[210,", "[0,")
    cases["negative noise"] = text.replace('"int2_white_v2": 3.3e-08', '"int2_white_v2": -3.3e-08')
    cases["uncrossed c1"] = text.replace('"c1": 4.965', '"c1": -4.965')
    cases["no c2"] = text.replace(', "c2": 9.92', '')
    cases["text c2"] = text.replace('"c2": 9.92', '"c2": "9.92"')
    cases["beta above Ci/(Ci + Cs)"] = text.replace('"svma1_beta": 0.8227', '"svma1_beta": 0.85')
    cases["beta halved"] = text.replace('"svma1_beta": 0.8227', '"svma1_beta": 0.41135')
    for name, case in cases.items():
        assert case != text, name
    return cases


@pytest.mark.parametrize("name", sorted(bad_files()))
def test_bad_parameter_file_fails(tmp_path, name):
    path = write(tmp_path, bad_files()[name])
    with pytest.raises(run_model.ModelError):
        run_model.load_parameters(path)
    assert run_model.main([str(path), "--tone-dbfs", "-6", "--folder", str(tmp_path)]) == 1


def test_missing_parameter_file_fails(tmp_path):
    assert run_model.main([str(tmp_path / "absent.json"), "--tone-dbfs", "-6"]) == 1


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial x = ; endmodule\n")
    monkeypatch.setattr(run_model, "SOURCE", broken)
    with pytest.raises(run_model.ModelError, match="iverilog failed"):
        run_model.build(IDEAL, tmp_path)


def test_state_that_is_not_a_number_fails(tmp_path):
    # An input far beyond full scale overflows the integrators within a few cycles.
    with pytest.raises(run_model.ModelError, match="not a number"):
        run_model.dc_bits(IDEAL, 1e308, cycles=100, folder=tmp_path)
