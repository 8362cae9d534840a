.. ------------------------------------------------------------------------------
.. design_notes.rst
.. Design failures met on the first cut, with cause and fix
.. ------------------------------------------------------------------------------

=============================
lilac-delta: design notes
=============================

1. Blocks
=========

Notes 1.1, 1.2 and 2.3 were met while the first cuts of those blocks and
benches were written. Their runs were not kept, so their figures are as
recorded then and no run of this revision repeats them.

1.1 CMFB drive with the wrong sign
----------------------------------

A first CMFB that drove the NMOS tail gate straight from the sensed output
common mode latched with both outputs at a rail. The NMOS pair's current
reaches the outputs through the PMOS mirrors as source current, so raising
the tail current raises the outputs and the loop is positive. One inversion
(``xmf`` with its source switch and the diode ``xmd``) now sits between the
sense node and the tail.

1.2 Systematic comparator offset from unequal loads
---------------------------------------------------

The StrongARM latch nodes carry only a few femtofarads, and a first cut that
loaded them with unequal gates showed about 10 mV of offset without mismatch
in ``comparator_offset``. Both latch nodes now drive equal inverters.

1.3 Incomplete reset of the first integrator at slow_hot
--------------------------------------------------------

``int1_settle`` at slow_hot printed end values of -0.11 V for the -1.2 V
step in place of -0.24 V. The bench resets the integrator for 0.43 us before
each step, and at slow_hot neither the reset gates of the virtual grounds
(0.5/1 um) nor the output reset gates of SVMA1 settle in that time, so each
step started from what the previous one left. The virtual-ground reset gates
were widened to 2/4 um with two fingers. The output reset gates were left at
0.5/1 um, so a residue of up to 0.08 V remains in the bench. The settling
error is still taken against the tenfold reference from the same start, and
the modulator holds EN low for many cycles.

1.4 SVMA1 input devices sized apart from the budget
---------------------------------------------------

The first SVMA1 used 16/2 um NMOS and 24/1 um PMOS inputs, set by offset
alone. The error budget's table, which balances thermal and flicker noise
against the input capacitance, gives 40/2 um and 62/2 um, and the cell now
uses those. The larger inputs lower beta. With them, ``svma1_loop`` reads
2.61 MHz and 77.4 deg and ``int1_settle`` reads 0.020 % at slow_hot
(``signoff sim`` of both benches at four corners, after the bench fix of
Section 2.5).

1.5 SVMA1 flicker noise above its budget
----------------------------------------

The ``.noise`` bench of SVMA1 in its P2 configuration (``svma1_noise``) read
-91.4 dBFS of flicker noise at the modulator input at slow_hot with the
first sizes, against the budget's -96 dBFS. The budget had counted the
input pairs alone, while the bench put 28 % of the flicker noise there, 41 %
in the mirror diodes, 22 % in the output composites and 9 % in the
cascodes. The budget now counts every device group, and the devices were
enlarged: input pairs to 80/2 um (NMOS) and 186/2 um (PMOS), the PMOS mirror
unit from 2/1.5 um to 4/3 um and the NMOS unit from 1/3 um to 1.4/4.2 um, at
the width-to-length ratios of the bias block's units. The bench then reads
-96.2 dBFS (thermal) and -96.4 dBFS (flicker) at slow_hot. The larger input
pairs load the tail nodes inside the common-mode loop, and its phase margin
fell from 73 to 58 deg at slow_hot.

1.6 Common-mode margin after the input resize
---------------------------------------------

The larger input pairs of Section 1.5 took the common-mode phase margin of
``svma1_loop`` from 73 deg to between 52 and 58 deg over the corners, and to
46.8 deg at fast_hot and -20 C. The CMFB reference diode ``xmb`` and its
matched drive ``xmf`` were changed from 6/1 um to 1/3 um, which puts them in
strong inversion and lowers the gain of the common-mode loop. The bench then
reads 68.6 to 71.1 deg over the four corners.

1.7 Slewing after wake-up is set by the input pairs
---------------------------------------------------

``int1_settle`` now also steps from y1 = +-0.2 V. On the -1.2 V step from
+0.2 V the virtual grounds open 0.45 V apart and take 462 ns at typical to
come back within 20 mV, with a peak differential output current of 2.6 uA,
below the 4 uA tail. The PMOS pair's source and bulk node falls to about
0.24 V while SVMA1 is off and must follow the virtual grounds back up at
wake-up, so about 1 uA of the PMOS tail charges its 4 pF instead of reaching
the pair, and the CMFB trims the NMOS tail to match. The mirrors then deliver
about 1.0 (NMOS) and 0.75 (PMOS) of their input, because the output
composites sit near triode under the cascode bias. A larger kz was tried at
slow_hot (1.67, 2, 3 and 7): every ratio that slewed clearly faster either
took the differential margin below 56 deg (below 45 deg from kz = 3 at
fast_hot) or the thermal noise entry above its -96 dBFS target, since it
lowers the pole of the mirror diodes and widens the noise bandwidth. kz stays
at 1. Every step still settles within 0.006 % (``int1_settle`` at four
corners), so the slewing costs no row. Holding or precharging the PMOS pair's
source while SVMA1 is off would remove the cause, and is made in Section 1.10.

1.8 Incomplete reset in the settling bench after the resize
-----------------------------------------------------------

After the input resize the virtual grounds carry more capacitance, and the
bench's 430 ns reset left about 40 % of Ci1's charge at slow_hot (the -1.2 V
step ended at -0.146 V instead of -0.24 V). The reset of each frame now
overlaps P1, which leaves about 1 % at slow_hot. Both copies of the bench
carry the same residue, so the error figure is not affected.

1.9 Class-AB section without boost
-----------------------------------

