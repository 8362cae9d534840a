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
``crossings/crossings.toml``, on the tree of commit 18bda4b. The runs used
the extracted ``svma1`` and ``int1_sc`` and the schematics of every other
block, without mismatch. Fast and cold at 1.32 V is the ``fast_hot`` corner
at -20 C, fast and hot at 1.08 V is ``fast_hot`` at 1.08 V, and slow and hot
at 1.32 V is ``slow_hot`` at 1.32 V. Passives against transistors are two
corners of their own: ``fast_mos_slow_passives`` (ff MOS with wcs capacitors
and resistors, 1.32 V, 85 C) and ``slow_mos_fast_passives`` (ss MOS with bcs
passives, 1.08 V, -20 C). Slow and cold at 1.08 V is a sign-off corner and
runs in CI.

2. Results
==========

The table below gives the figures of every run, misses included. The run
outputs are under build/crossings/ of that tree.

.. list-table::
   :header-rows: 1
   :widths: 24 15 15 15 15 16

   * - Bench and row
     - fast_hot, -20 C
     - fast_hot, 1.08 V
     - slow_hot, 1.32 V
     - ff MOS, wcs passives
     - ss MOS, bcs passives
   * - ``svma1_gain`` gain (at least 46 dB)
     - 80.0 dB
     - 62.6 dB
     - 62.5 dB
     - 63.0 dB
     - 81.8 dB
   * - ``svma1_gain`` operating point (at most 5 mV)
     - 0.26 mV
     - 0.26 mV
     - 0.27 mV
     - 0.22 mV
     - 0.41 mV
   * - ``svma1_peak`` class-AB peak over the tail (at least 1.3)
     - 1.478
     - 1.428
     - 1.451
     - 1.443
     - 1.485
   * - ``svma1_loop`` least margin (at least 45 deg)
     - 45.8 deg
     - 49.6 deg
     - 52.6 deg
     - 51.4 deg
     - 54.2 deg
   * - ``svma2_peak`` class-AB peak over the tail (at least 1.3)
     - 1.476
     - 1.488
     - 1.461
     - 1.483
     - 1.468
   * - ``svma2_loop`` least margin (at least 45 deg)
     - 61.4 deg
     - 65.2 deg
     - 68.5 deg
     - 66.6 deg
     - 65.0 deg
   * - ``int1_settle`` settling error (at most 0.05 %)
     - 0.0013 %
     - 0.0121 %
     - 0.0059 %
     - 0.0065 %
     - 0.0012 %
   * - ``ffsum`` ratios y1/u and y2/u (5 and 10)
     - 4.96, 9.90
     - 4.96, 9.90
     - 4.97, 9.92
     - 4.97, 9.92
     - 4.92, 9.90
   * - ``comparator_offset`` systematic offset
     - 0.015 mV
     - 0.015 mV
     - 0.015 mV
     - 0.015 mV
     - -0.015 mV
   * - ``clkgen`` least non-overlap (at least 10 ns)
     - 16.4 ns
     - 26.6 ns
     - 25.5 ns
     - 21.8 ns
     - 26.1 ns
   * - ``clkgen`` delayed phase to next phase (at least 5 ns)
     - 8.1 ns
     - 13.2 ns
     - 12.7 ns
     - 10.8 ns
     - 13.0 ns
   * - ``clkgen`` strobes in the first cycle, and highest phase with EN low
     - 0, 0.6 uV
     - 0, 7.1 uV
     - 0, 0.2 uV
     - 0, 7.2 uV
     - 0, 0.6 uV

The comparator's systematic offset reads the same size at every crossing,
since it lies within the bisection's last step. The clock generator is the
one of long-channel inverter pairs (design notes, Section 2.15), so its
gaps are shorter than in the record of the earlier generator, and its bench
ran with a 10 ns step limit (design notes, Section 2.16).

3. Open cases
=============

No case is open. The first integrator's settling at slow_hot and 1.32 V,
which missed at 0.072 % in the record of 0bda349 because the PMOS pair's
source floated while SVMA1 was off (design review, E2), reads 0.0059 % with
that node held (design notes, Section 1.10), and is a row of the sign-off
configuration (``int1_settling_high_supply``). SVMA1's margin fast and cold
at 1.32 V, which missed at 41.1 deg once the loop bench read the return
ratio from two injections with the next stage on the outputs (design notes,
Section 1.13), reads 45.8 deg with the larger load and is a row as well
(``svma1_stability_cold``). ``svma2_loop`` at ss MOS with bcs passives,
which lost its operating point with ffsum on both copies of the amplifier,
completes with ffsum on the small-signal copy alone.

The ``clkgen`` bench, which stopped at ss MOS with bcs passives in the
record of df9993c, completed at every crossing in this run, and in a sweep
of 72 runs over the six corners of ``crossings.toml``, nine supplies and
three temperatures (design notes, Section 2.16).
