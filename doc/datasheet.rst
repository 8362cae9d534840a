.. ------------------------------------------------------------------------------
.. datasheet.rst
.. lilac-delta modulator and decimator, datasheet
.. ------------------------------------------------------------------------------

====================================================================
lilac-delta: second-order delta-sigma modulator with sinc3 decimator
====================================================================

1. Description
==============

lilac-delta is a second-order, single-bit switched-capacitor delta-sigma
modulator for a wearable ECG and bio-impedance front end on IHP SG13G2. It
runs from one 1.2 V supply (1.08 to 1.32 V, -20 to 85 C), is clocked at
256 kHz with an oversampling ratio of 128, and converts a 1 kHz band. Both
integrators use a switched variable-mirror amplifier (SVMA), a class-AB
single-stage op-amp with dynamic-ratio mirrors that is switched off while its
integrator samples, so no series switch sits at an amplifier output. The
feedforward sum is a passive capacitor network at a StrongARM comparator with
an SR latch. A sinc3 decimator by 32 in SystemVerilog turns the bitstream
into 16-bit words at 8 kHz. There is no trim.

The analog part is hand-written SPICE on ``sg13_lv_nmos``, ``sg13_lv_pmos``
and ``cap_cmim``. The first integrator (SVMA1 with its switches and a
common-centroid array of 1 pF units) is drawn with ``klayout.db`` and
simulated from its extraction. Every other block is simulated from its
schematic with estimated wire loads.

2. Ports
========

The modulator (subcircuit ``modulator``) has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 52

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V (1.08 to 1.32 V), 0 V
     - single supply of the modulator
   * - INP, INN
     - analog in
     - 0.5 V +- 0.3 V
     - differential input, full scale +-0.6 V
   * - VREFP, VREFN
     - analog in
     - 0.8 V, 0.2 V
     - DAC references, VREFP - VREFN equals full scale
   * - VCM
     - analog in
     - 0.5 V
     - common mode of the integrators and the sum
   * - IBIAS
     - analog in
     - 1 uA into the pin
     - bias reference
   * - CLK
     - digital in
     - 256 kHz, 50 % duty
     - master clock
   * - EN
     - digital in
     - high to run
     - low resets the integrators, turns both SVMAs off and presets the bit to 1
   * - DOUT
     - digital out
     - CMOS
     - bitstream, 1 is positive, valid from the rising CLK edge after the decision

The decimator (module ``sinc3_decimator``) has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 256 kHz, the modulator's CLK
   * - rst_n
     - in
     - reset, active low, clears every register (released as Section 8 gives)
   * - din
     - in
     - bitstream (1 is +1, 0 is -1)
   * - dout[15:0]
     - out
     - two's complement word, +32767 for a constant 1 (saturated), -32768 for a constant 0
   * - dvalid
     - out
     - one clk pulse every 32 clocks (8 kHz) when dout changes

3. Normal operation
===================

Each CLK cycle has two non-overlapping phases. In P1, SVMA1 is off with its
outputs at VCM while Cs1 samples the input, SVMA2 integrates y1, and the
comparator fires at the end of the phase. In P2, SVMA1 integrates the input
minus the DAC level, SVMA2 is off while Cs2 samples y1, and the latched bit
drives the DAC. The loop is

    y1(n) = y1(n-1) + a1 (u(n) - v(n)),  y2(n) = y2(n-1) + a2 y1(n-1),
    v(n) = sgn(c0 u(n) + c1 y1(n-1) + c2 y2(n)),

with a1 = 0.2, a2 = 0.5 and c0 : c1 : c2 = 1 : 5 : 10, so the noise
transfer function is (1 - z^-1)^2 and the signal transfer function is one.

After the supply and IBIAS are up, EN must be held low while CLK runs, for at
least four CLK cycles, so that the integrating capacitors are cleared. At
slow_cold one half-cycle of reset leaves about a third of the previous
output on Ci1 (design notes, Section 2.14). The first comparator strobe after
EN rises is masked, so the first two DOUT samples after EN rises show the
latch preset (1) and the loop never starts from an exact tie. DOUT carries
each decision from the rising CLK edge after it.

The decimator takes DOUT on the same clock. Its output word is valid with
``dvalid``, once every 32 clocks, and after reset the first three words are
the filter's start-up. The droop at 1 kHz is 0.67 dB, and the host does the
final filtering.

