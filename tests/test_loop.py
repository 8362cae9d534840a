# ------------------------------------------------------------------------------
# test_loop.py
# Known answers for the return-ratio and phase-margin measurement
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from benches import loop  # noqa: E402
from measure import MeasureError  # noqa: E402
from tests.records import write_wrdata  # noqa: E402
from tests.test_measure import figures, run_post  # noqa: E402

CASES = ROOT / "tests" / "cases"

# Values of tests/cases/loop_known.sp
CG, CS, CI, CL, ROUT = 3e-12, 2e-12, 10e-12, 2e-12, 1e9
GM1, R1, C1, GM2 = 100e-6, 10e3, 8e-12, 50e-6
GMC, RC, CC, RD, CD = 100e-6, 100e3, 1.59e-12, 10e3, 0.796e-12


def known_dm(frequency):
    s = 2j * np.pi * np.asarray(frequency)
    y_out = 1 / ROUT + s * CL + s * CI * (CS + CG) / (CI + CS + CG)
    return GM1 * R1 / (1 + s * R1 * C1) * GM2 / y_out * CI / (CI + CS + CG)


def known_cm(frequency):
    s = 2j * np.pi * np.asarray(frequency)
    return GMC * RC / (1 + s * RC * CC) / (1 + s * RD * CD)


