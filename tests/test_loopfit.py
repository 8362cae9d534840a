# ------------------------------------------------------------------------------
# test_loopfit.py
# Known answers for the loop fit and its model comparison
# ------------------------------------------------------------------------------

import copy
import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loopfit  # noqa: E402
from measure import MeasureError  # noqa: E402
from tests.test_measure import figures as printed, run_post  # noqa: E402

VDD        = 1.2
PERIOD     = 3.90625e-6
EDGE       = 1e-9
FULL_SCALE = 0.6
CYCLES     = 400

# Coefficients of the synthetic loop, away from the design values so that a
# fit that returns the design values fails
KNOWN = {
    "int1": {"a1_input": 0.1984, "a1_dac": 0.2011, "leak": -2.1e-3, "cubic": 0.012, "constant": 23e-6},
    "int2": {"a2": 0.4962, "dac": 1.5e-3, "leak": -8e-4, "cubic": -0.02, "constant": -12e-6},
}


# ---------------------------------------------------------------- synthetic loop
def loop_states(cycles=CYCLES, known=KNOWN, noise=3e-6, seed=5):
    """States of a second-order loop that follows the fit's equations with the known terms."""
    random = np.random.default_rng(seed)
    one, two = known["int1"], known["int2"]
    u = 0.4248 * np.sin(2 * np.pi * 13 * np.arange(cycles) / 4096 + 0.3)
    y1, y2, bit = np.zeros(cycles), np.zeros(cycles), np.ones(cycles)
    last1 = last2 = 0.0
    for n in range(cycles):
        held = bit[n - 1] if n else 1.0
        y2[n] = (last2 + two["a2"] * last1 + two["dac"] * FULL_SCALE * held + two["leak"] * last2
                 + two["cubic"] * last2 ** 3 + two["constant"] + noise * random.standard_normal())
        bit[n] = 1.0 if u[n] + 5 * last1 + 10 * y2[n] >= 0 else -1.0
        y1[n] = (last1 + one["a1_input"] * u[n] - one["a1_dac"] * FULL_SCALE * bit[n] + one["leak"] * last1
                 + one["cubic"] * last1 ** 3 + one["constant"] + noise * random.standard_normal())
        last1, last2 = y1[n], y2[n]
    return {"input": u, "bit": bit, "y1": y1, "y2": y2}


def ramps(knots):
    """Times and values of a waveform that moves to each (time, value) over one edge."""
    times, values = [0.0], [knots[0][1]]
    for instant, value in knots[1:]:
        times += [instant, instant + EDGE]
        values += [values[-1], value]
    return np.array(times), np.array(values)


def record_waves(states, bit_shift=0, y1_shift=0, en_rises=1):
    """Columns of the sine deck's record for the given states.

    P1 is high from 25 ns after each rising CLK edge to just after the falling edge,
    P2 from 25 ns after that to just after the next rising edge. y2 stands at y2(n) in
    the P1 of cycle n and y1 at y1(n) in the P2 after it, each at zero otherwise, the
    input at u(n) through cycle n and DOUT at bit n from the strobe of cycle n.
    """
    count = len(states["y1"])
    start = 3 * PERIOD
    edges = start + PERIOD * np.arange(count + 1)
    p1 = [(0.0, 0.0)]
    p2 = [(0.0, 0.0)]
    y1, y2, u, dout = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, VDD)]
    for n, edge in enumerate(edges[:-1]):
        middle = edge + PERIOD / 2
        p1 += [(edge + 25e-9, VDD), (middle + 1e-9, 0.0)]
        p2 += [(middle + 25e-9, VDD), (edge + PERIOD + 1e-9, 0.0)]
        y2 += [(edge + 40e-9, states["y2"][n]), (middle + 20e-9, 0.0)]
        level = states["y1"][min(max(n + y1_shift, 0), count - 1)]
        y1 += [(middle + 40e-9, level), (edge + PERIOD + 20e-9, 0.0)]
        u += [(edge, states["input"][n])]
        held = states["bit"][min(max(n + bit_shift, 0), count - 1)]
        dout += [(middle + 4e-9, VDD if held > 0 else 0.0)]
    enable = [(0.0, 0.0), (1.5 * PERIOD, VDD)]
    if en_rises == 2:
        enable += [(1.8 * PERIOD, 0.0), (2.2 * PERIOD, VDD)]

    columns = {"v(en)": enable, "v(dout)": dout, "v(xmod.p1)": p1, "v(xmod.p2)": p2,
               "v(inp)": u, "v(xmod.y1p)": y1, "v(xmod.y2p)": y2}
    shaped = {name: ramps(knots) for name, knots in columns.items()}
    time = np.unique(np.round(np.concatenate([times for times, _ in shaped.values()] + [[edges[-1] + PERIOD / 4]]), 13))
    waves = {"time": time}
    for name, (times, values) in shaped.items():
        waves[name] = np.interp(time, times, values)
    # Differential signals split about VCM, so that a swapped side changes the sign.
    for positive, negative in (("v(inp)", "v(inn)"), ("v(xmod.y1p)", "v(xmod.y1n)"), ("v(xmod.y2p)", "v(xmod.y2n)")):
        difference = waves[positive]
        waves[positive], waves[negative] = 0.5 + difference / 2, 0.5 - difference / 2
    return waves


