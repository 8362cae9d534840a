# ------------------------------------------------------------------------------
# test_measure.py
# Known answers for the bench measurements and post scripts
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from tests.records import modulator_waves, write_wrdata  # noqa: E402

VDD    = 1.2
PERIOD = 3.90625e-6
EDGE   = 1e-9


# ---------------------------------------------------------------- test waveforms
def logic_waves(levels, before=3, en_at=2.5):
    """CLK, DOUT and EN as wrdata columns.

    DOUT holds levels[k] from 10 ns after rising edge k to 10 ns after the next falling edge,
    and the complement for the rest of the cycle, so a sample taken after the falling edge
    reads the other value. Edges before EN see DOUT low.
    """
    clock_points, dout_points = [], []
    cycles = before + len(levels) + 2
    for k in range(cycles):
        start = k * PERIOD
        clock_points += [(start, 0.0), (start + EDGE, VDD), (start + PERIOD / 2, VDD), (start + PERIOD / 2 + EDGE, 0.0)]
        level = levels[k - before] if before <= k < before + len(levels) else 0.0
        other = VDD - level if k >= before else 0.0
        dout_points += [(start + 10e-9, dout_points[-1][1] if dout_points else 0.0), (start + 10e-9 + EDGE, level),
                        (start + PERIOD / 2 + 10e-9, level), (start + PERIOD / 2 + 10e-9 + EDGE, other)]
    enable = [(0.0, 0.0), (en_at * PERIOD, 0.0), (en_at * PERIOD + EDGE, VDD)]

    time = np.unique(np.concatenate([[p[0] for p in points] for points in (clock_points, dout_points, enable)]))
    time = time[time <= cycles * PERIOD]
    columns = {"time": time}
    for name, points in (("v(clk)", clock_points), ("v(dout)", dout_points), ("v(en)", enable)):
        columns[name] = np.interp(time, [p[0] for p in points], [p[1] for p in points])
    return columns


def bits_to_levels(bits):
    return [VDD if bit > 0 else 0.0 for bit in bits]


# 3:1 pattern after a preset 1 and 15 settling bits
PATTERN = [1] + [1, -1] * 7 + [-1] + [1, 1, 1, -1] * 16


def run_post(script, folder, **settings):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    environment.update({f"SIGNOFF_{key.upper()}": str(value) for key, value in settings.items()})
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


# ---------------------------------------------------------------- triangle mean
def test_triangle_weights_shape():
    weights = measure.triangle_weights(64)
    assert len(weights) == 64
    assert np.all(weights > 0)
    assert weights.sum() == pytest.approx(1.0, abs=1e-12)
    assert np.allclose(weights, weights[::-1])
    assert weights[0] == pytest.approx(1 / 1056)
    assert weights[31] == weights[32] == pytest.approx(32 / 1056)


def test_constant_streams():
    assert measure.weighted_mean([1] * 64) == pytest.approx(1.0)
    assert measure.weighted_mean([-1] * 64) == pytest.approx(-1.0)


@pytest.mark.parametrize("phase", range(4))
def test_three_to_one_pattern_is_half(phase):
    pattern = np.roll([1, 1, 1, -1] * 16, phase)
    assert measure.weighted_mean(pattern) == pytest.approx(0.5, abs=1e-12)


def test_weights_are_not_uniform():
    # A -1 at the centre weighs 32 times a -1 at the ends.
    centre, end = [1] * 64, [1] * 64
    centre[32], end[0] = -1, -1
    assert 1 - measure.weighted_mean(centre) == pytest.approx(64 / 1056)
    assert 1 - measure.weighted_mean(end) == pytest.approx(2 / 1056)


@pytest.mark.parametrize("bits", [[1, 0] * 32, [1, 1, 2, -1] * 16, [], [1]])
def test_weighted_mean_refuses_bad_bits(bits):
    with pytest.raises(measure.MeasureError):
        measure.weighted_mean(bits)


@pytest.mark.parametrize("vin_fs", [0.45, 0.55])
def test_dc_error_is_absolute(vin_fs):
    pattern = [1, 1, 1, -1] * 16
    assert measure.dc_error_fs(pattern, vin_fs) == pytest.approx(0.05, abs=1e-12)


def test_dc_error_of_wrong_sign():
    assert measure.dc_error_fs([1, 1, 1, -1] * 16, -0.5) == pytest.approx(1.0)


# ---------------------------------------------------------------- settling
@pytest.mark.parametrize("v_end", [0.235, 0.245])
def test_settle_error_is_absolute(v_end):
    assert measure.settle_error_pct(v_end, 0.240) == pytest.approx(2.0833333, rel=1e-6)


def test_settle_error_step():
    assert measure.settle_error_pct(0.2399, 0.240, step=0.12) == pytest.approx(0.0833333, rel=1e-5)


