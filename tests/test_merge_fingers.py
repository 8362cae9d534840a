# ------------------------------------------------------------------------------
# test_merge_fingers.py
# Tests of the finger merge of extracted netlists
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X"):
            params = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = (words[1:5] if len(words) > 5 and "mos" in words[5] else words[1:3], params)
    return found


def merged_case(text=None):
    lines = (text or (CASES / "extracted_fingers.spice").read_text()).splitlines()
    return devices(merge_fingers.merge(lines))


def test_parallel_fingers_in_either_order_merge():
    found = merged_case()
    nets, params = found["X1"]
    assert nets == ["tail", "A", "OUT", "VSS"]
    assert float(params["w"]) == pytest.approx(4e-6)
    assert params["ng"] == "2"
    # X2 runs from OUT to tail, so its source area joins X1's drain side
    assert float(params["ad"]) == pytest.approx(2e-12 + 5e-12)
    assert float(params["as"]) == pytest.approx(1e-12 + 4e-12)
    assert float(params["pd"]) == pytest.approx(6e-6 + 9e-6)
    assert "X2" not in found


def test_other_gate_or_length_stays_apart():
    found = merged_case()
    assert found["X3"][1]["ng"] == "1"
    assert found["X4"][1]["ng"] == "1"
    assert float(found["X4"][1]["w"]) == pytest.approx(3e-6)


def test_dummies_and_shorted_capacitors_are_dropped():
    found = merged_case()
    assert "X0" not in found and "X5" not in found
    assert "X6" in found


def test_wiring_capacitors_are_kept():
    lines = merge_fingers.merge((CASES / "extracted_fingers.spice").read_text().splitlines())
    assert "Cw0 A B 1.5e-15" in lines


def test_merge_does_not_depend_on_finger_order():
    text = (CASES / "extracted_fingers.spice").read_text()
    first, second = [line for line in text.splitlines() if line.startswith(("X1 ", "X2 "))]
    swapped = text.replace(first, "@").replace(second, first).replace("@", second)
    a, b = merged_case()["X1"][1], merged_case(swapped)["X2"][1]
    assert float(a["w"]) == float(b["w"])
    assert float(a["ad"]) + float(a["as"]) == pytest.approx(float(b["ad"]) + float(b["as"]))


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_width", "continued", "no_subckt"])
def test_merge_refuses(tmp_path, damage):
    source = tmp_path / "in.spice"
    text = (CASES / "extracted_fingers.spice").read_text()
    if damage == "garbled":
        source.write_text(text.replace("w=3u l=2u", "w=3q l=2u", 1))
    elif damage == "no_width":
        source.write_text(text.replace(" w=1u", "", 1))
    elif damage == "continued":
        source.write_text(text.replace(" pre_layout=0\nX3", "\n+ pre_layout=0\nX3", 1))
    elif damage == "no_subckt":
        source.write_text(text.replace(".subckt", "*subckt"))
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "merge_fingers:" in done.stderr
