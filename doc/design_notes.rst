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