4. Electrical characteristics
=============================

The figures below come from the sign-off run named at the head of each
table, which simulates every row at the four corners of the specification
(typical, 1.2 V, 27 C; slow, 1.08 V, -20 C and 85 C; fast, 1.32 V, 85 C)
and the mismatch rows over 16 fixed-seed samples at typical. The netlist
column says whether the row ran on the extracted first integrator or on
schematics. The model rows run the real-number model with the parameters
that its own bench characterised at the same corner from the same netlists.

.. include:: results.rst

The class-AB transfer of SVMA1 with its outputs held at VCM is shown below
(``svma1_peak`` at typical, extracted SVMA1, ``signoff sim`` on 3ff0c06 and
on 015ffb2 before the repair, drawn by ``doc/class_ab_plot.py``). Each half
of the curve is divided by the tail that feeds its mirror. At every corner
the peak comes within 5 % of eq. 3.48 of 'Low-power high-resolution CMOS
switched-capacitor delta-sigma ADCs' (Section 3.3), 1.5 times the tail for
kz = kb = 1 (rows ``svma1_class_ab`` and ``svma2_class_ab`` above). Note that
``int1_settle`` reads the amplifier's current at its output pins, so its
wake-up peak leaves out the current into the two 1.41 pF capacitors across
SVMA1's outputs.

.. image:: svma1_class_ab.png

5. Offsets
==========

There is no trim, so every offset is untrimmed. SVMA1's input offset appears
at the modulator input, since the integrator has no offset cancellation, and
the whole-modulator rows above include it. The comparator's offset is shaped
by the loop. The ``svma1_offset`` and ``comparator_offset`` rows of
Section 4 give the mean plus and minus three sigma over the 16 mismatch
samples of the sign-off run, and are reported without a limit. In that run
SVMA1's input offset spans -0.80 to +0.82 mV, inside the 3 mV of the DC
budget, and the comparator's -8.90 to +8.65 mV at its input.

6. Supply current
=================

The supply current is read from the whole-modulator transient, averaged over
the 64 measured cycles, with IBIAS drawn from the measured supply. The
specification's limit (25 uA at typical, 1.2 V and 27 C, decimator excluded)
is held at 0 FS, where the sign-off run of Section 4 read 16.06 uA.
Before the class-AB repair of the SVMAs it read 15.5 uA (CI run of 73e310b).
The repair keeps the tails and adds the trickle that holds SVMA1's PMOS
source while it is off, 0.2 to 0.4 uA during the off half-cycle and the
reset. The tails were not lowered: at 0.75 and 0.6 of their present current
the first integrator misses its settling limit at slow_cold (design notes,
Section 1.9), so the aim of about 10 uA is not reached and stands in
``signoff/pending``.

7. Model
========

The real-number model (``model/modulator.sv``, run in Icarus Verilog) takes
at each corner SVMA1's and SVMA2's open-loop gain against their differential
output, SVMA1's offset, the first integrator's settling error as a table over
step and starting y1, the noise, and the comparator's offset and hysteresis.
The noise is a ``.noise`` estimate of SVMA1 in its P2 configuration plus the
kT/C of Cs1 and Cs2, because ngspice has no periodic noise analysis, and it
enters the model from seeded generators. The thermal part is integrated to
1 THz, since the induced gate noise of the PSP models keeps the output density
up for decades above the loop's bandwidth. The decade below 1 THz must hold
less than 2 % of the integral, or the characterisation fails. The
``svma1_noise_thermal`` row keeps the 1 GHz integral on which the budget's
target was set, and is met only on it. A ``signoff sim`` run of
``svma1_noise`` at slow_hot read -96.11 dBFS to 1 GHz and -95.03 dBFS to
1 THz (``thermal_wide_dbfs``), the latter the entry of the model. ``model/spectrum.py``
measures SNDR and SFDR by FFT of 65,536 cycles with a coherent tone at 262 Hz
and a Hann window.