def write_record(folder, waves):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(loopfit.COLUMNS)]
    lines += [" ".join(f"{waves[name][index]:.15e}" for name in loopfit.COLUMNS) for index in range(len(waves["time"]))]
    (folder / loopfit.RECORD).write_text("\n".join(lines) + "\n")
    return folder


@pytest.fixture(scope="module")
def states():
    return loop_states()


@pytest.fixture(scope="module")
def constants():
    return loopfit.design_constants()


def parameters(name="params_ideal.json"):
    return json.loads((CASES / name).read_text())


def flat_gain(table, gain):
    table["svma1_gain"]["gain_vv"] = [gain] * len(table["svma1_gain"]["vod_v"])
    table["svma2_gain"]["gain_vv"] = [gain] * len(table["svma2_gain"]["vod_v"])
    return table


# ---------------------------------------------------------------- known answers
def test_synthetic_loop_recovers_its_terms(states):
    fits = loopfit.fit_transistors(states, FULL_SCALE)
    int1, int2 = loopfit.figures(fits["int1"], "int1"), loopfit.figures(fits["int2"], "int2")
    assert int1["a1_input"] == pytest.approx(KNOWN["int1"]["a1_input"], abs=2e-5)
    assert int1["a1_dac"] == pytest.approx(KNOWN["int1"]["a1_dac"], abs=2e-5)
    assert int1["leak"] == pytest.approx(KNOWN["int1"]["leak"], abs=1e-4)
    assert int1["cubic"] == pytest.approx(KNOWN["int1"]["cubic"], abs=3e-3)
    assert int1["constant"] == pytest.approx(KNOWN["int1"]["constant"], abs=2e-6)
    assert int1["residue"] == pytest.approx(3e-6, rel=0.2)
    assert int2["a2"] == pytest.approx(KNOWN["int2"]["a2"], abs=2e-5)
    assert int2["dac"] == pytest.approx(KNOWN["int2"]["dac"], abs=2e-5)
    assert int2["leak"] == pytest.approx(KNOWN["int2"]["leak"], abs=1e-4)
    assert int2["cubic"] == pytest.approx(KNOWN["int2"]["cubic"], abs=5e-3)
    assert int2["constant"] == pytest.approx(KNOWN["int2"]["constant"], abs=2e-6)
    assert int1["a1_input_error"] < 2e-5


def test_record_sampled_at_the_phase_ends(tmp_path, states):
    folder = write_record(tmp_path / "run", record_waves(states))
    sampled = loopfit.read_states(folder, VDD)
    for key in ("input", "bit", "y1", "y2"):
        np.testing.assert_allclose(sampled[key], states[key], atol=1e-12, err_msg=key)


def test_record_fit_equals_the_state_fit(tmp_path, states):
    sampled = loopfit.read_states(write_record(tmp_path / "run", record_waves(states)), VDD)
    from_record = loopfit.figures(loopfit.fit_transistors(sampled, FULL_SCALE)["int1"], "int1")
    from_states = loopfit.figures(loopfit.fit_transistors(states, FULL_SCALE)["int1"], "int1")
    assert from_record["a1_dac"] == pytest.approx(from_states["a1_dac"], abs=1e-9)


