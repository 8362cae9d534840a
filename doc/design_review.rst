.. ------------------------------------------------------------------------------
.. design_review.rst
.. Review findings of the plan and their status
.. ------------------------------------------------------------------------------

=====================================
lilac-delta: design review findings
=====================================

1. Scope
========

The plan was reviewed before any circuit design, by reviewers who had only the
specification and the plan, and again later on concrete cases. Each finding
below was shown with a failing case. The table gives the case, its severity,
the fix or the reason for none, and the test or run that covers it, with its
status in this revision.

Severity is one of: *blocks* (a binding row or the specification cannot be
met as planned), *row* (one row fails as planned) or *margin* (a budget loses
its margin).

2. First review (R1 to R10)
===========================

The table below lists the findings of the first review of the plan. Figures
in the status column come from the sign-off run given in the README's
Results section, and the budget figures from ``make budget``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 22 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - SVMA outputs return to VCM while off, so an uncrossed Cff1 adds -c1 y1
       to the sum; the loop has poles at abs(z) = 1.41 and diverges.
     - blocks
     - Cff1 is cross-coupled in ``ffsum``; the budget uses the circuit's signs.
     - ``ffsum`` bench and its own rows (``ffsum_weight_u``, ``ffsum_ratio_y1``,
       ``ffsum_ratio_y2``); ``modulator_dc`` at -0.5, 0 and +0.5 FS;
       ``tests/test_budget.py``.
     - fixed; ``ffsum`` rows met at four corners, and ``modulator_dc`` converts -0.5, 0 and +0.5 FS at typical
   * - R2
     - Rows that need an extracted layout pass on a schematic in kind models,
       and the wiring between ``svma1`` and ``int1_sc`` is never checked.
     - blocks
     - ``int1_layout`` (no colon) stays in ``signoff/pending`` until the first
       integrator is drawn; every matched ``cap_cmim`` sets ``mm_ok=1``.
     - ``signoff run signoff/int1.toml``: DRC, LVS, extraction and the
       settling row on the drawn ``int1``.
     - fixed; SIGNOFF PASS for ``int1`` in the CI run of 387b58f, worst
       settling 0.0109 % at slow_cold
   * - R3
     - Settling budgeted for a single pole at typical; at slow_hot with 45 deg
       of PM slewing and settling need 2.55 us against 1.8 us.
     - blocks
     - Targets at slow_hot: loop unity-gain frequency of at least 1 MHz and PM
       of at least 65 deg; SVMA1 share raised to 10 uA.
     - ``int1_settle`` and ``svma1_loop`` at slow_hot.
     - partly met at slow_hot on the extracted SVMA1: 1.92 MHz and 61.2 deg (``svma1_loop``, 65 deg missed by 3.8 deg), 0.0039 % (``int1_settle``), CI run of 387b58f
   * - R4
     - Against the ideal step the settling row needs 68 dB of gain.
     - row
     - The error is taken against the same netlist with a tenfold P2, over
       the 0.24 V output step, as an absolute value.
     - ``int1_settle``; ``tests/test_measure.py``.
     - fixed; the check with a tenfold P2 in both copies is not run yet
   * - R5
     - A uniform +-0.05 % settling error each cycle costs about 6 dB of SNDR.
     - row
     - The model applies the measured settling error as a table; only its
       varying part is noise.
     - ``model/budget.py`` case; ``int1_settle`` over steps of +-0.3, +-0.9
       and +-1.2 V.
     - fixed; the ``model`` bench characterises the ten steps of ``int1_settle`` at each corner and the model applies them as E0(step) + k(step) y1; worst table entry 0.0023 % at slow_hot, model SNDR 82.0 dB there (``make sweep``, this revision)
   * - R6
     - An exact tie at zero input can stall the loop, and an unresolved latch
       could drive both references or neither.
     - blocks
     - SR latch preset while disabled; first strobe after EN masked; each
       side's DAC switches driven from one latch output and its inverse.
     - ``modulator_dc`` at 0 FS from the supply ramp and with EN toggled,
       printing ``undecided``.
     - fixed; ``undecided`` reads 0 at typical from the ramp and with EN toggled
   * - R7
     - An SVMA in its on state has no DC operating point of its own.
     - row
     - Bench-side kit resistors (RC of at least 10 us) or transient
       measurement; operating point against transient within 5 mV.
     - ``svma1_gain``, ``svma1_loop``, ``svma2_loop`` print ``op_diff_mv``.
     - met; 0.13 to 1.24 mV over four corners (CI run of 387b58f), with the virtual grounds' common mode taken from the transient by construction (design notes, Section 2.10); the AC against step check is not run yet
   * - R8
     - SVMA1's folded thermal noise holds only with a mirror ratio near 1.
     - margin
     - The budget computes the entry from kb, beta, CL_eff and Cp; kb is kept
       at or below 1.5.
     - ``model/budget.py``; ``.noise`` of SVMA1 against the budget (with the
       model, not yet built).
     - ``svma1_noise`` bench built; its flicker entry agrees with the budget within 0.9 dB, its thermal entry is 1.2 dB above the budget (listed miss in ``tests/test_budget.py``)
   * - R9
     - The 64-bit triangle-weighted mean has a residue of up to 0.006 FS
       that depends on the start, over the 0.01 FS agreement limit between
       two starts.
     - margin
     - 0.006 FS line in the DC budget; the model starts from the same reset.
     - ``model/budget.py`` residue case; ``agreement`` bench; ``tests/test_agreement.py`` (the model against itself reads 0).
     - fixed; ``signoff sim signoff/modulator.toml agreement --corner typical`` read 0.0019 FS at each input, the bitstreams first differing at bits 38, 9 and 26 (-0.5, 0, +0.5 FS) once the model's bits are aligned to the sampled DOUT
   * - R10
     - CI time left out fault reruns and the serial agreement runs.
     - margin
     - Whole-modulator run held to 3 min of CPU; no fault aimed at the DC
       rows.
     - CPU time of ``modulator_dc`` at typical and slow_cold, and of one CI
       run, in the README's records.
     - missed, recorded: 820 s at typical and 864 s at slow_cold for one
       ``modulator_dc`` run with the time-point grid (design notes, Section 2.13),
       against 3 min; the clean-clone CI run of 6142dfc took 27,838 s of CPU
       and 74 min on 8 cores, against 8,000 s and 30 min

