# ------------------------------------------------------------------------------
# records.py
# Whole-modulator records with known decisions, for the tests
# ------------------------------------------------------------------------------

"""Writes the decision records of tests/cases when run as `python3 -m tests.records`.

Each record follows the timing of the modulator deck: P1 rises 25 ns after each
rising CLK edge while enabled, the strobe 4 ns after the falling edge, and DOUT
moves 3 ns after the strobe. The sum held at each strobe is +-40 mV with the
sign of the bit that the strobe decides.
"""

from pathlib import Path

import numpy as np

VDD    = 1.2
PERIOD = 3.90625e-6
EDGE   = 1e-9
SUM    = 0.040          # V, differential sum at a strobe
CASES  = Path(__file__).resolve().parent / "cases"


def step_points(changes, start):
    """Points of a logic waveform that starts at start and moves to each (time, level) in turn."""
    points, level = [(0.0, start)], start
    for instant, new in sorted(changes):
        points += [(instant, level), (instant + EDGE, new)]
        level = new
    return points


def modulator_waves(levels, before=3, enables=((2.5, None),), p1_delay=25e-9, dout_delay=3e-9,
                    late=(), strays=(), sums=None):
    """The eight columns of the deck's record.

    DOUT sampled after rising edge before + j reads levels[j]: levels[0] stands before
    the first strobe, and the strobe in cycle c decides levels[c + 1 - before]. EN is high
    over each (rise, fall) of enables, in periods, and DOUT goes high within 2 ns of a
    fall. P1 and the strobe run from the first edge after each rise, or a cycle later for
    the rises listed in late. strays lists (cycle, delay after the strobe) at which DOUT
    flips until the next strobe; sums maps a cycle to its sum in place of the bit's.
    """
    cycles = before + len(levels) + 2
    spans = [(rise * PERIOD, (fall or cycles + 1) * PERIOD) for rise, fall in enables]

    def enabled_from(cycle):
        for number, (rise, fall) in enumerate(spans):
            first = int(np.floor(rise / PERIOD)) + 1 + (number in late)
            if first <= cycle and cycle * PERIOD < fall:
                return True
        return False

    clock, phase, strobe, dout, total = [], [], [], [], []
    for cycle in range(cycles):
        start = cycle * PERIOD
        clock += [(start, VDD), (start + PERIOD / 2, 0.0)]
        index = min(max(cycle + 1 - before, 0), len(levels) - 1)
        decided = levels[index]
        total.append((start + 100e-9, SUM if decided > VDD / 2 else -SUM))
        if cycle in (sums or {}):
            total[-1] = (start + 100e-9, sums[cycle])
        if not enabled_from(cycle):
            continue
        phase += [(start + p1_delay, VDD), (start + PERIOD / 2 + EDGE, 0.0)]
        strobe += [(start + PERIOD / 2 + 4e-9, VDD), (start + PERIOD, 0.0)]
        dout.append((start + PERIOD / 2 + 4e-9 + dout_delay, decided))
        for stray_cycle, delay in strays:
            if stray_cycle == cycle:
                dout.append((start + PERIOD / 2 + 4e-9 + delay, VDD - decided))
    dout += [(fall + 2e-9, VDD) for _, fall in spans if fall < cycles * PERIOD]
    enable = [(rise, VDD) for rise, _ in spans] + [(fall, 0.0) for _, fall in spans if fall < cycles * PERIOD]

    columns = {"v(clk)": step_points(clock, 0.0), "v(dout)": step_points(dout, levels[0]),
               "v(en)": step_points(enable, 0.0), "v(xmod.strb)": step_points(strobe, 0.0),
               "v(xmod.p1)": step_points(phase, 0.0), "v(xmod.sump)": step_points(total, 0.0)}
    time = np.unique(np.round(np.concatenate([[point[0] for point in points] for points in columns.values()]), 12))
    time = time[time <= cycles * PERIOD]
    waves = {"time": time}
    for name, points in columns.items():
        waves[name] = np.interp(time, [point[0] for point in points], [point[1] for point in points])
    waves["v(xmod.sump)"] = 0.5 + waves["v(xmod.sump)"] / 2
    waves["v(xmod.sumn)"] = 1.0 - waves["v(xmod.sump)"]
    return waves


def write_wrdata(path, columns):
    names = list(columns)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in zip(*columns.values()):
        lines.append(" " + " ".join(f"{value: .12e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- recorded cases
# Twelve decisions after a preset 1. The strobes run in cycles 3 to 17, the last three
# repeating the last decision.
DECIDED = [VDD if bit else 0.0 for bit in (1, 1, 0, 1, 1, 1, 0, 1, 0, 1, 1, 0, 1)]

RECORDS = {
    "decisions_clean.txt":      {},
    "decisions_stray.txt":      {"strays": [(8, 21e-9)]},
    "decisions_late_start.txt": {"late": (0,)},
    "decisions_wrong_sign.txt": {"sums": {8: SUM}},
}


def main():
    for name, faults in RECORDS.items():
        write_wrdata(CASES / name, modulator_waves(DECIDED, **faults))
    text = (CASES / "decisions_clean.txt").read_text()
    (CASES / "decisions_truncated.txt").write_text(text[:len(text) // 2])


if __name__ == "__main__":
    main()