The loop coefficients of the model come from the sources below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Coefficient
     - Value
     - Source
   * - c1 and c2 (Cff1 and Cff2 over Cff0)
     - measured at each corner
     - ``ratio_y1`` and ``ratio_y2`` of the ``ffsum`` bench, run by the characterisation
   * - SVMA1's feedback factor in P2
     - measured at each corner
     - mid-band closed-loop gain of the ``svma1_noise`` bench, which holds the
       design's Cs1 and Ci1 and 20 fF of wiring at each virtual ground
   * - a1, a2 (Cs1/Ci1, Cs2/Ci2)
     - 0.2, 0.5
     - design values, not measured
   * - Cp/Ci2 of the second integrator
     - 0.05
     - estimate, not measured
   * - integrator state after EN low
     - zero
     - not measured, because EN is held low for at least four cycles, about
       ten time constants of Ci1's reset at slow_cold (1.6 us in a transient
       of the schematics of SVMA1 and int1_sc alone, outside the benches)

The ``model`` bench runs the tone with six fixed noise seeds (1 to 6) from
one compiled model. Its ``sndr_db`` and ``sfdr_db`` are the lowest of the six,
and it prints the mean and the spread (highest minus lowest) of each beside
them. In a ``signoff sim`` run of the ``model`` bench at slow_hot on the tree
of this revision, the SNDR of the six seeds read 81.27 to 82.06 dB (mean
81.57 dB) and the SFDR 91.85 to 94.12 dB, with c1 = 4.965, c2 = 9.920 and a
feedback factor of 0.823. That run took 164 s of CPU.

The model leaves out the following, so its figures do not cover them:

- noise of the references VREFP and VREFN and of VCM,
- charge injection and clock feedthrough of the switches,
- the differences of the loop coefficients that Section 11 finds in the
  transistors' loop (a lower a1, a larger leak of the first integrator and a
  constant update), since the parameter file has no entry for them.

The spectrum below is that of a -6 dBFS tone with the parameters of slow_hot,
drawn by ``doc/plots.py`` from the parameter file of ``make sweep``.

.. image:: model_spectrum.png

The SNDR against tone level is given below, from ``make sweep`` at slow_hot
(``model/sweep.py``). The loop overloads above about -3 dBFS.

.. include:: sndr_sweep.rst

.. image:: sndr_sweep.png

The gain curves that the model used in the same run are shown below.

.. image:: svma_gain.png

At typical the model and the transistors are compared by the ``agreement``
bench, which runs both from the same reset and EN release at -0.5, 0 and
+0.5 FS and prints the largest difference of the bitstream means and the
first bit at which each pair of bitstreams differs. In the sign-off run of
Section 4 the means differ by 0, 0.0019 and 0.0019 FS at -0.5, 0 and
+0.5 FS, against 0.01 FS, and the bitstreams first differ at bits 41, 9 and
34 of 80. The model's bits are compared as DOUT is sampled, one CLK edge
after each decision.

8. Decimator
============

The decimator is a sinc3 by 32 with 17-bit integrators that wrap and combs
that undo the wrap. Only +32768 lies outside 16 bits, and it is saturated to
+32767. Its self-checking bench compares it with a plain 94-tap filter in
Icarus, feeds random, sine and constant bitstreams, and measures the droop at
1 kHz from its own impulse response. Its reset test checks every output bit
for X and Z from reset on. The kit's stock OpenROAD flow places and routes it
(1,052 cells after synthesis, 16,558 um2 at 38 % utilisation, in a
``signoff sim`` run of ``decimator_flow`` at typical), and it is timed at the
slow and fast corners with a 5 % derate. Its rows are in Section 4. In the
sign-off run, with the input timing of ``din`` given below, the worst setup
slack is 1,850 ns and the worst hold slack 0.125 ns, at the fast corner.

The modulator's DOUT changes a few to some tens of nanoseconds after the
falling CLK edge, when the comparator strobes at the end of P1, and holds
until the next falling edge. The flow's constraint therefore gives ``din`` an
input delay after the rising edge of half a period (1,953 ns) at least and
100 ns more at most. With that constraint a ``signoff sim`` run of
``decimator_flow`` at typical read a worst setup slack of 1,849.7 ns (slow
corner, on ``din``) and a worst hold slack of 0.125 ns (fast corner, between
registers).

