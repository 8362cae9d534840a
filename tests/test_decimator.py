# ------------------------------------------------------------------------------
# test_decimator.py
# Known answers for the decimator benches and their parsing
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from benches import decimator  # noqa: E402
from benches.decimator import BenchError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- simulator figures
def test_figures_read_from_the_testbench_log():
    figures = decimator.read_figures(case("decimator_tb.log"), ["failures", "droop_db"])
    assert figures == {"failures": 0.0, "droop_db": 0.6726}


@pytest.mark.parametrize("name", ["decimator_tb_garbled.log", "decimator_tb_no_droop.log",
                                  "decimator_tb_twice.log"])
def test_figures_refuse_a_bad_log(name):
    with pytest.raises(BenchError):
        decimator.read_figures(case(name), ["failures", "droop_db"])


def test_figures_refuse_an_empty_log():
    with pytest.raises(BenchError):
        decimator.read_figures("", ["unknown_outputs"])


# ---------------------------------------------------------------- routing violations
def test_route_violations_counted():
    assert decimator.count_route_violations(case("decimator_drc_four.rpt")) == 4
    assert decimator.count_route_violations(case("decimator_drc_empty.rpt")) == 0


def test_route_violations_refuse_a_garbled_report():
    with pytest.raises(BenchError):
        decimator.count_route_violations(case("decimator_drc_garbled.rpt"))
    with pytest.raises(BenchError):
        decimator.count_route_violations("detailed routing did not finish\n")


def test_router_count_is_the_last_iteration():
    assert decimator.final_router_count(case("decimator_route.log")) == 0
    assert decimator.route_violations(case("decimator_drc_empty.rpt"), case("decimator_route.log")) == 0


def test_route_report_and_log_must_agree():
    with pytest.raises(BenchError):
        decimator.route_violations(case("decimator_drc_four.rpt"), case("decimator_route.log"))
    with pytest.raises(BenchError):
        decimator.route_violations(case("decimator_drc_empty.rpt"), "")


# ---------------------------------------------------------------- slacks
def test_slacks_read_per_corner():
    text = case("decimator_sta.log")
    assert decimator.read_slacks(text, "slow") == (3121.5805, 0.3642)
    assert decimator.read_slacks(text, "fast") == (3123.0105, 0.1233)


def test_worst_slack_in_both_orders():
    # slow has the lower setup slack and fast the lower hold slack
    slow, fast = (3121.5805, 0.3642), (3123.0105, 0.1233)
    assert decimator.worst_slacks({"slow": slow, "fast": fast}) == (3121.5805, 0.1233)
    assert decimator.worst_slacks({"fast": fast, "slow": slow}) == (3121.5805, 0.1233)
    assert decimator.worst_slacks({"slow": (-0.2, 0.5), "fast": (0.4, -0.3)}) == (-0.2, -0.3)
    with pytest.raises(BenchError):
        decimator.worst_slacks({})


@pytest.mark.parametrize("name, corner", [("decimator_sta_unclean.log", "slow"),
                                          ("decimator_sta_untimed.log", "fast"),
                                          ("decimator_sta_no_hold.log", "fast"),
                                          ("decimator_sta.log", "typical")])
def test_slacks_refuse_a_bad_report(name, corner):
    with pytest.raises(BenchError):
        decimator.read_slacks(case(name), corner)


# ---------------------------------------------------------------- command line
def test_a_run_folder_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert decimator.main(["bench"]) == 2


def test_a_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert decimator.main(["reset", "--out", str(tmp_path)]) == 1


# ---------------------------------------------------------------- testbench
# The droop of a sinc3 by 32 at 1 kHz and 256 kHz, from its closed form
SINC3_DROOP_DB = -60 * math.log10(math.sin(math.pi / 8) / (32 * math.sin(math.pi / 256)))


def test_testbench_passes_and_measures_the_droop(tmp_path):
    figures = decimator.bench(tmp_path)
    assert figures["failures"] == 0
    assert figures["droop_db"] == pytest.approx(SINC3_DROOP_DB, abs=1e-3)
    assert SINC3_DROOP_DB == pytest.approx(0.6726, abs=1e-4)
