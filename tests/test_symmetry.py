# ------------------------------------------------------------------------------
# test_symmetry.py
# Tests of the symmetry record of the extracted first integrator
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import symmetry  # noqa: E402


def result(case):
    return symmetry.analyse(symmetry.read(CASES / f"symmetry_{case}.spice")[0])


def pair(found, name):
    return next(row for row in found["pairs"] if row["name"] == name)


def aims(found):
    return {text.split(" within")[0].split(" at most")[0]: met for text, _, met in found["aims"]}


# ---------------------------------------------------------------- known totals

def test_totals_sum_every_coupling_once():
    found = result("known")
    assert pair(found, "Virtual grounds")["values"] == pytest.approx((100.0, 110.0))
    # two lines of one coupling, written in either order, add up
    assert pair(found, "NMOS mirror gates")["values"] == pytest.approx((50.0, 60.0))
    assert pair(found, "Cs1 bottom plates")["values"] == pytest.approx((30.0, 33.2))
    assert pair(found, "Cs1 top plates")["values"] == pytest.approx((40.2, 40.0))


def test_difference_is_per_cent_of_the_smaller():
    found = result("known")
    assert pair(found, "Virtual grounds")["percent"] == pytest.approx(10.0)
    assert pair(found, "SVMA1 inputs to tp")["percent"] == pytest.approx(10.0)
    assert pair(found, "PMOS mirror gates")["percent"] == pytest.approx(4.0)
    assert pair(found, "NMOS mirror gates")["percent"] == pytest.approx(20.0)
    assert pair(found, "SVMA1 inputs to tn")["percent"] == 0.0


def test_known_case_meets_and_misses_its_aims():
    assert aims(result("known")) == {
        "Virtual grounds": False, "SVMA1 inputs to tp": False, "SVMA1 inputs to tn": True,
        "PMOS mirror gates": True, "NMOS mirror gates": False,
        "Sampling nodes across the halves": False, "Clock to input or virtual ground": False}


def test_balanced_case_meets_every_aim_at_its_bound():
    found = result("balanced")
    assert all(met for _, _, met in found["aims"])
    assert found["clock_worst"][1] == pytest.approx(0.5)


# ---------------------------------------------------------------- halves

def test_swapped_pair_keeps_its_difference_and_changes_sides():
    known, swapped = result("known"), result("swapped")
    assert pair(swapped, "Virtual grounds")["values"] == pytest.approx((110.0, 100.0))
    assert pair(swapped, "Virtual grounds")["percent"] == pytest.approx(10.0)
    assert aims(swapped) == aims(known)


@pytest.mark.parametrize("case, worst", [("known", ("xsc_lp", "xsc_rn")), ("swapped", ("xsc_rp", "xsc_ln"))])
def test_worst_sampling_coupling_in_either_half(case, worst):
    found = result(case)
    assert found["sampling_worst"][:2] == worst
    assert found["sampling_worst"][2] == pytest.approx(1.5)
    assert {row[:2] for row in found["cross"]} == {("xsc_lp", "xsc_rn"), ("xsc_rp", "xsc_ln")}


@pytest.mark.parametrize("case, worst", [("known", ("P1", "INN")), ("swapped", ("P1", "INP"))])
def test_worst_clock_coupling_on_either_input(case, worst):
    (clock, net), value = result(case)["clock_worst"]
    assert (clock, net) == worst
    assert value == pytest.approx(0.6)


def test_unmatched_couplings_are_ranked_with_the_positive_half_first():
    rows = result("known")["unmatched"]
    assert rows[0][:2] == ("xamp_gnp", "VSS")
    assert rows[0][2:] == pytest.approx((50.0, 60.0))
    assert ("vgn", "xamp_tp", pytest.approx(20.0), pytest.approx(22.0)) in rows
    assert all(abs(value - other) >= 0.005 for _, _, value, other in rows)


# ---------------------------------------------------------------- failures

def test_missing_net_fails():
    with pytest.raises(symmetry.SymmetryError, match="no net vgn"):
        symmetry.read(CASES / "symmetry_missing.spice")


def test_garbled_line_fails():
    with pytest.raises(symmetry.SymmetryError, match=":13:"):
        symmetry.read(CASES / "symmetry_garbled.spice")


def test_bad_value_and_unread_lines_fail(tmp_path):
    text = (CASES / "symmetry_known.spice").read_text()
    for wrong in ("Cw99 vgn VSS 3O.5e-15", "R0 vgn VSS 10", "+ w=1u"):
        path = tmp_path / "case.spice"
        path.write_text(text.replace(".ends", wrong + "\n.ends"))
        with pytest.raises(symmetry.SymmetryError):
            symmetry.read(path)


def test_missing_file_and_empty_netlist_fail(tmp_path):
    with pytest.raises(symmetry.SymmetryError, match="missing"):
        symmetry.read(tmp_path / "none.spice")
    path = tmp_path / "empty.spice"
    path.write_text(".subckt int1 VDD VSS\n.ends int1\n")
    with pytest.raises(symmetry.SymmetryError, match="no wiring"):
        symmetry.read(path)


# ---------------------------------------------------------------- command

def test_command_writes_the_record_and_fails_on_a_missed_aim(tmp_path, capsys):
    record = tmp_path / "symmetry.rst"
    assert symmetry.main([str(CASES / "symmetry_known.spice"), "--rst", str(record), "--commit", "abc1234"]) == 1
    text = record.read_text()
    assert "commit abc1234" in text and "layout/symmetry.py" in text
    assert "missed" in text and "10.0" in text
    assert "5 aims missed" in capsys.readouterr().out


def test_command_passes_when_every_aim_is_met(tmp_path):
    assert symmetry.main([str(CASES / "symmetry_balanced.spice")]) == 0


@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_command_fails_on_a_bad_netlist(case, tmp_path):
    record = tmp_path / "symmetry.rst"
    assert symmetry.main([str(CASES / f"symmetry_{case}.spice"), "--rst", str(record)]) == 2
    assert not record.exists()