``rst_n`` may be asserted at any time but must be released synchronously to
``clk``, since its release is timed against the rising edge with an input
delay of a fifth of a period. The decimator's latency is given below. The
alias attenuation is by analysis, from the response of a sinc3 by 32 at
256 kHz, relative to DC.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Quantity
     - Value
     - Unit
   * - Pipeline, ``din`` to the integrator sampled by the combs
     - 3
     - clocks
   * - Group delay of the filter
     - 46.5
     - clocks
   * - First ``dvalid`` after ``rst_n`` is released
     - 32nd rising edge
     - clk
   * - Attenuation of 7 kHz, which aliases to 1 kHz
     - 51.3
     - dB
   * - Attenuation of 9 kHz, which aliases to 1 kHz
     - 57.9
     - dB

9. Layout of the first integrator
=================================

The first integrator is drawn by ``layout/int1.py`` and shown below
(``make plot``). The common-centroid array of ``int1_sc``, 48 units of 1 pF
with a dummy ring, lies at the top, its switch strip below it and SVMA1 at
the foot. The two halves are mirror images about the array's vertical axis,
the negative side on the left: every device, stub, track, trunk and spine
has its image on the other side with the nets exchanged. SVMA1's input pairs
and mirrors are interdigitated with end dummies in orders that are their own
mirror images, and its single bias and CMFB devices sit in rows of their own
on the axis. SVMA1's two load capacitors, across its outputs with their
plates swapped, are a mirrored pair beside its CMFB capacitors. Where the
tracks of a pair must cross between the halves, they
exchange levels at the axis, with a grounded shield between them elsewhere.
In the strip, the clocks of NMOS gates lie at the foot of the track band and
those of PMOS gates at its head, so that no clock track runs beside an input
or a virtual ground. The cell measures 273.8 um by 428.2 um. It passes the
kit's DRC with no error and LVS in ``signoff/int1.toml``, and its extracted
netlist is simulated at every corner.

.. image:: int1_layout.png

The balance of the drawn cell is checked outside CI by ``make symmetry``,
which extracts ``int1`` and compares each pair of mirror nets in Magic's
netlist. The record below lists the aims with their outcome, the pairs, every
coupling between the halves above 0.1 fF and every coupling from a clock or
DAC control to an input or virtual ground. Every aim is met.

.. include:: symmetry.rst

10. Verification
================

Four planted faults, each a patch applied to a copy, are rerun by the
sign-off and must be caught. They are listed below. Since the class-AB
repair the model no longer misses a row with the tails at half their
current (SNDR 79.2 dB at slow_hot, ``signoff sim`` of the ``model`` bench on
a patched copy of 3ff0c06), so the half-current slip is held by the settling
row and the third-current slip by the model.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Fault
     - Slip
     - Caught by
   * - ``bias_diode_width``
     - bias reference diode three times too wide
     - ``model_sndr`` (61.2 dB at slow_cold)
   * - ``bias_diode_double``
     - bias reference diode twice too wide
     - ``int1_settling``
   * - ``ci1_unit_slip``
     - a Ci1 unit moved out of the common-centroid order in the layout
     - LVS of ``int1``
   * - ``decimator_comb_width``
     - last comb of the decimator one bit too narrow
     - ``decimator_bench``

The crossings of the operating ranges outside CI are recorded in
``doc/crossings.rst`` with their misses. The design failures met and their
fixes are in ``doc/design_notes.rst``, and the review findings in
``doc/design_review.rst``.

11. Loop coefficients against the model
=======================================

The ``modulator_sine`` bench (``benches/modulator_sine.sp``) runs the whole
modulator with the supply ramp, EN release, source resistances and step
control of ``modulator_dc`` for 900 CLK cycles, with a -3 dBFS tone at
812.5 Hz (bin 13 of a 4096-cycle record, so no input sample repeats). It
records the input, y1, y2, DOUT, P1 and P2. ``benches/loopfit.py`` reads the
input and y2 5 ns before each fall of P1, and y1 and DOUT 5 ns before the
fall of the P2 that follows, each while its own SVMA is still on. Over 890
cycles, the first 8 after EN left out, it fits each integrator's update by
least squares to the terms

    y1(n) - y1(n-1) = a1u u(n) - a1v v(n) + l1 y1(n-1) + k1 y1(n-1)^3 + c1,

    y2(n) - y2(n-1) = a2 y1(n-1) + d2 v(n-1) + l2 y2(n-1) + k2 y2(n-1)^3 + c2,