def test_swapped_dac_sign_shows(states):
    swapped_input = dict(states, input=-states["input"])
    with pytest.raises(MeasureError, match="a1 from the input"):
        loopfit.fit_transistors(swapped_input, FULL_SCALE)
    swapped_y1 = dict(states, y1=-states["y1"])
    with pytest.raises(MeasureError, match="not positive"):
        loopfit.fit_transistors(swapped_y1, FULL_SCALE)
    swapped = dict(states, bit=-states["bit"])
    with pytest.raises(MeasureError, match="a1 from the DAC fits as -0.201"):
        loopfit.fit_transistors(swapped, FULL_SCALE)
    fit = loopfit.least_squares(*loopfit.int1_terms(swapped, loopfit.fit_rows(CYCLES), FULL_SCALE))
    assert loopfit.figures(fit, "int1")["a1_dac"] == pytest.approx(-KNOWN["int1"]["a1_dac"], abs=2e-5)


@pytest.mark.parametrize("shift", [-1, 1])
def test_bit_moved_by_one_cycle_fails(tmp_path, states, shift):
    folder = write_record(tmp_path / "run", record_waves(states, bit_shift=shift))
    with pytest.raises(MeasureError, match=re.escape(f"the bit moved by {-shift:+d} cycle")):
        loopfit.fit_transistors(loopfit.read_states(folder, VDD), FULL_SCALE)


@pytest.mark.parametrize("shift", [-1, 1])
def test_y1_moved_by_one_cycle_fails(tmp_path, states, shift):
    # y1 read a cycle off is off against the bit too, so the first integrator's check names it.
    folder = write_record(tmp_path / "run", record_waves(states, y1_shift=shift))
    with pytest.raises(MeasureError, match=re.escape(f"the bit moved by {shift:+d} cycle")):
        loopfit.fit_transistors(loopfit.read_states(folder, VDD), FULL_SCALE)


@pytest.mark.parametrize("lag", [-1, 1])
def test_y2_moved_by_one_cycle_fails_in_both_orders(states, lag):
    moved = dict(states, y2=np.roll(states["y2"], -lag))
    with pytest.raises(MeasureError, match=re.escape(f"y1 into int2 moved by {lag:+d} cycle")):
        loopfit.fit_transistors(moved, FULL_SCALE)


@pytest.mark.parametrize("lag", [-1, 1])
def test_alignment_names_the_better_lag_in_both_orders(states, lag):
    rows = loopfit.fit_rows(CYCLES)
    moved = dict(states, bit=np.roll(states["bit"], lag))
    with pytest.raises(MeasureError, match=re.escape(f"moved by {lag:+d} cycle")):
        loopfit.check_alignment("the bit", loopfit.int1_terms, moved, rows, FULL_SCALE)


def test_moved_residue_is_reported(states):
    fits = loopfit.fit_transistors(states, FULL_SCALE)
    assert fits["int1"]["moved_residue"] > 100 * fits["int1"]["residue"]


def test_post_script_prints_the_fit_and_fails_without_a_record(tmp_path, states):
    folder = write_record(tmp_path / "run", record_waves(states))
    done = run_post("loopfit.py", folder, vdd=VDD)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert found["int1_a1_dac"] == pytest.approx(KNOWN["int1"]["a1_dac"], abs=2e-5)
    assert found["int2_a2"] == pytest.approx(KNOWN["int2"]["a2"], abs=2e-5)
    assert found["int1_constant_uv"] == pytest.approx(23, abs=2)
    assert found["fitted_cycles"] == CYCLES - 10

    failed = run_post("loopfit.py", tmp_path / "empty", vdd=VDD)
    assert failed.returncode != 0 and "missing" in failed.stderr


# ---------------------------------------------------------------- model
def test_ideal_model_gives_the_design_values(states, constants):
    model = loopfit.model_of(parameters(), constants)
    found = loopfit.fit_model(model, constants, states, loopfit.fit_rows(CYCLES))
    int1, int2 = loopfit.figures(found["int1"], "int1"), loopfit.figures(found["int2"], "int2")
    assert constants["A1"] == 0.2 and constants["A2"] == 0.5
    assert int1["a1_input"] == pytest.approx(0.2, abs=1e-12)
    assert int1["a1_dac"] == pytest.approx(0.2, abs=1e-12)
    assert int2["a2"] == pytest.approx(0.5, abs=1e-12)
    for key in ("leak", "cubic", "constant"):
        assert int1[key] == pytest.approx(0.0, abs=1e-10)
        assert int2[key] == pytest.approx(0.0, abs=1e-10)