With the outputs held at VCM and vid swept to +-0.3 V (``svma1_peak`` on the
extracted SVMA1 of 015ffb2), the output current peaked at 0.57 to 0.63 times
the tail that feeds its mirror over the four corners, against 1.5 from
eq. 3.48 of 'Low-power high-resolution CMOS switched-capacitor delta-sigma
ADCs' (Section 3.3) for kz = kb = 1. SVMA2 read 0.65 to 0.71. The output
composite (ML on MG) had about 0.11 V across it at rest and fell into triode
under the fixed cascode gate as its current rose, and at the peak current
its narrow units ran in strong inversion, where their saturation voltage
grows with the current.

Three changes restore the boost in both amplifiers. The cascode-gate stacks
of the bias block hold eight mirror units in series instead of five, so that
the composite has 0.23 to 0.31 V across it at rest (typical and slow_cold,
schematic). Every mirror device
has twice its unit count, which keeps the composite in moderate inversion at
the peak. The cascodes are as wide as MG rather than MG/2, so that their own
gate-source voltage rises little at the peak. SVMA1 now reads 1.43 to 1.49
and SVMA2 1.47 to 1.48 (datasheet, Section 4), within 5 % of eq. 3.48 for
their kz and kb.

The wider mirrors raise the amplifier's differential gain at rest, which
widened the noise bandwidth and lowered the margin: on the schematics, with
copies of the benches that were not kept, the thermal entry went from
-96.1 to -95.4 dBFS and the phase margin at fast_hot from 61.8 to 56.2 deg
with stacks of seven units alone. SVMA1 therefore gets 1.9 pF across its outputs, as
much differential load as 3.75 pF a side, which brought the thermal entry to
-97.6 dBFS and the margin to 54.5 to 59.1 deg on the schematic. A first cut
with 3.75 pF from each output to VSS gave the same figures, but the
whole-modulator run at slow_cold stopped with 'timestep too small' 1.99 us
into the supply ramp on the extracted netlist (it ran on the schematic and
with the capacitors left out of the extraction); with the capacitors across
the outputs it runs. SVMA2 keeps its load, since its margin stays above 71 deg.

A larger kz was swept on the schematic with the same copies of the benches
(kz = 2, 3 and 4, units of one, one and a half, two and three times today's
width, stacks of five to nine units, loads of 0 to 13.5 pF a side). With
SVMA1's long mirror units the peak rose to 1.9 to 2.4 times the tail only
where the units were wide, and there the positive feedback of MZ left a slow
settling component: ``int1_settle`` read 0.032 % at slow_hot with kz = 3
and units of twice the width, against 0.002 % at kz = 1, and 0.086 % at
slow_cold once a 9.6 pF load held the margin at 52 deg. With narrow units
the peak stayed at 0.9 to 1.2 times the tail and the margin fell to 44 deg.
Shorter units took the flicker entry above -96 dBFS. kz therefore stays at 1,
and the aim of three times the tail is missed (``signoff/pending``).

Lowering the tails to spend the boost on power was tried on the schematic
with the repaired mirrors and load: at 0.75 and 0.6 of today's tails ``int1_settle``
read 0.099 % and 0.18 % at slow_cold, against 0.021 % at today's tails.
The slower loop missed on small steps from reset (0.049 % and 0.11 % on
+0.3 V) as well as on the full step from a held y1.
The tails stay as they were. The supply current is in datasheet Section 6.

1.10 PMOS pair's source floating while SVMA1 is off
---------------------------------------------------

While SVMA1 is off its PMOS tail is cut, and ``tp`` (source and well of the
PMOS pair) leaked towards VSS: 0.012 V after a long reset at slow_hot and
1.32 V. The first P2 then spent part of its current recharging about 5 pF
of gate capacitance, and ``int1_settle`` read 0.0723 % at that crossing
against the specification's 0.05 %. A long PMOS (0.3 um by 30 um) from VDD
to ``tp``, gated by ON, now feeds 0.2 to 0.4 uA into the pair while the
amplifier is off and nothing while it is on, which holds ``tp`` within about
0.1 V of its on-state level. The crossing is a row of the modulator
configuration (``int1_settling_high_supply``) and reads 0.0150 % on the
extracted SVMA1 in the CI run of ee48faa.

The same device in SVMA2 left the ``svma2_loop`` bench without an operating
point at slow_cold, and SVMA2 has no settling row, so SVMA2 has none.

1.11 Operating point of SVMA2's loop bench after the mirror change
------------------------------------------------------------------

With the wider mirrors the first operating point of ``svma2_loop`` at
slow_cold settled with both outputs near VDD and the common-mode loop gain
never crossed 0 dB, so the bench printed no margin. Initial guesses for the
mirror gates in the small-signal benches give the on-state point again. With
0.55 V for the PMOS mirror and 0.4 V for the NMOS mirror the same happened
at ss MOS with bcs passives (``make crossings``), and 0.6 V and 0.35 V failed
at slow_cold; 0.5 V and 0.45 V found the on-state point in every run of
``svma1_gain``, ``svma1_loop``, ``svma1_noise`` and ``svma2_loop`` at the
four corners and the five crossings (31 runs, copies of their decks).

1.12 Planted bias faults after the class-AB repair
-------------------------------------------------

With the tails at half their current (``bias_diode_double``) the repaired
amplifiers still slew fast enough for the model: its SNDR read 79.2 dB at
slow_hot, 79.7 dB at typical and 80.8 and 80.9 dB at slow_cold and fast_hot,
so the fault no longer failed ``model_sndr``. It fails ``int1_settling``
(0.78 % at slow_hot). The third-current slip (``bias_diode_width``) takes
the model's SNDR to 61.2 dB and its SFDR to 61.4 dB at slow_cold, so the two
faults swapped rows. Both were run with ``signoff sim`` on patched copies
of 3ff0c06.