# ---------------------------------------------------------------- worst value
@pytest.mark.parametrize("values, expected", [([0.02, 0.05], 0.05), ([0.05, 0.02], 0.05),
                                              ([-0.05, 0.02], -0.05), ([0.02, -0.05], -0.05)])
def test_worst_in_both_orders(values, expected):
    assert measure.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# ---------------------------------------------------------------- wrdata reader
def test_read_wrdata_values():
    waves = measure.read_wrdata(CASES / "wrdata_good.txt", ["time", "v(dout)", "v(en)"])
    assert waves["time"].tolist() == [0.0, 1e-9, 2e-9, 3e-9]
    assert waves["v(dout)"].tolist() == [1.2, 1.2, 0.6, 0.0]
    assert waves["v(en)"].tolist() == [0.0, 0.0, 1.2, 1.2]


@pytest.mark.parametrize("case", ["wrdata_short_row.txt", "wrdata_garbled.txt", "wrdata_nan.txt",
                                  "wrdata_header_only.txt", "wrdata_no_dout.txt", "wrdata_time_backwards.txt",
                                  "no_such_file.txt"])
def test_read_wrdata_refuses(case):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / case, ["time", "v(clk)", "v(dout)", "v(en)"])


# ---------------------------------------------------------------- sampling
def test_rising_crossings_interpolate():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    clock = [0.0, 1.2, 1.2, 0.0, 1.2]
    assert measure.rising_crossings(time, clock, 0.6).tolist() == pytest.approx([0.5, 3.5])


def test_samples_follow_rising_edges_not_falling():
    bits = [1, -1, -1, 1, 1]
    waves = logic_waves(bits_to_levels(bits), before=0)
    rising = measure.sample_after_edges(waves["time"], waves["v(clk)"], waves["v(dout)"], VDD, 20e-9)
    falling = measure.sample_after_edges(waves["time"], VDD - waves["v(clk)"], waves["v(dout)"], VDD, 20e-9)
    assert measure.to_bits(rising[:5], VDD).tolist() == bits
    assert measure.to_bits(falling[:5], VDD).tolist() == [-bit for bit in bits]


def test_samples_start_after_enable():
    waves = logic_waves(bits_to_levels([1, 1, -1]), before=3, en_at=2.5)
    samples = measure.sample_after_edges(waves["time"], waves["v(clk)"], waves["v(dout)"], VDD, 20e-9,
                                         start=2.5 * PERIOD)
    assert measure.to_bits(samples[:3], VDD).tolist() == [1, 1, -1]


def test_undecided_counts_mid_rail_only():
    samples = [0.0, 0.12, 0.5 * VDD, 0.15 * VDD, 0.85 * VDD, 0.9 * VDD, VDD]
    assert measure.undecided(samples, VDD) == 3


# ---------------------------------------------------------------- dcmean.py
def test_dcmean_three_to_one(tmp_path):
    write_wrdata(tmp_path / "dout.txt", modulator_waves(bits_to_levels(PATTERN)))
    done = run_post("dcmean.py", tmp_path, vin_fs=0.5, vdd=VDD)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["error_fs"] == pytest.approx(0.0, abs=1e-9)
    assert found["mean_fs"] == pytest.approx(0.5, abs=1e-9)
    assert found["undecided"] == 0
    assert "bitstream: 1101010101010100 " + "1110" * 16 in done.stdout


def test_dcmean_window(tmp_path):
    # Settling bits and the cycles after the window are -1, so a window off by one reads below 1.
    bits = [1] + [-1] * 15 + [1] * 64
    write_wrdata(tmp_path / "dout.txt", modulator_waves(bits_to_levels(bits)))
    done = run_post("dcmean.py", tmp_path, vin_fs=1.0, vdd=VDD)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["mean_fs"] == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("vin_fs", [0.45, 0.55])
def test_dcmean_error_is_absolute(tmp_path, vin_fs):
    write_wrdata(tmp_path / "dout.txt", modulator_waves(bits_to_levels(PATTERN)))
    done = run_post("dcmean.py", tmp_path, vin_fs=vin_fs, vdd=VDD)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["error_fs"] == pytest.approx(0.05, abs=1e-9)


def test_dcmean_counts_undecided(tmp_path):
    levels = bits_to_levels(PATTERN)
    levels[3], levels[40] = 0.5 * VDD, 0.2 * VDD
    write_wrdata(tmp_path / "dout.txt", modulator_waves(levels))
    done = run_post("dcmean.py", tmp_path, vin_fs=0.5, vdd=VDD)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["undecided"] == 2