where v is +0.6 V for a 1 on DOUT and -0.6 V for a 0, and v(n-1) is the bit
held while SVMA2 integrates. The alignment is checked on the record itself.
The fit is repeated with the bit (first integrator) or y1 (second) moved by
one cycle either way, and the script fails unless every moved fit leaves at
least twice the residue. In the runs below a moved fit left 58 to 61 mV rms
(first integrator) and 23 mV rms (second). A negative a1 or a2, which a
swapped sign gives, also fails.

The model's column is the same fit of the model's own update, evaluated
without noise on the transistors' sampled states, so both columns describe the
same cycles. The update is that of ``model/modulator.sv`` with the parameter
file (``params.json``) that the ``model`` bench writes at the same corner.
a1 and a2 are the design values A1 = 0.2 and A2 = 0.5 of ``modulator.sv``,
not measured, reduced by the finite gain of ``svma1_gain`` and ``svma2_gain``
with the parasitic share from ``svma1_beta`` (first integrator) and the
constant P2 = 0.05 (second). The leak and the cubic term come from the same
gain curves, the constant from ``svma1_offset_v``, and the ``settling`` table
adds its slope to a1, its rows from a non-zero y1 to the leak and its value at
zero step to the constant. The third column leaves that table out. The
one-step error is the rms difference between the transistors' update and the
model's on the same state. The figures after +- are the fit's standard
errors, taken from its residue.

The fit was run before and after the class-AB repair of the SVMAs and the
symmetric redraw of the first integrator. Before, the three commands of
``make loopfit`` were run one after the other by hand, not with the make
target itself: ``signoff sim loopfit/loopfit.toml modulator_sine --corner
CORNER --samples 0 -j 1``, ``signoff sim signoff/modulator.toml model
--corner CORNER --samples 0 -j 1`` and ``python3 benches/loopfit.py
compare``, at slow_hot and at typical, with the sine runs on the tree of
commit 4e73f3a (3,480 and 3,643 s of transient analysis, side by side on one
thread each). After, ``make loopfit CORNER=slow_hot`` and ``make loopfit
CORNER=typical`` ran on the tree of commit 24b72da, side by side and beside
a clean-clone CI run, so their sine runs took 5,085 and 5,271 s.
``make loopfit-doc`` wrote the tables, those after the repair first
(``doc/loopfit.rst``), then those before it (``doc/loopfit_before.rst``,
written by the same script from the earlier runs).

.. include:: loopfit.rst

.. include:: loopfit_before.rst

Before the repair, a1 read from the input and from the DAC agreed within
5e-6 at both corners, and a2 lay within 0.06 % of 0.5, but the first
integrator differed from the model in three ways. Its a1 was 0.35 %
(slow_hot) and 0.39 % (typical) below the model's, its leak was ten and
thirteen times the model's (-1.93e-3 and -2.03e-3 against -0.20e-3 and
-0.15e-3), and its update held a constant of 31 and 38 uV, against less than
1 uV in the model. The model's one-step error was 293 and 331 uV rms, and
with the transistors' linear terms in its place it fell to 9.1 and 5.6 uV,
so these three differences made up the error.

After the repair the first integrator's a1 is 0.20018 and 0.20013 from the
input (0.20017 and 0.20010 from the DAC), 0.09 % and 0.07 % above the
model's, whose a1 rose to 0.19999 and 0.19998 with the higher gain of the
repaired SVMA1. The constant fell to 0.8 and 0.3 uV, and the leak is -2.44e-3 and -2.32e-3 against the model's
+0.03e-3 and -0.02e-3. The fit's residue rose from 8.3 and 5.2 uV rms to 37
and 18 uV rms, and at slow_hot a cubic term of 0.014 +- 0.002 V^-2 appears
(-0.0035 +- 0.0008 V^-2 at typical); the model's one-step error is 256 and
232 uV rms, 39 and 19 uV with the transistors' linear terms. a2 is 0.50082
and 0.50093 and the second integrator's leak fell from -6.8e-4 and -3.7e-4 to
-0.8e-4 and +0.07e-4. The cause of the larger residue and of the leak, and
the model rerun with the fitted terms, were not examined, so their effect on
its SNDR is not known.
