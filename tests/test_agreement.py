# ------------------------------------------------------------------------------
# test_agreement.py
# Comparison of model and transistor bitstreams
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import agreement                      # noqa: E402
from measure import MeasureError      # noqa: E402
from model import run_model          # noqa: E402

BITS = agreement.SETTLING + agreement.MEASURED


def stream(pattern, count=BITS):
    bits = np.array([1.0 if char == "1" else -1.0 for char in pattern], dtype=float)
    return np.resize(bits, count)


# ---------------------------------------------------------------- known answers
def test_equal_streams_read_zero():
    bits = {vin_fs: stream("1101") for vin_fs in agreement.INPUTS}
    worst, differences, first = agreement.compare(bits, {key: value.copy() for key, value in bits.items()})
    assert worst == 0.0
    assert set(first.values()) == {-1}


def test_one_flipped_bit_in_the_window():
    model = stream("10")
    transistors = model.copy()
    transistors[agreement.SETTLING + 31] *= -1
    weights = np.minimum(np.arange(64) + 1, 64 - np.arange(64))
    expected = 2 * weights[31] / weights.sum()

    worst, differences, first = agreement.compare({0.5: model}, {0.5: transistors})
    assert worst == pytest.approx(expected, rel=1e-12)
    assert first[0.5] == agreement.SETTLING + 31


def test_flip_in_the_settling_bits_moves_no_mean_but_is_reported():
    model = stream("10")
    transistors = model.copy()
    transistors[3] *= -1
    worst, _, first = agreement.compare({0.0: model}, {0.0: transistors})
    assert worst == 0.0
    assert first[0.0] == 3


@pytest.mark.parametrize("order", [0, 1])
def test_largest_difference_over_inputs_in_both_orders(order):
    small, large = stream("10"), stream("10")
    small_t, large_t = small.copy(), large.copy()
    small_t[agreement.SETTLING + 1] *= -1
    large_t[agreement.SETTLING + 30] *= -1
    pairs = [(-0.5, small, small_t), (0.5, large, large_t)]
    if order:
        pairs.reverse()
    worst, differences, _ = agreement.compare({key: model for key, model, _ in pairs},
                                              {key: transistors for key, _, transistors in pairs})
    assert worst == differences[0.5] > differences[-0.5] > 0


# ---------------------------------------------------------------- garbled input
def test_different_inputs_fail():
    with pytest.raises(MeasureError):
        agreement.compare({0.5: stream("10")}, {-0.5: stream("10")})


def test_short_stream_fails():
    with pytest.raises(MeasureError):
        agreement.compare({0.5: stream("10", BITS - 1)}, {0.5: stream("10", BITS - 1)})


def test_unequal_lengths_fail():
    with pytest.raises(MeasureError):
        agreement.first_difference(stream("10", 10), stream("10", 11))


# ---------------------------------------------------------------- model against itself
def test_model_against_itself_reads_zero(tmp_path):
    parameters = run_model.load_parameters(ROOT / "tests" / "cases" / "params_typical.json")
    first = {vin_fs: run_model.dc_bits(parameters, vin_fs, cycles=BITS, folder=tmp_path / f"a{index}")
             for index, vin_fs in enumerate(agreement.INPUTS)}
    second = {vin_fs: run_model.dc_bits(parameters, vin_fs, cycles=BITS, folder=tmp_path / f"b{index}")
              for index, vin_fs in enumerate(agreement.INPUTS)}
    worst, _, first_bits = agreement.compare(first, second)
    assert worst == 0.0
    assert set(first_bits.values()) == {-1}


def test_model_bits_shift_by_one_sample_behind_the_preset():
    sampled = agreement.as_sampled(np.array([1.0, -1.0, -1.0, 1.0]))
    assert sampled.tolist() == [1.0, 1.0, -1.0, -1.0]


# ---------------------------------------------------------------- transistor records
def write_runs(folder, strays):
    from tests import records
    from tests.test_measure import PATTERN, bits_to_levels
    runs = {}
    for vin_fs in agreement.INPUTS:
        run = folder / agreement.tag(vin_fs)
        run.mkdir()
        records.write_wrdata(run / "dout.txt", records.modulator_waves(bits_to_levels(PATTERN),
                                                                        strays=strays.get(vin_fs, ())))
        runs[vin_fs] = run
    return runs


def test_records_read_with_no_fault(tmp_path):
    bits, faults = agreement.read_runs(write_runs(tmp_path, {}), 1.2)
    assert sorted(bits) == sorted(agreement.INPUTS)
    assert all(len(stream) == BITS for stream in bits.values())
    assert all(not found for found in faults.values())


def test_fault_named_with_its_input(tmp_path):
    _, faults = agreement.read_runs(write_runs(tmp_path, {0.0: [(30, 15e-9)]}), 1.2)
    assert len(faults["stray_transitions"]) == 1
    assert faults["stray_transitions"][0].startswith("p00: ") and "cycle 30" in faults["stray_transitions"][0]
    assert not faults["start_faults"] and not faults["wrong_bits"]


def test_missing_record_fails(tmp_path):
    runs = write_runs(tmp_path, {})
    (runs[-0.5] / "dout.txt").unlink()
    with pytest.raises(MeasureError):
        agreement.read_runs(runs, 1.2)
