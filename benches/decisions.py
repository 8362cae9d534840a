# ------------------------------------------------------------------------------
# decisions.py
# Decision check of a whole-modulator record
# ------------------------------------------------------------------------------

import numpy as np

from measure import MeasureError, falling_crossings, read_wrdata, rising_crossings

# Columns that the whole-modulator deck writes with wrdata
COLUMNS = ["time", "v(clk)", "v(dout)", "v(en)", "v(xmod.strb)", "v(xmod.p1)", "v(xmod.sump)", "v(xmod.sumn)"]

# The comparator decides within 4 ns of the strobe even from a 1 nV input at
# slow_cold, and the SR latch and buffer add about 2 ns. A loose step has been
# seen to flip the decided latch 17 ns after its strobe.
WINDOW = 10e-9             # s after a strobe or a fall of EN in which DOUT may change

# About 4.4 times the 3.4 mV sigma of the comparator's offset over the mismatch
# samples, so a sum beyond it has only one right answer.
SIGN_MARGIN = 0.015        # V, differential at the comparator input

FIGURES = ("stray_transitions", "start_faults", "wrong_bits")


def cycle_of(edges, instant):
    """Index of the last rising CLK edge at or before instant; the first edge is cycle 0."""
    return int(np.searchsorted(edges, instant, side="right")) - 1


def check(waves, vdd):
    """Decision faults of a record, as {figure: [description, ...]}.

    DOUT may change only within WINDOW after a strobe or a fall of EN, the first P1
    after each rise of EN comes at the first rising CLK edge after it, and each bit
    has the sign of the sum at its strobe wherever the sum is beyond SIGN_MARGIN.
    """
    time = waves["time"]
    level = vdd / 2
    edges = rising_crossings(time, waves["v(clk)"], level)
    enable = rising_crossings(time, waves["v(en)"], level)
    disable = falling_crossings(time, waves["v(en)"], level)
    strobes = rising_crossings(time, waves["v(xmod.strb)"], level)
    phases = rising_crossings(time, waves["v(xmod.p1)"], level)
    if len(edges) == 0:
        raise MeasureError("CLK never rises through VDD/2")
    if len(enable) == 0:
        raise MeasureError("EN never rises through VDD/2")
    faults = {name: [] for name in FIGURES}

    # first P1 after each rise of EN
    for rise in enable:
        expected = edges[edges > rise]
        if len(expected) == 0:
            raise MeasureError(f"no CLK edge after EN rises at {rise * 1e6:.4f} us")
        first = phases[phases > rise]
        if len(first) == 0:
            faults["start_faults"].append(f"no P1 after EN rises at {rise * 1e6:.4f} us")
            continue
        wanted, found = cycle_of(edges, expected[0]), cycle_of(edges, first[0])
        if found != wanted:
            faults["start_faults"].append(f"first P1 after EN in cycle {found}, expected in cycle {wanted}")

    # DOUT changes outside the windows
    changes = np.sort(np.concatenate([rising_crossings(time, waves["v(dout)"], level),
                                      falling_crossings(time, waves["v(dout)"], level)]))
    allowed = np.sort(np.concatenate([strobes, disable]))
    for change in changes[changes > enable[0]]:
        before = allowed[allowed <= change]
        if len(before) == 0 or change - before[-1] > WINDOW:
            faults["stray_transitions"].append(
                f"DOUT changes at {change * 1e6:.4f} us in cycle {cycle_of(edges, change)}, "
                f"outside {WINDOW * 1e9:.0f} ns after a strobe")

    # sign of each bit against the sum at its strobe
    total = waves["v(xmod.sump)"] - waves["v(xmod.sumn)"]
    for strobe in strobes[strobes + WINDOW <= time[-1]]:
        if np.interp(strobe, time, waves["v(en)"]) < level:
            continue
        held = np.interp(strobe, time, total)
        bit = np.interp(strobe + WINDOW, time, waves["v(dout)"]) > level
        if abs(held) > SIGN_MARGIN and (held > 0) != bit:
            faults["wrong_bits"].append(
                f"bit {int(bit)} in cycle {cycle_of(edges, strobe)} with the sum at {held * 1e3:+.2f} mV")
    return faults


def read_record(folder):
    return read_wrdata(folder / "dout.txt", COLUMNS)


def report(faults):
    """Print the counts as figures and each fault; fail where any is found."""
    for name in FIGURES:
        print(f"{name} = {len(faults[name])}")
    found = [line for name in FIGURES for line in faults[name]]
    for line in found:
        print(f"decision fault: {line}")
    if found:
        raise MeasureError(f"{len(found)} decision faults, the first: {found[0]}")