3. Second review (C1, C2)
=========================

The second review worked further cases through the plan by reading alone.
Its cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 22 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - C1
     - A sinc3 by 32 has a DC gain of 32768. With EN low the latch holds
       DOUT at 1, and an all-ones bitstream makes a 16-bit output wrap to
       -32768, the opposite rail.
     - blocks
     - At least 17 bits through the last comb, and ``dout`` saturated at
       +32767.
     - Decimator bench with constant-1 and constant-0 bitstreams expecting
       +32767 and -32768; the fault ``decimator_comb_width`` narrows the last comb to 16 bits.
     - fixed; ``decimator`` reads no failure, and the fault is caught with 56 failed checks
   * - C2
     - Settling and DC errors are signed, but their rows have only an upper
       limit, so an incomplete rise or a low mean passes.
     - blocks
     - ``error_pct`` and ``error_fs`` are absolute values, ``error_pct``
       relative to the 0.24 V output step.
     - ``tests/test_measure.py`` with errors of either sign.
     - fixed

4. Review of the first cut on transistors (D1 to D5)
====================================================

The whole modulator on transistors was read cell by cell and run at
typical, and the short benches were run at the crossings. The cases found
are listed below. Status figures name their runs.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 22 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - ``make run`` calls ``make setup``, whose pydsm build needs Debian's
       libopenblas-dev, which only ``.ci/run`` installed, so neither README
       command worked on a fresh machine.
     - blocks
     - ``make setup`` installs the missing system packages (make, time,
       libopenblas-dev) before the Python packages.
     - ``make setup`` on a machine without libopenblas-dev and pydsm.
     - fixed; ``make setup`` installed libopenblas-dev and built pydsm in
       40 s on this machine, which had neither
   * - D2
     - ``svma1_loop`` at slow_hot and 1.32 V read a common-mode margin of
       433 deg, and the least margin then hid that loop.
     - row
     - Phase wrapped into (-360, 0] before the margin is read, in both loop
       benches; a margin outside 0 to 180 deg fails the row.
     - ``svma1_loop`` and ``svma2_loop`` at the crossings.
     - fixed; at the crossings of doc/crossings.rst (``make crossings``, tree of df9993c) ``svma1_loop`` reads 54.2 to 59.7 deg and ``svma2_loop`` 76.7 to 77.8 deg, fast and cold included
   * - D3
     - SVMA1 wakes as Cs1's charge arrives, slews back almost linearly near
       its tail current, and its settling was measured from reset only.
     - margin
     - Steps from y1 = +-0.2 V added, and the wake-up slew and output current printed. A larger kz cost margin or thermal noise and was not kept (design notes, Section 1.7).
     - ``int1_settle`` with steps from y1 = +-0.2 V, printing
       ``wake_boost``, at four corners.
     - steps run; every step within 0.013 % at four corners on the extracted leaves (CI run of 387b58f); slewing of 430 to 570 ns remains, cause recorded, listed
   * - D4
     - One whole-modulator run costs 964 s of CPU against 180 s; larger
       steps stop with 'timestep too small'.
     - margin
     - Cause found (design notes, Section 2.7): a Newton runaway in the
       PSP model at clock events, which ngspice cannot recover from. Three
       attempts recorded there. A time-point grid of 2 ns for 120 ns after
       each CLK edge, with steps of up to 10 ns elsewhere (Section 2.13).
     - ``make cputime`` at typical and slow_cold; CPU time of one CI run.
     - missed: 820 s at typical and 864 s at slow_cold with the grid, against 1,392 s with the 2 ns limit; the clean-clone CI run of 6142dfc took 27,838 s of CPU and 74 min (README, CPU records), and no run of it stopped
   * - D5
     - SVMA1's flicker noise was 5 to 7 dB above the budget, which counted
       the input pairs only.
     - margin
     - The budget counts every device group of SVMA1; SVMA1 resized
       (design notes, Section 1.5).
     - ``svma1_noise`` at slow_hot with its own rows; ``tests/test_budget.py``
       against the bench.
     - fixed at slow_hot: -96.2 dBFS thermal and -96.3 dBFS flicker on the extracted SVMA1; flicker budget within 0.9 dB of the bench, thermal budget 1.2 dB optimistic (a listed miss in ``tests/test_budget.py``); thermal -95.1 dBFS at fast_hot, not a row

