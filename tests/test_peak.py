# ------------------------------------------------------------------------------
# test_peak.py
# Known answers for the class-AB peak measurement
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from benches import peak  # noqa: E402
from measure import MeasureError  # noqa: E402
from tests.records import write_wrdata  # noqa: E402
from tests.test_measure import run_post  # noqa: E402

TAIL_N = 4e-6
TAIL_P = 3e-6


# ---------------------------------------------------------------- test record
def sweep(time):
    return np.interp(time, [0, 3e-6, 13e-6, 33e-6, 43e-6], [0, 0, 0.3, -0.3, 0])


def record(pmos=(6e-6, 6e-6), nmos=(3.9e-6, 3.9e-6), sign=1.0, top=0.3):
    """Output currents that saturate at the given peaks, per half of the sweep.

    pmos and nmos hold each mirror's peak at positive and at negative vid.
    """
    time = np.linspace(0, 43e-6, 4301)
    vid = sweep(time) * top / 0.3
    shape = np.tanh(np.abs(vid) / 0.03)
    up, down = vid > 0, vid < 0
    out_p = np.where(up, -pmos[0] * shape, np.where(down, nmos[1] * shape, 0.0))
    out_n = np.where(up, nmos[0] * shape, np.where(down, -pmos[1] * shape, 0.0))
    on = time >= 2e-6
    return {"time": time, "v(vd)": vid, "i(vhp)": sign * out_p, "i(vhn)": sign * out_n,
            "i(vrtn)": np.where(on, TAIL_N, 1e-9), "i(vrtp)": np.where(on, TAIL_P, 1e-9)}


def write_run(folder, columns, log="kz = 1\nkb = 1\n"):
    write_wrdata(folder / "peak.txt", columns)
    (folder / "run.log").write_text(log)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


# ---------------------------------------------------------------- known answers
def test_peaks_of_a_known_record():
    tail_n, tail_p, peak_pmos, peak_nmos = peak.peaks(record())
    assert tail_n == pytest.approx(TAIL_N) and tail_p == pytest.approx(TAIL_P)
    assert peak_pmos == pytest.approx(6e-6, rel=1e-3)
    assert peak_nmos == pytest.approx(3.9e-6, rel=1e-3)


def test_eq348():
    assert peak.eq348(1, 1) == pytest.approx(1.5)
    assert peak.eq348(3, 4) == pytest.approx(10)


def test_post_prints_ratios(tmp_path):
    write_run(tmp_path, record())
    result = run_post("peak.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ratio_pmos"] == pytest.approx(1.5, rel=1e-3)
    assert values["ratio_nmos"] == pytest.approx(1.3, rel=1e-3)
    assert values["peak_ratio"] == pytest.approx(1.3, rel=1e-3)
    assert values["eq348"] == pytest.approx(1.5)


# ---------------------------------------------------------------- worst of unequal values
@pytest.mark.parametrize("pmos, nmos, expected", [
    ((6e-6, 6e-6), (3.0e-6, 3.0e-6), 1.0),      # NMOS mirror the weaker
    ((2e-6, 2e-6), (6.0e-6, 6.0e-6), 0.5),      # PMOS mirror the weaker
])
def test_weaker_mirror_is_reported(tmp_path, pmos, nmos, expected):
    write_run(tmp_path, record(pmos, nmos))
    values = figures(run_post("peak.py", tmp_path).stdout)
    assert values["peak_ratio"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("pmos", [(6e-6, 4e-6), (4e-6, 6e-6)])
def test_weaker_half_of_the_sweep_is_reported(pmos):
    _, _, peak_pmos, _ = peak.peaks(record(pmos=pmos))
    assert peak_pmos == pytest.approx(4e-6, rel=1e-3)


# ---------------------------------------------------------------- records that must fail
def test_swapped_meters_fail():
    with pytest.raises(MeasureError, match="wrong sign"):
        peak.peaks(record(sign=-1.0))


def test_short_sweep_fails():
    with pytest.raises(MeasureError, match="does not reach"):
        peak.peaks(record(top=0.2))


def test_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("kz = 1\nkb = 1\n")
    result = run_post("peak.py", tmp_path)
    assert result.returncode != 0 and "missing" in result.stderr


def test_garbled_record_fails(tmp_path):
    write_run(tmp_path, record())
    lines = (tmp_path / "peak.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    (tmp_path / "peak.txt").write_text("\n".join(lines) + "\n")
    result = run_post("peak.py", tmp_path)
    assert result.returncode != 0 and "not all numbers" in result.stderr


@pytest.mark.parametrize("log, message", [("kz = 1\n", "does not print kb"), ("kz = 1\nkb = one\n", "not a number")])
def test_missing_or_garbled_ratio_fails(tmp_path, log, message):
    write_run(tmp_path, record(), log)
    result = run_post("peak.py", tmp_path)
    assert result.returncode != 0 and message in result.stderr