1.13 SVMA1's phase margin read high by its loop bench
-----------------------------------------------------

``svma1_loop`` took the return ratio from one voltage source in series with
each input gate and loaded each output with 1 pF to VSS. That voltage ratio
is the return ratio only where the impedance into the gate is far above the
network's, and SVMA1's input pairs (80 um by 2 um NMOS and 186 um by 2 um
PMOS a side) have a gate capacitance that is not small against Ci1 and Cs1.
The bench printed 51.1 to 54.5 deg (CI run of ee48faa). With the return
ratio from a voltage and a current injection, int1_sc as the network and the
next stage on the outputs (``svma1_loop`` of a8156bf, extracted SVMA1 and
int1_sc), SVMA1 read 45.7, 52.9, 51.9 and 43.1 deg at typical, slow_cold,
slow_hot and fast_hot, and 41.1 deg at fast_hot and -20 C, against the 45 deg
of ``svma1_stability``; the voltage ratio alone read about 10 deg more on the
same runs. SVMA2 read 67.1 and 63.2 deg at typical and fast_hot, against
73.0 and 71.7 deg from the old bench.

The loop's non-dominant poles sat too close to its crossover of 1.7 MHz at
fast_hot (which nodes set them was not examined). The load across SVMA1's
outputs was raised, which lowers the crossover. On the schematics, at
fast_hot and -20 C with the new bench, two capacitors of 0.94 pF read
42.9 deg, of 1.41 pF 47.8 deg, of 1.64 pF 49.9 deg and of 1.88 pF 51.8 deg
(copies of the cell, not kept).

*Attempt 1, 1.88 pF* (6b0926c), drawn and extracted: ``svma1_loop`` read
54.3, 61.5, 59.6 and 52.0 deg at typical, slow_cold, slow_hot and fast_hot
and 49.8 to 57.9 deg at the five crossings, and every block row held. In
its clean-clone CI run the whole-modulator run of mismatch sample 4 at
typical stopped with 'timestep too small' at 127.117 us, 23.5 ns after a
rising CLK edge (node ``vcm`` named, as in Section 2.7), and the same deck
rerun by hand stopped at the same point. The planted fault
``bias_diode_width`` no longer failed ``model_sndr``: at slow_cold the held
step of its settling table started from -0.0964 V, short of half its
nominal -0.2 V, so the characterisation refused the record and the row
could not be judged. That CI run took 17,960 s of CPU.

*Attempt 2, 1.64 pF* (df77de9, as much differential load as 6.6 pF a
side). The stopped deck, with its two load capacitors set to 1.64 pF and to
1.41 pF in the extracted netlist, completed, and with the fault the model
read 50.6 dB at slow_cold, so ``bias_diode_width`` failed ``model_sndr``
again (half-current ``bias_diode_double`` read 78.1, 80.9, 72.0 and
81.1 dB at slow_cold, typical, slow_hot and fast_hot, and stays on
``int1_settling``). ``svma1_loop`` read 52.4, 59.7, 57.9 and 50.0 deg at
typical, slow_cold, slow_hot and fast_hot and 47.8 deg at fast_hot and
-20 C (``signoff sim`` before commit). In its clean-clone CI run every
planted fault was caught, but the whole-modulator run with EN toggled at
typical stopped with 'timestep too small' at 173.992 us, 23.4 ns after a
rising CLK edge, the same point of the clock cycle as the stop of attempt 1.
That run took 17,972 s of CPU.

*Attempt 3, 1.41 pF* (18bda4b, 5.6 pF a side), kept. Its clean-clone CI
run ended SIGNOFF PASS for both configurations, every whole-modulator run
completed and all four planted faults were caught (``bias_diode_width`` on
``model_sndr``, ``bias_diode_double`` on ``int1_settling``), in 14,861 s of
CPU. In that run ``svma1_loop`` reads 50.4, 57.8, 56.1 and 48.0 deg at
typical, slow_cold, slow_hot and fast_hot and 45.8 deg at fast_hot and
-20 C (``svma1_stability_cold``, the worst crossing, now a row of its own);
``svma2_loop`` reads 63.2 to 72.6 deg. ``int1_settle`` reads 0.0035,
0.0009, 0.0136 and 0.0055 % (0.0050, 0.0009, 0.0087 and 0.0108 % in the CI
run of ee48faa) and 0.0059 % at slow_hot and 1.32 V (0.0150 %), the drawn
int1 0.0135 %, the thermal noise entry -98.77 dBFS (-97.56 dBFS) and the
flicker entry -97.42 dBFS; the class-AB peak, the gain and the supply
current are those of ee48faa. The int1 cell grew from 422.6 to 428.2 um in
height. Both stops fell at the same point of the clock cycle, about 23.5 ns
after a rising CLK edge; their cause was not examined.

With ffsum on the switched copy of ``svma2_loop`` as well as on the
small-signal copy, the operating point after the charge step was lost at
ss MOS with bcs passives, 1.08 V and -20 C (gmin and source stepping failed,
and the transient fallback found a point 143 mV away). The switched copy of
SVMA2 now carries its wire loads alone; there the charge step read 6.4997 mV
with ffsum and 6.5016 mV without.

2. Benches and simulator
========================

2.1 Series resistance in the supply
-----------------------------------

With a 2 to 10 ohm resistor between the bench supply and VDD, gear
integration stopped at logic edges with 'timestep too small' on the supply
node (``clkgen`` at slow_cold, ``modulator_dc`` at typical). The benches now
drive VDD from the source directly and measure the current with a 0 V source.

2.2 Transient stops after phase edges
-------------------------------------