def test_finite_gain_gives_the_charge_balance(states, constants):
    gain = 400.0
    table = flat_gain(parameters(), gain)
    table["svma1_beta"] = 0.8
    model = loopfit.model_of(table, constants)
    parasitic = 1 / 0.8 - 1 - 0.2
    found = loopfit.fit_model(model, constants, states, loopfit.fit_rows(CYCLES))
    int1, int2 = loopfit.figures(found["int1"], "int1"), loopfit.figures(found["int2"], "int2")

    denominator = 1 + (1 + 0.2 + parasitic) / gain
    assert int1["a1_input"] == pytest.approx(0.2 / denominator, rel=1e-9)
    assert int1["a1_dac"] == pytest.approx(0.2 / denominator, rel=1e-9)
    assert int1["leak"] == pytest.approx((1 + (1 + parasitic) / gain) / denominator - 1, rel=1e-7)
    second = 1 + (1 + 0.5 + constants["P2"]) / gain
    assert int2["a2"] == pytest.approx(0.5 / second, rel=1e-9)
    assert int2["leak"] == pytest.approx((1 + (1 + constants["P2"]) / gain) / second - 1, rel=1e-7)


def test_settling_slope_and_offset_reach_a1_and_the_constant(states, constants):
    table = parameters()
    slope, offset = -4e-4, 1e-3
    for row in table["settling"]:
        row["error_v"] = slope * row["step_v"]
    table["svma1_offset_v"] = offset
    model = loopfit.model_of(table, constants)
    rows = loopfit.fit_rows(CYCLES)
    with_table = loopfit.figures(loopfit.fit_model(model, constants, states, rows)["int1"], "int1")
    without = loopfit.figures(loopfit.fit_model(model, constants, states, rows, settling=False)["int1"], "int1")
    assert with_table["a1_input"] - without["a1_input"] == pytest.approx(slope, rel=1e-6)
    assert without["a1_dac"] == pytest.approx(0.2, abs=1e-12)
    assert without["constant"] == pytest.approx(0.2 * offset, rel=1e-9)
    assert with_table["constant"] == pytest.approx((0.2 + slope) * offset, rel=1e-6)


def test_compare_of_the_ideal_model_reads_the_known_gap(states, constants):
    model = loopfit.model_of(parameters(), constants)
    record = loopfit.compare(states, model, constants)
    assert record["int1"]["transistors"]["a1_dac"] - record["int1"]["model"]["a1_dac"] == \
        pytest.approx(KNOWN["int1"]["a1_dac"] - 0.2, abs=2e-5)
    assert record["int2"]["model"]["dac"] == pytest.approx(0.0, abs=1e-12)
    assert record["int1"]["one_step_error"] > 1e-4
    # With the fitted linear terms in place only the cubic term and the noise remain.
    assert record["int1"]["linear_error"] < 2e-5
    assert record["int2"]["linear_error"] < 2e-5


def test_table_lists_both_integrators_and_the_run(states, constants):
    record = loopfit.compare(states, loopfit.model_of(parameters(), constants), constants)
    record.update({"corner": "ideal", "commit": "0000000",
                   "run": {"points": 1000.0, "iterations": 3000.0, "seconds": 12.0}})
    text = loopfit.document([record])
    assert "written by benches/loopfit.py" in text
    assert "commit 0000000" in text
    assert f"{KNOWN['int1']['a1_input']:.4f}" in text
    assert "*Second integrator*" in text


# ---------------------------------------------------------------- missing and garbled inputs
def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        loopfit.read_states(tmp_path, VDD)


@pytest.mark.parametrize("name", ["loopfit_garbled.txt", "loopfit_no_y2.txt"])
def test_garbled_records_fail(tmp_path, name):
    (tmp_path / loopfit.RECORD).write_text((CASES / name).read_text())
    with pytest.raises(MeasureError):
        loopfit.read_states(tmp_path, VDD)


def test_short_record_fails(states):
    short = {key: value[:60] for key, value in states.items()}
    with pytest.raises(MeasureError, match="at least"):
        loopfit.fit_transistors(short, FULL_SCALE)


def test_record_without_y2_key_fails(states):
    with pytest.raises(MeasureError, match="no y2"):
        loopfit.fit_transistors({key: states[key] for key in ("input", "bit", "y1")}, FULL_SCALE)


def test_enable_twice_fails(states):
    with pytest.raises(MeasureError, match="EN rises"):
        loopfit.sample_states(record_waves(states, en_rises=2), VDD)


def test_missing_p2_fails(states):
    waves = record_waves(states)
    middle = len(waves["time"]) // 2
    waves["v(xmod.p2)"][middle:] = 0.0
    with pytest.raises(MeasureError, match="P2"):
        loopfit.sample_states(waves, VDD)