def test_dcmean_starts_at_last_enable(tmp_path):
    # EN falls and rises again inside the first ten cycles; a window taken from
    # the first rise would start in the -1 bits ahead of the second.
    bits = [-1] * 10 + [1] + [-1] * 15 + [1] * 64
    waves = modulator_waves(bits_to_levels(bits), enables=((2.5, 6.2), (12.5, None)))
    write_wrdata(tmp_path / "dout.txt", waves)
    done = run_post("dcmean.py", tmp_path, vin_fs=1.0, vdd=VDD)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["mean_fs"] == pytest.approx(1.0, abs=1e-12)


def test_dcmean_needs_eighty_edges(tmp_path):
    waves = modulator_waves(bits_to_levels(PATTERN[:70]))
    write_wrdata(tmp_path / "dout.txt", {name: column[waves["time"] <= 74 * PERIOD] for name, column in waves.items()})
    done = run_post("dcmean.py", tmp_path, vin_fs=0.5, vdd=VDD)
    assert done.returncode != 0
    assert "error_fs" not in done.stdout


def test_dcmean_needs_enable(tmp_path):
    waves = modulator_waves(bits_to_levels(PATTERN))
    waves["v(en)"] = np.zeros_like(waves["time"])
    write_wrdata(tmp_path / "dout.txt", waves)
    assert run_post("dcmean.py", tmp_path, vin_fs=0.5, vdd=VDD).returncode != 0


@pytest.mark.parametrize("settings", [{"vdd": VDD}, {"vin_fs": 0.5}, {"vin_fs": "half", "vdd": VDD}])
def test_dcmean_needs_its_settings(tmp_path, settings):
    write_wrdata(tmp_path / "dout.txt", modulator_waves(bits_to_levels(PATTERN)))
    done = run_post("dcmean.py", tmp_path, **settings)
    assert done.returncode != 0
    assert "error_fs" not in done.stdout


@pytest.mark.parametrize("case", ["wrdata_garbled.txt", "wrdata_no_dout.txt", None])
def test_dcmean_refuses_bad_files(tmp_path, case):
    if case:
        (tmp_path / "dout.txt").write_text((CASES / case).read_text())
    done = run_post("dcmean.py", tmp_path, vin_fs=0.5, vdd=VDD)
    assert done.returncode != 0
    assert "error_fs" not in done.stdout


# ---------------------------------------------------------------- settle.py
SETTLE_STEPS = {"p12", "m12", "p09", "m09", "p03", "m03", "m12_from_p02", "p12_from_m02", "p03_from_p02", "m03_from_m02"}


@pytest.mark.parametrize("case, worst_tag, other_tag", [("settle_ok.log", "m12_from_p02", "p12"),
                                                        ("settle_ok_swapped.log", "p12", "m12_from_p02")])
def test_settle_worst_in_both_orders(tmp_path, case, worst_tag, other_tag):
    # 5 mV off in the worst step, 0.5 mV in the other, 10 uV in the rest
    (tmp_path / "run.log").write_text((CASES / case).read_text())
    done = run_post("settle.py", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["error_pct"] == pytest.approx(2.0833333, rel=1e-5)
    assert found[f"error_pct_{worst_tag}"] == pytest.approx(2.0833333, rel=1e-5)
    assert found[f"error_pct_{other_tag}"] == pytest.approx(0.2083333, rel=1e-5)
    assert found["error_pct_p12_from_m02"] == pytest.approx(0.0041667, rel=1e-4)
    assert set(found) == {"error_pct"} | {f"error_pct_{tag}" for tag in SETTLE_STEPS}


@pytest.mark.parametrize("case", ["settle_missing_ref.log", "settle_missing_pair.log", "settle_no_pairs.log",
                                  "settle_failed.log", None])
def test_settle_refuses(tmp_path, case):
    if case:
        (tmp_path / "run.log").write_text((CASES / case).read_text())
    done = run_post("settle.py", tmp_path)
    assert done.returncode != 0
    assert "error_pct" not in done.stdout


def test_settle_names_the_missing_step(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "settle_missing_pair.log").read_text())
    assert "p12_from_m02" in run_post("settle.py", tmp_path).stderr


def test_settle_refuses_an_unknown_step(tmp_path):
    text = (CASES / "settle_ok.log").read_text()
    extra = "end_p06_from_p02    =  1.800000e-01\nref_p06_from_p02    =  1.800000e-01\n"
    (tmp_path / "run.log").write_text(text + extra)
    assert run_post("settle.py", tmp_path).returncode != 0


def test_settle_refuses_conflicting_repeats(tmp_path):
    text = (CASES / "settle_ok.log").read_text()
    (tmp_path / "run.log").write_text(text + text.replace("2.395000e-01", "2.390000e-01"))
    assert run_post("settle.py", tmp_path).returncode != 0


