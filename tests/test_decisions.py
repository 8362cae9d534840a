# ------------------------------------------------------------------------------
# test_decisions.py
# Known answers for the decision check of the whole-modulator runs
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import decisions  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402
from tests import records  # noqa: E402
from tests.test_measure import PATTERN, bits_to_levels, figures, run_post  # noqa: E402

VDD = records.VDD


def counts(waves):
    return {name: len(found) for name, found in decisions.check(waves, VDD).items()}


def case(name):
    return read_wrdata(CASES / name, decisions.COLUMNS)


# ---------------------------------------------------------------- recorded cases
@pytest.mark.parametrize("name, expected", [
    ("decisions_clean.txt",      {"stray_transitions": 0, "start_faults": 0, "wrong_bits": 0}),
    ("decisions_stray.txt",      {"stray_transitions": 1, "start_faults": 0, "wrong_bits": 0}),
    ("decisions_late_start.txt", {"stray_transitions": 0, "start_faults": 1, "wrong_bits": 0}),
    ("decisions_wrong_sign.txt", {"stray_transitions": 0, "start_faults": 0, "wrong_bits": 1}),
])
def test_recorded_cases(name, expected):
    assert counts(case(name)) == expected


def test_faults_name_their_cycle():
    assert "cycle 8" in decisions.check(case("decisions_stray.txt"), VDD)["stray_transitions"][0]
    assert "cycle 4, expected in cycle 3" in decisions.check(case("decisions_late_start.txt"), VDD)["start_faults"][0]
    assert "cycle 8" in decisions.check(case("decisions_wrong_sign.txt"), VDD)["wrong_bits"][0]


def test_truncated_record_fails():
    with pytest.raises(MeasureError):
        case("decisions_truncated.txt")


def test_cases_match_their_generator(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "CASES", tmp_path)
    records.main()
    for written in tmp_path.iterdir():
        assert written.read_text() == (CASES / written.name).read_text(), written.name


# ---------------------------------------------------------------- window and margin
@pytest.mark.parametrize("delay, expected", [(9e-9, 0), (11e-9, 1), (21e-9, 1)])
def test_window_after_strobe(delay, expected):
    # A flip 9 ns after the strobe is still the decision; 11 ns is not.
    waves = records.modulator_waves(records.DECIDED, strays=[(6, delay)])
    assert counts(waves)["stray_transitions"] == expected


def test_slow_decision_inside_window():
    waves = records.modulator_waves(records.DECIDED, dout_delay=8e-9)
    assert counts(waves) == {"stray_transitions": 0, "start_faults": 0, "wrong_bits": 0}


@pytest.mark.parametrize("held, expected", [(0.020, 1), (0.010, 0), (-0.020, 0)])
def test_sign_margin(held, expected):
    # Cycle 8 decides 0: a sum of +20 mV is wrong, +10 mV within the margin, -20 mV right.
    waves = records.modulator_waves(records.DECIDED, sums={8: held})
    assert counts(waves)["wrong_bits"] == expected


def test_every_bit_of_the_wrong_sign():
    # The sum inverted at all 15 strobes: a check with a swapped sign would find none.
    waves = records.modulator_waves(records.DECIDED)
    waves["v(xmod.sump)"], waves["v(xmod.sumn)"] = waves["v(xmod.sumn)"], waves["v(xmod.sump)"]
    assert counts(waves)["wrong_bits"] == 15


def test_disable_moves_dout_without_fault():
    waves = records.modulator_waves(records.DECIDED, enables=((2.5, 7.7), (9.5, None)))
    assert counts(waves) == {"stray_transitions": 0, "start_faults": 0, "wrong_bits": 0}


@pytest.mark.parametrize("late, expected", [((), 0), ((0,), 1), ((1,), 1), ((0, 1), 2)])
def test_each_enable_checked(late, expected):
    waves = records.modulator_waves(records.DECIDED, enables=((2.5, 7.7), (9.5, None)), late=late)
    assert counts(waves)["start_faults"] == expected


def test_no_p1_is_a_start_fault():
    waves = records.modulator_waves(records.DECIDED)
    waves["v(xmod.p1)"] = 0 * waves["v(xmod.p1)"]
    assert counts(waves)["start_faults"] == 1


def test_no_enable_fails():
    waves = records.modulator_waves(records.DECIDED)
    waves["v(en)"] = 0 * waves["v(en)"]
    with pytest.raises(MeasureError):
        decisions.check(waves, VDD)


# ---------------------------------------------------------------- post script
def test_dcmean_fails_on_a_fault_and_prints_counts(tmp_path):
    records.write_wrdata(tmp_path / "dout.txt",
                         records.modulator_waves(bits_to_levels(PATTERN), strays=[(40, 20e-9)]))
    done = run_post("dcmean.py", tmp_path, vin_fs=0.5, vdd=VDD)
    assert done.returncode != 0
    found = figures(done.stdout)
    assert found["stray_transitions"] == 1 and found["start_faults"] == 0 and found["wrong_bits"] == 0
    assert "cycle 40" in done.stdout and "cycle 40" in done.stderr


def test_dcmean_prints_zero_counts(tmp_path):
    records.write_wrdata(tmp_path / "dout.txt", records.modulator_waves(bits_to_levels(PATTERN)))
    done = run_post("dcmean.py", tmp_path, vin_fs=0.5, vdd=VDD)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert [found[name] for name in decisions.FIGURES] == [0, 0, 0]