``modulator_dc`` at typical stopped with 'timestep too small' a few tens of
nanoseconds after a CLK edge, where a delayed phase rises and an SVMA wakes,
and ``clkgen`` at slow_hot stopped once at a CLK edge. The step was cut to
1e-20 s without convergence, and the node named was always the first free
node of the deck (``vcm``, ``clk`` or the supply), so the whole solution
failed at once rather than one node. Each change of tolerance moved the
failure to another cycle, and node shunts (``rshunt``), a larger ``gmin``,
the trapezoidal method, KLU, a longer iteration limit and decoupling on the
references did not remove it. A current tolerance of 100 pA
(``abstol=1e-10``) with a truncation tolerance of 1 (``trtol=1``), which
keeps the steps short where a slow node crosses a logic threshold, has
removed the stops at phase edges. In the first whole sign-off run, 3 of 23
whole-modulator runs still stopped, now exactly at a CLK edge. The
whole-modulator deck therefore limits its steps to 2 ns, and the three decks
that had stopped completed with that limit.

2.3 Operating point of the on-state SVMA
----------------------------------------

The resistors that give the small-signal benches their operating point first
carried the whole output common mode to the virtual grounds, which also
admitted a state with every output at VSS. They now follow the differential
output and at most 30 mV of its common mode.

2.4 Clamp that stalls the operating point
-----------------------------------------

The common-mode clamp of those resistors was first a min/max function. At
slow_cold the operating point of ``svma2_loop`` failed gmin and source
stepping, and the transient operating point that ngspice falls back on put
both outputs at VDD, so no unity-gain frequency was found. A smooth clamp
(30 mV times tanh) converges at every corner.

2.5 Bench copies sharing IBIAS and references
---------------------------------------------

The benches that hold two copies of the first integrator or of an SVMA fed
both bias blocks from one IBIAS source, so each ran at half its current, and
``int1_settle`` shared VCM and the references between its two copies through
one 100 ohm resistor each. The +0.9 V step then read 0.11 to 0.13 % at every
corner, because the normal copy's wake-up kicked the references of the
tenfold copy 110 ns before it was read. The old deck had read 0.04 %, since
its reference value was itself off by 0.2 mV, which a run at a tenfold
tighter tolerance showed. Each copy now has its own IBIAS source and its
own source resistors.

2.6 Bitstream file with repeated times
--------------------------------------

``dcmean.py`` refused the bitstream file of a whole-modulator run at -0.5 FS
because its time column did not rise monotonically. ngspice wrote the file
with 9 significant digits, and steps at logic edges near 300 us are finer
than that resolves, so neighbouring rows printed the same time. The deck now
sets ``numdgt=15`` before ``wrdata``, and the monotonic check of
``read_wrdata`` is kept.

2.7 Cost and stops of the whole-modulator transient
---------------------------------------------------

One ``modulator_dc`` run took 964 s of CPU at typical (README, CPU
records), against an aim of 180 s. Three causes were separated with runs of
the ``clkgen`` and ``modulator_dc`` decks written by ``signoff sim`` and
rerun by hand in scratch folders with changed options. None of those scratch
decks is kept.

*Where the time goes.* ngspice's own accounting (``rusage``) of a 45 us
``modulator_dc`` run at typical gave 63.7 s of device loading out of 71.7 s,
and 3.6 s of matrix factoring, for 50,398 iterations. The cost is therefore
the count of Newton iterations times the 335 PSP evaluations in each, and
the sparse solver does not matter. In a run with no step limit, 520 of the
595 time points of a clock cycle lay within 100 ns after the two CLK edges,
where the clock generator's delay chain, the delayed phases and the
comparator switch one after another.

*Why larger steps stop.* With ``set ngdebug`` the stop reads
'non-convergence, node vcm is nan', so the whole solution is NaN and the
node named is only the first one that the check reaches. A floating-point
trap (invalid operation made to raise a signal) caught exactly one invalid
operation, inside the evaluation function of the kit's PSP model, in the
last second before each stop. The iterate at that moment held node voltages
of 1e9 to 1e16 V: the Newton iteration had run away. A hook on the model's
evaluation counted iterates beyond 3 V in about 5 % of all Newton
iterations of a plain ``clkgen`` run (6,183 of 136,070 at typical), at
every clock edge, on different devices each time (``xm52`` and ``xm47`` of
the clock generator, ``xm11`` of ``int2_sc``). Almost all recover. The PSP
model as compiled for ngspice limits no junction or gate voltage between
iterations, and ngspice's OSDI interface evaluates each retried step from
the last iterate of the failed one (``prev_solve`` is the previous
right-hand side), so once one evaluation returns NaN every smaller step
fails too. The runaway starts where a step of several nanoseconds spans a
threshold crossing and the buffers behind it, which happens after the
linear ramps of the delay elements, where the truncation error is nil and
the step doubles up to the crossing.

*Attempts.* Each was run at the four corners of the sign-off configuration.

1. One femtofarad on every internal node of the clock generator (46 nodes),
   with no step limit: the count of iterates beyond 3 V did not fall (4,496
   against 6,183 at typical) and the stops moved to other cycles.
2. No step limit, ``reltol=1e-3`` or ``1e-4``, maximum step 200 ns: every
   whole-modulator run stopped, between 1.7 and 64.6 us.
3. A bench source whose corners force time points every 2 ns for 120 ns
   after each clock edge and every 10 ns on the supply ramp, ``reltol=1e-3``:
   slow_cold, slow_hot and fast_hot completed in 294, 290 and 315 s; typical
   stopped at 187.6 us. With a 5 ns grid, slow_cold and fast_hot stopped at
   19.7 and 74.4 us.

The deck keeps its 2 ns step limit and the tight tolerances of Section 2.2,
which have completed every run since, and the run-time aim is missed. A
change of model or simulator is outside the project. A clock generator with
fewer transistors and no linear ramps would shorten each iteration but not
remove the runaways, and is not made yet.