5. Review of the drawn first integrator, the model and the decimator (E1 to E11)
================================================================================

The landing with the drawn first integrator, the model and the decimator was
read block by block, its extraction was compared net by net, the noise and
spectrum arithmetic was redone from the model's own run, and the decimator
was run against an independent sinc3 reference. The cases found are listed
below. Status figures name their runs.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 22 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - E1
     - The class-AB section does not boost. With the outputs held and vid
       swept to +-0.3 V at typical, SVMA1's output current peaks at 3.1 uA
       against a 4 to 4.5 uA tail, because the PMOS output composite falls
       into triode under its fixed cascode gate.
     - blocks
     - Cascode gates biased so that the output composites stay saturated at
       the peak current, then kz swept in SVMA1 and SVMA2.
     - A DC peak-current bench of each SVMA at every corner against
       I_max = (1 + kz/2) kb I_tail, and the wake-up recovery in
       ``int1_settle``.
     - fixed at kz = 1, aim missed: eight-unit cascode-gate stacks, mirror
       units doubled, cascodes as wide as MG and a load across SVMA1's
       outputs; ``svma1_peak`` reads 1.43 to 1.49 times the tail and
       ``svma2_peak`` 1.47 to 1.48 over the four corners (0.57 to 0.63 and
       0.65 to 0.71 on 015ffb2), against 1.5 from eq. 3.48, and both are
       rows at 1.3; the wake-up recovery at typical is 370 ns (462 ns
       before). A larger kz was swept and left a slow settling component,
       so the aim of 3 stands in ``signoff/pending`` (design notes,
       Section 1.9). Figures from ``signoff sim`` on 3ff0c06, extracted
       SVMA1.
   * - E2
     - The PMOS pair's source ``tp`` floats while SVMA1 is off and leaks to
       0.012 V during a long reset. At slow_hot and 1.32 V the first P2 after
       reset settles to 0.0723 % against 0.05 %.
     - row
     - ``tp`` held near its on-state level while SVMA1 is off.
     - ``int1_settle`` at slow_hot and 1.32 V, kept as a row.
     - fixed: a 0.3 um by 30 um PMOS gated by ON feeds 0.2 to 0.4 uA into
       ``tp`` while SVMA1 is off; the row ``int1_settling_high_supply``
       reads 0.0150 % (``signoff sim`` on 3ff0c06, extracted SVMA1) (design
       notes, Section 1.10)
   * - E3
     - The drawn first integrator is not symmetric: VGP carries 349.2 fF
       and VGN 307.2 fF, the inputs couple to ``tp`` unequally, the mirror
       gates differ by 43 to 45 %, and INN couples 10.9 fF to the P1 clock.
     - margin
     - Both halves routed as mirror images, with shields and no clock beside
       an input.
     - A script that reads the extraction and prints each differential
       pair's capacitance and each cross-coupling, held to a few per cent.
     - fixed; redrawn with the halves as mirror images, and ``make
       symmetry`` on 3ff0c06, with the repaired SVMA1, meets every aim
       (virtual grounds 0.1 %, inputs to ``tp`` 0.3 %, mirror gates 0.4 and
       0.3 %, largest coupling between the sampling nodes 0.82 fF, largest
       from a clock to an input or virtual ground 0.39 fF); the record is
       in the datasheet, Section 9
   * - E4
     - One CI run costs 25,600 to 27,800 s of CPU, about 3.7 hours on a
       2-core machine against the 2 hours of a landing.
     - blocks
     - A plain clock generator with fast edges and few devices, then the
       tolerances and step limits relaxed with the bitstream means unchanged.
     - ``make cputime`` at four corners and the CPU time of one clean-clone
       CI run.
     - missed: ``make cputime`` on a clean clone of 73e310b read 395 to 449 s
       a run against the aim of 180 s (346 to 388 s with ``trtol=3`` on
       0213e61, 1,392 s with the 2 ns limit on the earlier machine); the
       clean-clone CI run of f310196, whose deck is that of 73e310b, took
       15,947 s of CPU and 45 minutes on 8 otherwise idle cores (17,178 s
       and 97 minutes for 73e310b on shared cores), against the limit of
       12,000 s, which stands in
       ``signoff/pending`` (README, Section 4; design notes, Section 2.15);
       the clean-clone CI run of 83be621, after the class-AB repair, took
       16,622 s with the machine otherwise idle, and that of 18bda4b, after
       the loop-margin repair, 14,861 s, and ``make cputime`` on 6bde90d
       read 345 to 406 s a run
   * - E5
     - The clock generator's bench stops with 'timestep too small' at ss MOS
       with bcs passives.
     - margin
     - The bench gets ``reltol=1e-3 trtol=3`` with a 10 ns limit, after
       the 100 ns limit stopped it in 4 of 72 runs outside the grid; it
       keeps ``trtol=3`` where the whole-modulator deck went to ``trtol=1``,
       which stopped 2 of the 72 in EN's edges (design notes, Section
       2.16).
     - The crossing rerun, and a sweep of the bench over six corners, nine
       supplies and three temperatures (72 runs).
     - fixed: every crossing of ``make crossings`` on a clean clone of
       0bda349 completed (doc/crossings.rst), and so did all 72 runs of the
       sweep
   * - E6
     - The flow's constraint gave ``din`` 781 ns as both its least and its
       largest input delay, as if the bitstream changed soon after the rising
       edge, while DOUT changes a few to some tens of ns after the falling
       edge. The datasheet gave neither the latency nor the alias
       attenuation, nor the rule for releasing ``rst_n``.
     - margin
     - ``din`` is constrained from half a period to half a period plus 100 ns
       after the rising edge. Datasheet Section 8 gives the latency (3 clocks
       of pipeline, 46.5 clocks of group delay, first ``dvalid`` at the 32nd
       edge), the alias attenuation by analysis (51.3 dB at 7 kHz, 57.9 dB at
       9 kHz) and the synchronous release of ``rst_n``. The reset test's
       comment on ``din`` before EN is corrected.
     - ``signoff sim signoff/modulator.toml decimator_flow --corner typical``.
     - fixed; that run read a worst setup slack of 1,849.7 ns (slow, on
       ``din``), a worst hold slack of 0.125 ns (fast) and no routing
       violation; the first ``dvalid`` at the 32nd edge was checked in a
       scratch Icarus run of the RTL
   * - E7
     - The model took c1 = 5, c2 = 10, its feedback factors and a complete
       reset as constants, its SNDR came from one noise seed (in the review's
       run seeds 1 to 6 at slow_hot spread over 1.1 dB), and its thermal noise integral stopped
       at 1 GHz, where the induced gate noise is still high.
     - margin
     - c1 and c2 from ``ffsum`` and SVMA1's feedback factor from
       ``svma1_noise`` at each corner, in the parameter file. a1, a2, Cp/Ci2
       and the reset are stated as design values or estimates. SNDR and
       SFDR are the lowest of six seeds, with the mean and spread printed.
       The thermal integral runs to 1 THz and fails unless its last decade
       holds less than 2 %. Datasheet Section 7 lists what the model leaves
       out.
     - ``signoff sim signoff/modulator.toml model --corner slow_hot``;
       ``tests/test_model.py``, ``tests/test_characterise.py`` and
       ``tests/test_measure.py``.
     - fixed at slow_hot: SNDR 81.27 dB (mean 81.57, spread 0.79), SFDR
       91.85 dB, c1 = 4.965, c2 = 9.920, feedback factor 0.823, 164 s of CPU;
       the other corners not run yet; the stretch SNDR is missed there; the
       ``svma1_noise_thermal`` row keeps the 1 GHz integral (-96.11 dBFS,
       -95.03 dBFS to 1 THz in a ``signoff sim`` run at slow_hot)
   * - E8
     - Comments stated wrong figures: Ci1 clearing within 0.4 us at the slow
       corner, SVMA2 at SVMA1's densities, a PMOS to NMOS flicker ratio of
       2.7 beside areas in 2.33, a shared centroid for xmb and xmf, and 66
       failed checks for the decimator fault.
     - margin
     - Comments corrected in ``int1_sc``, ``svma1``, ``svma2`` and the layout
       script, and in Section 3 of this table.
     - A transient of SVMA1 and ``int1_sc`` with RST on, outside the
       benches; the ``decimator`` bench on a copy with the fault's patch.
     - fixed; the reset's time constant read about 1.6 us at slow_cold and
       0.45 us at slow_hot, and the fault's bench printed 56 failed checks
   * - E9
     - A wrong decision passes every row. With looser simulator settings and
       no grid, the decided StrongARM flipped between strobes, DOUT followed,
       and the DC rows still passed, since the loop corrects a wrong bit as
       it corrects quantization error.
     - row
     - Every whole-modulator run saves the strobe, P1 and the sum, and its
       post script fails it, naming the cycle, for a DOUT change outside
       10 ns after a strobe, a first P1 at another CLK edge than the first
       after EN, or a bit against the sign of a sum beyond 15 mV (design
       notes, Section 2.15).
     - ``tests/test_decisions.py`` on the records of tests/cases (clean, a
       stray transition, a late start, a wrong sign, a truncated file) and
       the agreement tests; the rows ``dc_stray_transitions``,
       ``dc_start_faults``, ``dc_wrong_bits`` and the ``agreement_`` rows
       at zero in every whole-modulator run of CI.
     - fixed: the decision check read zero in every whole-modulator and
       agreement run of the clean-clone CI runs of 0213e61 and 73e310b, in
       the 23 reference runs compared with each and in the 20 runs of the
       stop test; ``tests/test_decisions.py`` passed in both CI runs
   * - E10
     - The run time had not moved with the new clock generator, the grid
       could not simply go (slow_cold stopped at +-0.8 FS without it), and
       ``clkgen.spice`` cited a design note that did not exist.
     - blocks
     - A time-point grid confined to 8 ns before and 40 ns after each CLK
       edge, ``reltol=1e-3`` and ``trtol=1`` on it, and a 100 ns limit,
       chosen from nine recorded attempts; the note written (design notes,
       Section 2.15).
     - The means and decisions of the 23 whole-modulator runs of CI against
       the reference setting, a stop test (``make stoptest``) over the four
       corners and five inputs, ``make cputime`` at four corners and the
       clean-clone CI time.
     - fixed for the decisions, missed for the run time: with ``trtol=3``
       one mismatch sample parted from the reference at a decision 5.7 mV
       from zero, so the deck went to ``trtol=1`` (setting 9), whose 23 CI
       runs of 73e310b meet the criterion against a reference rerun (20 with
       every bit equal, two parted within 1 mV of zero, one within one step
       of the mean) and whose stop test of 20 runs and 6,100 cycles
       completed with no stop and no fault; the CPU aims and the limit of
       12,000 s are missed (E4). The note is written (design notes,
       Section 2.15).
   * - E11
     - The loop bench read SVMA1's margin 10 deg high; 43.1 deg at fast_hot.
     - row
     - Two-injection bench, real load; 2.8 pF across SVMA1's outputs.
     - ``svma1_loop``, ``svma2_loop``, crossings.
     - fixed: at least 45.8 deg, CI run of 18bda4b (design notes, Section 1.13).