def crossing(function):
    """Unity-gain frequency and 180 + phase of a loop, by bisection on |T| = 1."""
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(function(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(np.angle(function(low)))


def sweep(points=241):
    return np.logspace(3, 9, points)


def records(folder, frequency, v_net, v_gate, i_net, i_inj, v_cmout, v_cmin):
    parts = lambda name, value: {f"{name}_re": np.real(value), f"{name}_im": np.imag(value)}  # noqa: E731
    dm = {"frequency": frequency}
    for name, value in (("v_net", v_net), ("v_gate", v_gate), ("i_net", i_net), ("i_inj", i_inj)):
        dm.update(parts(name, value))
    cm = {"frequency": frequency}
    for name, value in (("v_cmout", v_cmout), ("v_cmin", v_cmin)):
        cm.update(parts(name, value))
    write_wrdata(folder / "loop_dm.txt", dm)
    write_wrdata(folder / "loop_cm.txt", cm)


def two_injection_signals(gain, ratio):
    """Raw signals of a loop broken at a gate: open-circuit gain G to the network
    node and the network-to-gate impedance ratio z = Zo / Zin, so T = G / (1 + z).
    With v_gate = 1 the network node reads -(G + z); with 1 A injected the gate
    takes 1 / (1 + Ti) of it, Ti = (1 + G) / z."""
    v_gate = np.ones_like(gain)
    v_net = -(gain + ratio)
    ti = (1 + gain) / ratio
    i_inj = np.ones_like(gain)
    i_net = i_inj * ti / (1 + ti)
    return v_net, v_gate, i_net, i_inj


# ---------------------------------------------------------------- ngspice, known loop
def test_known_loop_through_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    result = subprocess.run(["ngspice", "-b", str(CASES / "loop_known.sp")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    post = run_post("loop.py", tmp_path)
    assert post.returncode == 0, post.stderr
    found = figures(post.stdout)
    ugf_dm, pm_dm = crossing(known_dm)
    ugf_cm, pm_cm = crossing(known_cm)
    assert found["pm_dm_deg"] == pytest.approx(pm_dm, abs=0.05)
    assert found["ugf_mhz"] == pytest.approx(ugf_dm / 1e6, rel=2e-3)
    assert found["pm_cm_deg"] == pytest.approx(pm_cm, abs=0.05)
    assert found["ugf_cm_mhz"] == pytest.approx(ugf_cm / 1e6, rel=2e-3)
    assert found["pm_deg"] == pytest.approx(min(pm_dm, pm_cm), abs=0.05)
    assert found["pm_outside"] == 0
    # The voltage injection alone reads this loop far too high; the test must see it.
    assert found["pm_dm_voltage_only_deg"] - pm_dm > 10


# ---------------------------------------------------------------- formula
def test_return_ratio_of_known_gain_and_ratio():
    frequency = sweep(2001)
    s = 2j * np.pi * frequency
    gain = 1e4 / (1 + s / 2e3) / (1 + s / 3e6)
    ratio = np.full_like(gain, 0.25)
    signals = dict(zip(("v_net", "v_gate", "i_net", "i_inj"), two_injection_signals(gain, ratio)))
    tv, ti, t = loop.dm_return_ratio(signals)
    assert np.allclose(t, gain / (1 + ratio), rtol=1e-9)
    assert np.allclose(tv, gain + ratio, rtol=1e-9)


def test_return_ratio_is_voltage_ratio_at_an_open_gate():
    tv = np.array([100 + 0j, -3 + 4j])
    assert np.allclose(loop.return_ratio(tv, np.full(2, 1e12)), tv, rtol=1e-9)


def test_sign_of_the_current_matters():
    frequency = sweep(2001)
    s = 2j * np.pi * frequency
    gain = 1e4 / (1 + s / 2e3) / (1 + s / 3e6)
    v_net, v_gate, i_net, i_inj = two_injection_signals(gain, np.full_like(gain, 0.25))
    _, _, right = loop.dm_return_ratio({"v_net": v_net, "v_gate": v_gate, "i_net": i_net, "i_inj": i_inj})
    _, _, wrong = loop.dm_return_ratio({"v_net": v_net, "v_gate": v_gate, "i_net": -i_net, "i_inj": i_inj})
    expected = gain / (1 + 0.25)
    assert np.allclose(right, expected, rtol=1e-9)
    assert np.max(np.abs(wrong / expected - 1)) > 0.5


# ---------------------------------------------------------------- margin
def test_margin_of_a_two_pole_loop():
    frequency = sweep(4001)
    s = 2j * np.pi * frequency
    loop_gain = 1e3 / (1 + s / 1e3) / (1 + s / 1e6)
    ugf, pm = loop.margin(frequency, loop_gain)
    exact_ugf, exact_pm = crossing(lambda f: 1e3 / (1 + 2j * np.pi * f / 1e3) / (1 + 2j * np.pi * f / 1e6))
    assert ugf == pytest.approx(exact_ugf, rel=1e-3)
    assert pm == pytest.approx(exact_pm, abs=0.05)
    assert 50 < pm < 54


def test_margin_past_half_a_turn_is_negative():
    frequency = sweep(4001)
    s = 2j * np.pi * frequency
    # Three poles near 100 kHz: the phase passes -180 deg before the crossing.
    loop_gain = 1e3 / (1 + s / 1e5) ** 3
    _, pm = loop.margin(frequency, loop_gain)
    assert pm < 0
    least, outside = loop.least_margin([pm, 60])
    assert outside and least == pytest.approx(pm - 1000)


def test_least_margin_in_both_orders():
    assert loop.least_margin([43.0, 61.0]) == (43.0, False)
    assert loop.least_margin([61.0, 43.0]) == (43.0, False)
    assert loop.least_margin([200.0, 43.0]) == (43.0 - 1000, True)


def test_loop_that_never_falls_through_0_db_fails():
    frequency = sweep()
    with pytest.raises(MeasureError):
        loop.margin(frequency, np.full(len(frequency), 0.5 + 0j))
    with pytest.raises(MeasureError):
        loop.margin(frequency, np.full(len(frequency), 2.0 + 0j))


# ---------------------------------------------------------------- post script
def test_post_prints_the_figures_of_a_known_record(tmp_path):
    frequency = sweep(4001)
    s = 2j * np.pi * frequency
    gain = 1e4 / (1 + s / 2e3) / (1 + s / 3e6)
    ratio = np.full_like(gain, 0.25)
    cm = 1e3 / (1 + s / 1e3) / (1 + s / 1e6)
    records(tmp_path, frequency, *two_injection_signals(gain, ratio), -cm, np.ones_like(cm))
    result = run_post("loop.py", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    _, pm_dm = loop.margin(frequency, gain / (1 + ratio))
    _, pm_cm = loop.margin(frequency, cm)
    assert found["pm_dm_deg"] == pytest.approx(pm_dm, abs=1e-3)
    assert found["pm_cm_deg"] == pytest.approx(pm_cm, abs=1e-3)
    assert found["pm_deg"] == pytest.approx(min(pm_dm, pm_cm), abs=1e-3)


def test_post_fails_on_a_missing_record(tmp_path):
    frequency = sweep()
    ones = np.ones(len(frequency))
    records(tmp_path, frequency, -ones * 10, ones, ones, ones, -ones, ones)
    (tmp_path / "loop_cm.txt").unlink()
    result = run_post("loop.py", tmp_path)
    assert result.returncode != 0 and "loop_cm.txt is missing" in result.stderr


def test_post_fails_on_a_garbled_record(tmp_path):
    frequency = sweep()
    ones = np.ones(len(frequency))
    records(tmp_path, frequency, -ones * 10, ones, ones, ones, -ones, ones)
    text = (tmp_path / "loop_dm.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "loop_dm.txt").write_text("\n".join(text) + "\n")
    result = run_post("loop.py", tmp_path)
    assert result.returncode != 0 and "not all numbers" in result.stderr


def test_post_fails_on_a_record_without_the_current_injection(tmp_path):
    frequency = sweep()
    columns = {"frequency": frequency, "v_net_re": -10 * np.ones(len(frequency)),
               "v_net_im": np.zeros(len(frequency)), "v_gate_re": np.ones(len(frequency)),
               "v_gate_im": np.zeros(len(frequency))}
    write_wrdata(tmp_path / "loop_dm.txt", columns)
    write_wrdata(tmp_path / "loop_cm.txt", {"frequency": frequency, "v_cmout_re": -np.ones(len(frequency)),
                                            "v_cmout_im": np.zeros(len(frequency)),
                                            "v_cmin_re": np.ones(len(frequency)),
                                            "v_cmin_im": np.zeros(len(frequency))})
    result = run_post("loop.py", tmp_path)
    assert result.returncode != 0 and "no column i_net_re" in result.stderr