2.8 Integrated noise summary of the kit transistors
---------------------------------------------------

The per-device summary that ngspice integrates itself (``setplot noise2``)
gave an in-band thermal part eleven times that of the spectrum it was
integrated from, and the same per-device split as the flicker part. The
``svma1_noise`` deck therefore writes every source's spectrum with
``wrdata``, and ``noise.py`` integrates it.

2.9 Phase margin read a turn too high
-------------------------------------

``svma1_loop`` at slow_hot and 1.32 V printed a common-mode phase of 253 deg
at the unity-gain frequency and a margin of 433 deg, and the differential
margin was then taken as the least. Both loop benches now wrap the phase into
(-360, 0] before the margin is read, and a margin outside 0 to 180 deg takes
``pm_deg`` 1000 deg down, so that the row fails.

2.10 Operating point of the SVMA1 small-signal benches
------------------------------------------------------

After the resize, the operating point of ``svma1_gain`` and ``svma1_loop``
differed from the transient by 22 to 39 mV. The difference was the common
mode of the virtual grounds (0.5534 V in the transient against 0.5145 V at
slow_hot), while the tail gate agreed within 2 mV. The virtual grounds have
no DC path in the integrator, and their level is set by charge, mainly that
of the PMOS pair's gate capacitance as its source rises from about 0.24 V to
0.84 V at wake-up. The bench resistors now end on a node that the control
block moves by the common-mode difference measured in the switched copy's
transient before the operating point is taken. The common mode of the
virtual grounds is therefore taken from the transient by construction, and
``op_diff_mv`` checks the tail gate and the differential virtual grounds.

2.11 Extracted SVMA1 three times as costly as its schematic
-----------------------------------------------------------

Magic writes every finger of a drawn transistor as a device of its own, so
the extracted SVMA1 held 158 transistors against the schematic's 46 (the
input pairs alone 80, as single fingers of the interdigitated units, with
the dummies), and the extracted ``int1_sc`` 52 against 32. With them, one
``modulator_dc`` run at typical took 1,688 s of CPU (``make cputime``
while a sign-off run shared the cores) and the sign-off run's whole-modulator
runs reached the bench time-out of 30 minutes. ``layout/merge_fingers.py``
now merges parallel fingers (same gate, bulk, model and length, drain and
source in either order) into one device with the summed width, areas and
perimeters, and drops dummies and capacitors whose plates share a net.
The whole-modulator benches simulate that netlist (``extracted`` keys of the
sign-off configuration), which holds 46 and 32 transistors again and every
wiring capacitor of the extraction. The drawn integrator's own configuration
still simulates Magic's netlist as written.

2.12 Cost of the settling benches
---------------------------------

``int1_settle`` took 335 s of CPU at typical (``signoff sim`` of the
settling bench alone, one thread), and the sign-off runs it at four corners
in each of the two configurations and again under the planted bias fault.
``.tran 2n`` capped every step at 2 ns, also through the tenfold P2 of the
reference copy, where the circuit is quiet. With a maximum step of 10 ns the
same deck took 105 s at typical and 103 s at slow_cold, and no step's error
moved by more than 0.0005 % of the 0.24 V step (worst error 0.00125 against
0.001375 % at typical, 0.012792 against 0.01325 % at slow_cold). With 40 ns
the errors moved by up to 0.0065 %, 13 % of the specification's limit, so
the frames keep 10 ns. The runs were scratch copies of the decks written by
``signoff sim``, with only the ``.tran`` line changed.

2.13 Time-point grid of the whole-modulator run
-----------------------------------------------

Section 2.7 left the whole-modulator deck at a 2 ns step limit everywhere,
1,392 s of CPU at typical. Of the 139,166 time points of a run at typical
with a 10 ns limit, 105,690 steps were 2.1 ns or shorter and lay at the clock
events, where the circuit's own truncation error sets the step, and 29,776
were at the limit, in the quiet part of each half-cycle. The 2 ns limit paid
for those quiet stretches five times over. The runaways of Section 2.7 start
where a long step spans a threshold crossing after a clock edge, so the deck
now carries a source whose corners fall every 2 ns for 120 ns after each CLK
edge (``vgrid``, loaded only by its own resistor) and allows steps of up to
10 ns elsewhere, with the tight tolerances of Section 2.2 kept.

Every run made with it completed with the bitstream mean of the runs before
(error 0.0019 FS, no undecided decision): scratch copies at typical and
slow_cold (820 and 864 s of CPU), and ``signoff sim`` of ``modulator_dc``
at fast_hot and slow_hot (+0.5 FS), at typical and -0.5 FS (880, 846 and
851 s), and at typical with EN toggled (114 cycles, 1,227 s), all while
other runs shared the cores. The mismatch samples were not run ahead of the
sign-off run. Attempt 3 of Section 2.7 used a similar grid with no limit
between the windows and a looser ``reltol``, and one corner stopped, so a
stop in a later run goes into this note with its corner.
Two later stops came with larger loads across SVMA1's outputs (Section
1.13): mismatch sample 4 at typical with 1.88 pF, and the run with EN toggled
at typical with 1.64 pF, both about 23.5 ns after a rising CLK edge.

2.14 Reset of Ci1 within one settling frame at slow_cold
--------------------------------------------------------

The model's characterisation stopped at slow_cold because the frame that
should leave y1 at -0.2 V left it at -0.131 V. The ``int1_settle`` frames
from reset showed the cause: each ended about a third of the previous
frame's output away from its ideal value (-0.177 V for a -0.24 V step after
a +0.24 V one), so the reset of one frame, 2.3 us with the SVMA's output
switches and the virtual-ground switches closed, clears only about two
thirds of Ci1 at slow_cold. The settling row is unaffected, since its
reference copy starts every step from the same state, and in the modulator
the integrators are reset only while EN is low, for four cycles or more.
The characterisation now keeps the measured start of each held step and
requires only that it lies on its nominal side and at least halfway there.
The datasheet asks for EN to be held low for at least four CLK cycles.

