# ------------------------------------------------------------------------------
# test_results.py
# Result tables of the datasheet
# ------------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import results   # noqa: E402

RUN = ROOT / "tests" / "cases" / "results_run" / "modulator"


def row_of(text, about):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line == f"   * - {about}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 9]]


def test_worst_per_corner_follows_the_bound():
    text = results.table(ROOT / "signoff" / "modulator.toml", RUN, "Modulator")
    gain = row_of(text, "SVMA1 open-loop DC gain, lowest over differential outputs within +-0.3 V")
    assert gain[:4] == [">= 46 dB", "61.5", "", "55.4"]
    assert gain[6:] == ["extracted svma1, other cells schematic", "met on the schematic"]

    dc = row_of(text, "Transistors, untrimmed: triangle-weighted bitstream mean error at +0.5 FS, every corner")
    assert dc[:6] == ["<= 0.02 FS", "0.0019", "", "", "0.0038", ""]
    assert dc[6:] == ["schematic", "met on the schematic"]


def test_samples_as_least_to_greatest():
    text = results.table(ROOT / "signoff" / "modulator.toml", RUN, "Modulator")
    row = row_of(text, "Transistors, untrimmed: the same at +0.5 FS, every mismatch sample")
    assert row[1] == ""
    assert row[5] == "0.0019 to 0.0057 (2)"
    assert row[7] == "not run"
    assert "SIGNOFF PASS" in text

    offset = row_of(text, "SVMA1 input offset, untrimmed, reported")
    assert offset[0] == "reported"
    assert offset[5] == "-1.2 to 1.4 (mean +- 3sigma of 16 samples)"

    droop = row_of(text, "Decimator: passband droop at 1 kHz")
    assert droop[1] == "0.67"
    assert droop[6] == "RTL and flow"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    row = {"max": 1}
    assert results.worst(row, [0.2, 0.7][::order]) == 0.7
    assert results.worst({"min": 1}, [0.2, 0.7][::order]) == 0.2


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path)
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "run" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nsvma1_gain,typical,high,dB,layout\n")
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "run")
    (tmp_path / "run" / "report.json").write_text("{}")
    with pytest.raises(results.ResultsError):
        results.read_verdict(tmp_path / "run")
    (tmp_path / "run" / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n| gain | 46 |\n")
    with pytest.raises(results.ResultsError):
        results.read_status(tmp_path / "run")