def test_undecided_dout_fails(states):
    waves = record_waves(states)
    waves["v(dout)"][len(waves["time"]) // 3:] = VDD / 2
    with pytest.raises(MeasureError, match="rail"):
        loopfit.sample_states(waves, VDD)


def test_constant_bit_fails(states):
    steady = dict(states, bit=np.ones(CYCLES))
    with pytest.raises(MeasureError):
        loopfit.fit_transistors(steady, FULL_SCALE)


def test_not_finite_state_fails(states):
    broken = copy.deepcopy(states)
    broken["y1"][200] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        loopfit.fit_transistors(broken, FULL_SCALE)


def test_missing_and_garbled_parameters_fail(tmp_path, constants):
    with pytest.raises(MeasureError, match="missing"):
        loopfit.model_of(tmp_path / "params.json", constants)
    (tmp_path / "params.json").write_text('{"corner": "typical", ')
    with pytest.raises(MeasureError, match="JSON"):
        loopfit.model_of(tmp_path / "params.json", constants)
    table = parameters()
    del table["svma1_gain"]
    with pytest.raises(MeasureError, match="svma1_gain"):
        loopfit.model_of(table, constants)


def test_model_source_without_a_constant_fails(tmp_path):
    source = tmp_path / "modulator.sv"
    source.write_text(loopfit.MODEL_SOURCE.read_text().replace("localparam real A2", "localparam real A_2"))
    with pytest.raises(MeasureError, match="A2"):
        loopfit.design_constants(source)
    with pytest.raises(MeasureError, match="missing"):
        loopfit.design_constants(tmp_path / "none.sv")


def test_run_log_is_read_and_a_cut_one_fails(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "loopfit_run.log").read_text())
    assert loopfit.read_run_log(tmp_path) == {"iterations": 13464.0, "points": 4392.0, "seconds": 20.7846}
    (tmp_path / "run.log").write_text((CASES / "loopfit_run_cut.log").read_text())
    with pytest.raises(MeasureError, match="Transient analysis time"):
        loopfit.read_run_log(tmp_path)
    with pytest.raises(MeasureError, match="missing"):
        loopfit.read_run_log(tmp_path / "none")


def test_supply_is_read_from_the_deck(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.param vdd=1.08\n.param cycles=900\n.param vdd=1.08\n")
    assert loopfit.deck_supply(tmp_path) == 1.08
    (tmp_path / "run.sp").write_text("title\n.param vdd=1.08\n.param vdd=1.2\n")
    with pytest.raises(MeasureError, match="2 ways"):
        loopfit.deck_supply(tmp_path)
    (tmp_path / "run.sp").write_text("title\n.param cycles=900\n")
    with pytest.raises(MeasureError, match="0 ways"):
        loopfit.deck_supply(tmp_path)


def test_compare_command_refuses_another_corner(tmp_path, states):
    folder = write_record(tmp_path / "run", record_waves(states))
    (folder / "run.log").write_text((CASES / "loopfit_run.log").read_text())
    arguments = ["compare", str(folder), str(CASES / "params_typical.json"), "--vdd", "1.2",
                 "--commit", "0000000", "--out", str(tmp_path / "out")]
    with pytest.raises(MeasureError, match="of typical"):
        loopfit.main(arguments + ["--corner", "slow_hot"])
    loopfit.main(arguments + ["--corner", "typical"])
    record = json.loads((tmp_path / "out" / "loopfit.json").read_text())
    assert record["corner"] == "typical" and record["run"]["iterations"] == 13464.0
    assert (tmp_path / "out" / "loopfit.rst").read_text().count(".. list-table::") == 1


def test_table_command_fails_on_a_cut_or_repeated_record(tmp_path, states, constants):
    record = loopfit.compare(states, loopfit.model_of(parameters(), constants), constants)
    record.update({"corner": "ideal", "commit": "0000000"})
    good = tmp_path / "good.json"
    good.write_text(json.dumps(record))
    cut = tmp_path / "cut.json"
    cut.write_text(json.dumps({key: value for key, value in record.items() if key != "int2"}))
    with pytest.raises(MeasureError, match="int2"):
        loopfit.main(["table", str(good), str(cut), "--out", str(tmp_path / "table.rst")])
    with pytest.raises(MeasureError, match="twice"):
        loopfit.main(["table", str(good), str(good), "--out", str(tmp_path / "table.rst")])
    with pytest.raises(MeasureError, match="missing"):
        loopfit.main(["table", str(tmp_path / "none.json"), "--out", str(tmp_path / "table.rst")])