def test_settle_accepts_equal_repeats(tmp_path):
    text = (CASES / "settle_ok.log").read_text()
    (tmp_path / "run.log").write_text(text + text)
    done = run_post("settle.py", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["error_pct"] == pytest.approx(2.0833333, rel=1e-5)


# ---------------------------------------------------------------- noise.py
def write_spectra(path, gain=1.25, flicker=1e-12, white=1e-16, bench=1e-14, words=None, top=1e12, corner=1e9):
    """A noise1 plot as wrdata writes it: an input flicker source, an input thermal source and a bench resistor.

    The thermal density is flat to corner and falls as 1/f^2 above it.
    """
    frequency = np.logspace(0, math.log10(top), round(20 * math.log10(top)) + 1)
    flicker_out = np.sqrt(flicker / frequency) * gain
    white_out = np.sqrt(white / (1 + (frequency / corner) ** 2))
    bench_out = np.full_like(frequency, math.sqrt(bench))
    output = np.sqrt(flicker_out**2 + white_out**2 + bench_out**2)
    names = words or ["frequency", "frequency", "inoise_spectrum", "onoise_n.xa.xmi1.nsg13_lv_nmos_flicker",
                      "onoise_n.xa.xmi1.nsg13_lv_nmos_flicker", "onoise_n.xa.xmi1.nsg13_lv_nmos_idid",
                      "onoise_n.xrip.nr1_body", "thermal", "noise", "onoise_spectrum"]
    columns = [frequency, frequency, output / gain, flicker_out, 0 * frequency, white_out, bench_out, output]
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_noise_known_answer(tmp_path):
    write_spectra(tmp_path / "spectra.txt")
    done = run_post("noise.py", tmp_path)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    # 1e-12 ln(1000) V^2 at the input, times (5 x 0.25)^2, over 0.18 V^2
    assert found["flicker_dbfs"] == pytest.approx(10 * math.log10(1e-12 * math.log(1000) * 1.5625 / 0.18), abs=0.02)
    # 1e-16 V^2/Hz with a corner at 1 GHz holds pi/4 of 1e-7 V^2 up to 1 GHz and about
    # pi/2 of it in all, over 1.25^2 and 128, times 1.5625
    assert found["thermal_dbfs"] == pytest.approx(10 * math.log10(math.pi / 4 * 1e-7 / 128 / 0.18), abs=0.02)
    assert found["thermal_wide_dbfs"] == pytest.approx(10 * math.log10(math.pi / 2 * 1e-7 / 128 / 0.18), abs=0.02)
    assert found["referral_db"] == pytest.approx(10 * math.log10(1.5625), abs=1e-3)
    assert found["flicker_input_pct"] == pytest.approx(100)
    assert 0 < found["bench_pct"] < 100


def test_noise_gain_moves_the_entries(tmp_path):
    write_spectra(tmp_path / "spectra.txt", gain=1.5)
    found = figures(run_post("noise.py", tmp_path).stdout)
    assert found["referral_db"] == pytest.approx(10 * math.log10(2.5**2), abs=1e-3)
    assert found["thermal_dbfs"] == pytest.approx(10 * math.log10(math.pi / 4 * 1e-7 / 2.25 / 128 * 6.25 / 0.18),
                                                  abs=0.02)


def test_noise_extracted_names_count_as_one_group(tmp_path):
    # The same spectra with the amplifier device renumbered, as an extraction leaves it
    write_spectra(tmp_path / "spectra.txt")
    spectra = tmp_path / "spectra.txt"
    spectra.write_text(spectra.read_text().replace("xa.xmi1.", "xa.x17."))
    found = figures(run_post("noise.py", tmp_path).stdout)
    assert found["flicker_dbfs"] == pytest.approx(10 * math.log10(1e-12 * math.log(1000) * 1.5625 / 0.18), abs=0.02)
    assert found["flicker_drawn_pct"] == pytest.approx(100)
    assert "flicker_input_pct" not in found


@pytest.mark.parametrize("damage", ["missing", "garbled", "short_row", "no_device", "low_gain", "ends_at_1ghz",
                                    "flat_to_the_end"])
def test_noise_refuses(tmp_path, damage):
    path = tmp_path / "spectra.txt"
    if damage == "garbled":
        write_spectra(path)
        path.write_text(path.read_text().replace("e-", "x-", 3))
    elif damage == "short_row":
        write_spectra(path)
        lines = path.read_text().splitlines()
        lines[5] = " ".join(lines[5].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
    elif damage == "no_device":
        write_spectra(path, words=["frequency", "frequency", "inoise_spectrum", "onoise_rx_thermal",
                                   "onoise_ry_thermal", "onoise_rz_thermal", "onoise_rw_thermal", "onoise_spectrum"])
    elif damage == "low_gain":
        write_spectra(path, gain=1.1)
    elif damage == "ends_at_1ghz":
        write_spectra(path, top=1e9)
    elif damage == "flat_to_the_end":
        write_spectra(path, corner=1e15)
    done = run_post("noise.py", tmp_path)
    assert done.returncode != 0
    assert "noise:" in done.stderr