2.15 Clock generator and step control of the whole-modulator run
----------------------------------------------------------------

*Clock generator.* Each delay element of the earlier clock generator charged
a 21 fF capacitor through a PMOS of 8 um length, a linear ramp of about 25
ns into a small inverter. Section 2.7 found that the Newton runaways start
after such ramps, where the truncation error is nil and the step doubles up
to the threshold crossing. Each delay is now two inverters of 4.5 um channel
length, about 5 ns a stage and 11 to 17 ns a delay over the corners, so
every node moves about as fast as the one before it and none waits on a
ramp. The generator holds 122 transistors (114 before) of the 343 in the
modulator. In the whole-modulator runs at +0.5 FS of the reference below,
P1 falls 0.5 to 1.3 ns after the falling CLK edge, the strobe rises 1.2 to
2.7 ns after it, and the next phase rises 22 to 34 ns after each edge (fast_hot
fastest, slow_hot slowest).

*Decisions checked.* A run with looser settings, on the revision before
this one, flipped a decided StrongARM between strobes while every row still
passed (design review, E9). Every whole-modulator run now saves CLK, EN,
the strobe, P1 and the sum nodes, and its post script
(``benches/decisions.py``) fails it, naming the cycle, where DOUT changes
more than 10 ns after a strobe, where the first P1 does not come at the
first CLK edge after EN, or where a bit disagrees with the sign of the sum
at its strobe while that sum is beyond 15 mV (about four times the
comparator's offset sigma over mismatch). The counts are rows held at zero
in ``signoff/modulator.toml``.

*Step control.* A setting is kept only if, at every corner and over the 16
mismatch samples of CI, the decision check reads zero and each bitstream
mean equals that of the reference (2 ns grid for 120 ns after each CLK
edge, 10 ns limit, ``reltol=1e-4 trtol=1``) within 0.0019 FS, or parts from
it only at a decision whose sum was within 1 mV of zero in the reference,
and if a stop test over the four corners and five inputs completes. The
attempts below were scratch copies of the deck run eight at a time at
+0.5 FS and typical unless named; time points are counted from the written
record, CPU times are of one thread on shared cores on the machine of that
time, which took 1.34 ms a Newton iteration on setting 4.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 40

   * - Setting
     - CPU time
     - Time points
     - Result
   * - Reference, as signed off before
     - 686 to 748 s
     - 137,861
     - means 0.50189, 0.50000, 0.50000, 0.50189 FS at typical, slow_cold,
       slow_hot, fast_hot; no decision fault
   * - 1. Grid confined to the events (``step_grid.inc``), tolerances of
       the reference, 20 ns limit
     - 610 to 627 s
     - about 105,000
     - means equal to the reference, no fault
   * - 2. 1 plus ``reltol=1e-3``
     - 334 s
     - about 62,000
     - means equal
   * - 3. 2 plus a 100 ns limit
     - 293 s (slow_cold, +0.8 FS)
     -
     - means equal
   * - 4. 3 plus ``trtol=3``, kept until setting 9 (below)
     - 231 s alone, 275 to 291 s beside seven runs
     - 39,000 to 41,000
     - means equal at the four corners; 172,000 iterations
   * - 5. 3 plus ``trtol=7``
     - 237 to 244 s
     -
     - at typical the bits part at cycle 34, where the reference sum was
       +0.75 mV (a close call), mean equal; slow_cold +0.8 FS off by 0.00189 FS
   * - 6. 4 with a 4 ns grid pitch from 8 to 40 ns
     - 285 to 293 s
     - about 35,500
     - means equal; no faster
   * - 7. 5 with a 4 ns pitch
     - 227 to 234 s
     - about 29,000
     - rejected: one DOUT transition between strobes at slow_cold, +0.8 FS,
       cycle 23
   * - 8. 4 with a 4 ns pitch and only -4, -1 and 0 ns before each edge
     - 256 to 280 s
     - about 34,000
     - means equal at typical and slow_cold +-0.8 FS; no faster
   * - 9. 4 with ``trtol=1``, kept (present machine, ``make cputime`` on a
       clean clone of 73e310b beside about 20 other runs)
     - 395 to 449 s
     - 62,849 (51,963 accepted)
     - bits equal to the reference at mismatch sample 8, where 4 parted;
       211,767 iterations at typical against 172,091 with setting 4

Looser tolerances on a grid of the same reach (attempts 5 and 7) bought
little time and were the only ones to move a decision, so the truncation
tolerance was held at 3 and the pitch at 2 ns, until the comparison of
setting 4 with the reference below found one mismatch sample whose bits
parted at a decision far from zero; setting 9 takes the truncation
tolerance to 1. Of the 241 time points a
half-cycle takes with setting 4 at typical (rising and falling edges
averaged), 17 lie in the 10 ns before the edge, 68 in the first 12 ns after
it, 111 from 12 to 40 ns (most at the delayed phases, 12 to 15 ns, and at the
next phase, 20 to 30 ns) and 45 in the rest of the half-cycle, so the cost is
now the events themselves.

*Setting 4 against the reference.* The 23 whole-modulator runs of the clean-clone CI
run of commit 0213e61, which carries setting 4, were compared decision by
decision with the reference setting on the same netlists: the deck of the
revision before with the strobe, P1 and the sum saved, run by ``signoff
sim`` on this machine at the same corners, inputs and mismatch seeds. A
scratch script read both post-script records (bits and means) and, where
the bits part, the sum at the strobe of that decision in each record.
Decisions are counted from 0, the latch preset, to 79.

- Decision check: zero stray transitions, start faults and wrong bits in
  all 23 runs of both settings and in the three ``agreement`` runs of CI.
- Means: within 0.0019 FS of the reference at the four corners, in the
  transfer and EN-toggle runs and at mismatch samples 1 to 11 except
  sample 8. Samples 12 to 16 were not compared before the setting was
  replaced.
- Bits parted with equal means at slow_cold (decision 42 of 80, where the
  reference sum read +0.32 mV), fast_hot (decision 54, -2.44 mV) and
  mismatch samples 1 (decision 26, -6.68 mV), 5 (decision 38, -0.10 mV)
  and 6 (decision 70, -0.38 mV); the other runs compared kept every bit.
- Mismatch sample 8 misses the criterion as written. Its mean reads 0.5000
  FS against 0.5038 FS in the reference, two steps apart, and the bits part
  at decision 46, where the reference sum read -5.72 mV and the candidate's
  -5.36 mV, not within 1 mV of zero. In that sample the threshold lies away
  from zero: the reference decides 0 at -5.90 and -5.72 mV and 1 from
  +1.30 mV up, the candidate 0 at -6.06 mV and 1 at -5.36 mV, so both
  records place it between -5.72 and -5.36 mV, and the decision is close
  to the threshold rather than to zero. The deck of CI for sample 8, rerun
  with ``trtol=1`` and nothing else changed, read 0.503788 FS with every
  bit equal to the reference's, at 205,974 Newton iterations against
  166,749 with ``trtol=3`` (450 s of user time on the present machine),
  which gave setting 9. Reruns of the reference deck of sample 8 with
  ``reltol=5e-5`` and with a 5 ns limit, to see whether the reference's
  decision 46 holds under tighter settings, were cut off with the machine
  before they ended and were not repeated.
- Across the mismatch samples the reference's own decisions switch at sums
  several millivolts from zero (sample 1: 0 at -6.68 mV and 1 at -4.04 mV,
  each after a 1), so a close call there is one near the sample's
  threshold, which the criterion's 1 mV of zero does not allow for. The
  sum is read at the strobe's rising edge; why the thresholds lie so far
  from zero (the comparator's offset in these samples, charge injection,
  kickback) was not examined. In sample 1 the candidate decides 1 at
  -6.75 mV and 0 at -5.76 mV, each after a 1, which no single threshold
  explains; its mean equals the reference's.

*Acceptance of setting 9.* The 23 whole-modulator runs of the clean-clone
CI run of commit 73e310b, which carries setting 9, were compared in the same
way with the reference, rerun for the purpose on the present machine (the
reference records made for setting 4 were lost when the machine was shut
down).

- Decision check: zero stray transitions, start faults and wrong bits in
  all 23 runs of both settings, and in the three ``agreement`` runs of
  CI (its rows read zero).
- Bits equal to the reference's in 20 of the 23 runs: typical at -0.5, 0
  and +0.5 FS and with EN toggled, slow_hot, fast_hot and mismatch samples 1 to 5, 7 to
  11 and 13 to 16. Samples 1 and 5, which parted under setting 4, and
  sample 8, which missed, keep every bit.
- Bits parted with equal means at slow_cold (decision 42, where the
  reference sum read +0.32 mV and the candidate's +0.14 mV) and mismatch
  sample 6 (decision 70, -0.37 and +0.03 mV), both within 1 mV of zero.
- Mismatch sample 12 parts at decision 78, two before the end, where the
  reference decided 0 with its sum at +9.76 mV and the candidate 1 at
  +10.24 mV; the means read 0.500000 and 0.501894 FS, one step apart and
  so within the 0.0019 FS of the criterion. As in sample 8 under setting
  4, the decision is close to that sample's threshold, about 10 mV from
  zero, rather than to zero, and the criterion is met only through the
  mean.

*Stop test.* The command of ``make stoptest``, run with a scratch
configuration that includes ``signoff/modulator.toml`` and sets ``patience
= 3`` (the runs shared the cores with the CI run above), on the tree of
c038109, whose whole-modulator deck is that of 73e310b: 300 recorded
decisions a run, 305 CLK cycles, at the four corners and -0.8, -0.5, 0,
+0.5 and +0.8 FS. The fast_hot runs were made by a second command of the
same form, for that corner alone, and the first command was stopped once
its other 15 runs had ended. All 20 runs completed, 6,100 cycles, with no
stop and zero stray transitions, start faults, wrong bits and undecided
samples; with the 1,989 cycles of the 23 ``modulator_dc`` runs of the CI
run of 73e310b, 8,089 cycles in all. A run took 213,605 to 235,499 time
points and 722,917 to 788,538 Newton iterations; the five fast_hot runs
took 7,590 s of user time together. The decision check reads all 300
decisions of a run; the mean, as in the rows, only decisions 16 to 79 (FS):

.. list-table::
   :header-rows: 1

   * - Corner
     - -0.8 FS
     - -0.5 FS
     - 0 FS
     - +0.5 FS
     - +0.8 FS
   * - typical
     - -0.79735
     - -0.50000
     - 0.00189
     - 0.50189
     - 0.80303
   * - slow_cold
     - -0.79545
     - -0.50189
     - 0.00000
     - 0.50000
     - 0.80303
   * - slow_hot
     - -0.79356
     - -0.50189
     - 0.00189
     - 0.50000
     - 0.80303
   * - fast_hot
     - -0.79545
     - -0.50000
     - 0.00000
     - 0.50189
     - 0.80114

A stop test of setting 4 on the tree of 0213e61 ended 16 of its 20 runs
with no stop and no decision fault before the machine was shut down; its
other four runs and its records were lost.

*Run time on this machine.* ``make cputime`` on a clean clone of 0213e61
took 346, 378, 366 and 388 s of user time at typical, slow_cold, slow_hot and fast_hot
(+0.5 FS), against the aim of 180 s. The typical run took 172,091 Newton
iterations, as on the machine of the attempts above, in 346 s against 231
s there, so this machine is about 1.5 times slower. The clean-clone CI run
of 0213e61 took 14,669 s of CPU and 4,612 s of wall time on 8 cores shared
with 9 to 14 other ngspice runs (SIGNOFF PASS for both configurations),
against 24,355 s for the revision before on the earlier machine; the aims of
8,000 s and 30 minutes and the limit of 12,000 s are missed and stand in
``signoff/pending``. Its 23 ``modulator_dc`` runs took 3,932,340 Newton
iterations. With setting 9, ``make cputime`` on a clean clone of 73e310b,
beside about 20 other runs, took 395, 427, 449 and 438 s at the same four
corners, with 211,767, 209,445, 201,240 and 206,271 iterations, and the
clean-clone CI run of 73e310b 17,178 s of CPU and 5,818 s of wall time
(SIGNOFF PASS for both configurations; README, Section 4), and that of
f310196, which changed only records, 15,947 s and 2,724 s with the machine
otherwise idle. Setting 9 is
the only one that has passed every acceptance test (the slower settings 1
to 3 were compared with the reference at a few corners and inputs only),
and it is kept; the aims and the limit of 12,000 s stay missed, in
``signoff/pending``.

2.16 Clock generator bench stops outside the grid
-------------------------------------------------

*Seen.* ``make crossings`` on the tree of 0213e61 stopped the ``clkgen``
bench at slow_hot and 1.32 V with 'timestep too small' on ``clk``, 1.5 ns
into the rise of EN, which lies 143 ns after a falling CLK edge and outside
the grid. A sweep of the bench over the six corners of ``crossings.toml``
at nine supplies from 1.08 to 1.32 V and at -20, 27 and 85 C (72 runs)
stopped four times: that one, and three at ss MOS with bcs passives (1.2,
1.23 and 1.29 V), 0.27 to 0.32 us into the supply's 1 us ramp, where the
100 ns limit let one step cross 0.12 V of supply.

*Tried.* Each added in turn to the 100 ns limit, points around the EN
edges (1 of 30 runs at five supplies stopped), a clock that starts after
the ramp (3 of the 72) and a corner every 10 ns through the ramp (11 of the
72, slow_cold at 1.08 V among them, and one 2.5 ns into the fall of EN,
inside its points' 1 ns pitch) moved the stops rather than removing them.
On the decks of that last variant, the eleven that had stopped and the
slow_hot 1.32 V one, a 10 ns limit with the tolerances of the
whole-modulator deck at the time (``reltol=1e-3 trtol=3``), ``reltol=1e-4 trtol=1`` with a 10 ns limit, and a
2 ns limit all completed, and ``reltol=1e-4 trtol=1`` with the 100 ns limit
stopped twice.

*Fix.* The bench keeps its stimulus of 0213e61, without the points and
changes tried above, with ``reltol=1e-3 trtol=3`` and a 10 ns limit. All
72 runs of the sweep completed, at 6,054 to 6,353 time points a run against
about 3,900. The bench is short, so the limit costs a few seconds a run.
When the whole-modulator deck went to ``trtol=1`` (Section 2.15, setting
9), the same sweep with ``trtol=1`` and the 10 ns limit, run by ``signoff
sim`` on the tree of c038109, stopped twice with 'timestep too small' on
``clk``: at slow_cold and 1.29 V, 2.3 ns into the rise of EN, and at ss MOS
with bcs passives and 1.23 V, 1.5 ns into its fall; the other 70
completed. The bench therefore keeps ``trtol=3``. The whole-modulator deck ramps its supply
over 5 us, starts its clock after the ramp, and its EN edges lie outside
its grid too; no run of it has stopped there, with ``trtol=3`` or
``trtol=1`` (the CI runs and the stop test of Section 2.15), which shows that
this did not happen in those runs, not that it cannot.

3. Layout
=========

3.1 Unbalanced routing of the drawn first integrator
----------------------------------------------------

The first drawn ``int1`` had a common-centroid array and interdigitated
pairs and mirrors, but routing that was not mirrored. Its extraction at
015ffb2 gave the virtual grounds 308.1 and 350.0 fF, SVMA1's inputs 46.0
and 72.3 fF to ``tp``, mirror gates 43 to 45 % apart, 26.1 fF between the
two bottom plates of Cs1, 15.2 fF from ``lp`` to ``rn`` and 10.9 fF from
``P1`` to ``INN`` (record below). Three causes dominated. SVMA1's channel
tracks were ordered by first use, so that one net of each pair lay beside a
shared net and its partner did not: INP's track ran beside that of ``tp``
along the whole PMOS pair. The trunks of the two halves had unequal offsets.
The switch strip's single band held the sampling nodes of both sides and
the clocks side by side.

*Fix.* The integrator was redrawn with its halves as mirror images
(datasheet, Section 9). SVMA1's devices are paired from its input and output
ports inward, each mirrored group is placed in an order that is its own
mirror image, and a pair whose tracks must cross between the halves
exchanges levels at the axis. Two details, met in extractions of working
trees of the redraw that were not kept, set the last femtofarads. A shared
net's spine on one side only coupled 12.5 fF to ``OUTP``'s spine and nothing
to ``OUTN``'s, so every shared net now has a spine on each side. The first
Metal4 level of an array channel, 0.75 um from the plates of the row below,
coupled ``rp`` to ``ln`` by 0.77 fF, so the channel grew from 13.3 to 16 um
with its first levels 2.4 um from the plates, and the two tracks of a
crossing pair lie three levels apart with a wider shield between them. In
the record of the redraw (datasheet, Section 9) every aim is met.

.. include:: symmetry_before.rst

