.. ------------------------------------------------------------------------------
.. crossings.rst
.. Short benches at the crossings of the operating ranges
.. ------------------------------------------------------------------------------

==========================
lilac-delta: crossings
==========================

1. Runs
=======

Each block's shortest bench was run once outside CI at the crossings that
the supply and temperature ranges allow, by ``make crossings`` with
``crossings/crossings.toml``. The runs used the schematics of every block
(``signoff sim`` of that target does not read the layouts), without
mismatch. Fast and cold at 1.32 V is the ``fast_hot`` corner at -20 C,
fast and hot at 1.08 V is ``fast_hot`` at 1.08 V, and slow and hot at
1.32 V is ``slow_hot`` at 1.32 V. Slow and cold at 1.08 V is a sign-off
corner and runs in CI.

The run was stopped before it finished, to leave the cores to the sign-off
run, so the fast-and-cold crossing holds ``svma1_gain`` alone. The two
corners of passives against transistors (``fast_mos_slow_passives``: ff MOS
with wcs capacitors and resistors at 1.32 V and 85 C; ``slow_mos_fast_passives``:
ss MOS with bcs passives at 1.08 V and -20 C) did not run, because the
target passed a wrong ``--at`` argument to them. The target is mended, and
these runs are still to be made.

2. Results
==========

The table below gives the figures of the runs that completed. Every figure is
from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Bench and row
     - fast_hot, -20 C
     - fast_hot, 1.08 V
     - slow_hot, 1.32 V
   * - ``svma1_gain`` gain (at least 46 dB)
     - 63.8 dB
     - 55.1 dB
     - 56.5 dB
   * - ``svma1_gain`` operating point (at most 5 mV)
     - 0.98 mV
     - 0.55 mV
     - 0.88 mV
   * - ``svma1_loop`` least margin (at least 45 deg)
     - not run
     - 59.7 deg
     - 59.2 deg
   * - ``svma2_loop`` least margin (at least 45 deg)
     - not run
     - 77.6 deg
     - 77.8 deg
   * - ``int1_settle`` settling error (at most 0.05 %)
     - not run
     - 0.0041 %
     - **0.067 %, missed**
   * - ``ffsum`` ratios y1/u and y2/u (5 and 10)
     - not run
     - 4.96, 9.90
     - 4.97, 9.92
   * - ``comparator_offset`` systematic offset
     - not run
     - 0.015 mV
     - 0.015 mV
   * - ``clkgen`` least non-overlap (at least 10 ns)
     - not run
     - 50.6 ns
     - 60.5 ns
   * - ``clkgen`` delayed phase to next phase (at least 5 ns)
     - not run
     - 23.1 ns
     - 27.4 ns

Earlier runs of the loop benches at the crossings, made while the benches
were changed and not repeated with the final cells, read a common-mode
margin of 46.8 deg for SVMA1 at fast_hot and -20 C before the CMFB change of
the design notes (Section 1.6) and 67.5 deg after it.

3. Open cases
=============

The first integrator misses its settling limit at slow_hot and 1.32 V: the
+1.2 V step from reset ends 0.067 % short of its tenfold reference, while
the same step reads within 0.01 % at the sign-off corners. The case is
listed here and is not mended yet. It is not a row of CI, because the
sign-off configuration takes its corners from the locked limits.
