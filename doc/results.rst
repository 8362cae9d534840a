.. ------------------------------------------------------------------------------
.. results.rst
.. Result tables of one sign-off run, written by doc/results.py
.. ------------------------------------------------------------------------------

The tables below were written by ``doc/results.py`` from the clean-clone run of .ci/run on commit 73e310b, 2026-12-25 (SIGNOFF PASS for both configurations). Each corner column holds the worst value at that corner, over the inputs that the row names, and the samples column the least and greatest of the mismatch samples. The status is signoff's own wording, which says 'on the schematic' wherever any cell of the bench was simulated from its schematic, and the netlist column names the cells that were simulated from their extraction.

Modulator configuration
~~~~~~~~~~~~~~~~~~~~~~~

Verdict of the configuration in this run: SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
     - Samples (count)
     - Netlist
     - Status
   * - Feedforward sum: gain from u to the comparator input, positive
     - >= 0.03 V/V
     - 0.06232
     - 0.06235
     - 0.0623
     - 0.06234
     - 
     - schematic
     - met on the schematic
   * - Feedforward sum: weight of y1 over weight of u (c1/c0 = 5, sign included)
     - >= 4.5, <= 5.5
     - 4.967
     - 4.926
     - 4.966
     - 4.962
     - 
     - schematic
     - met on the schematic
   * - Feedforward sum: weight of y2 over weight of u (c2/c0 = 10, sign included)
     - >= 9, <= 11
     - 9.912
     - 9.908
     - 9.921
     - 9.902
     - 
     - schematic
     - met on the schematic
   * - Transistors: decisions whose DOUT is not within 10 % of a rail, zero input
     - <= 0
     - 0
     - 
     - 
     - 
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Transistors: the same with EN toggled mid-run
     - <= 0
     - 0
     - 
     - 
     - 
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Transistors: DOUT changes outside 10 ns after a strobe, +0.5 FS, every corner
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Transistors: DOUT changes outside 10 ns after a strobe, +0.5 FS, every mismatch sample
     - <= 0
     - 
     - 
     - 
     - 
     - 0 to 0 (16)
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Transistors: DOUT changes outside 10 ns after a strobe, -0.5, 0 and +0.5 FS
     - <= 0
     - 0
     - 
     - 
     - 
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Transistors: DOUT changes outside 10 ns after a strobe, EN toggled mid-run
     - <= 0
     - 0
     - 
     - 
     - 
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Transistors of the agreement bench: DOUT changes outside 10 ns after a strobe, three inputs
     - <= 0
     - 0
     - 
     - 
     - 
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Transistors: first P1 after EN not at the first CLK edge after it, +0.5 FS, every corner
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Transistors: first P1 after EN not at the first CLK edge after it, +0.5 FS, every mismatch sample
     - <= 0
     - 
     - 
     - 
     - 
     - 0 to 0 (16)
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Transistors: first P1 after EN not at the first CLK edge after it, -0.5, 0 and +0.5 FS
     - <= 0
     - 0
     - 
     - 
     - 
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Transistors: first P1 after EN not at the first CLK edge after it, EN toggled mid-run
     - <= 0
     - 0
     - 
     - 
     - 
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Transistors of the agreement bench: first P1 after EN not at the first CLK edge after it, three inputs
     - <= 0
     - 0
     - 
     - 
     - 
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Transistors: bits against the sign of a sum beyond 15 mV, +0.5 FS, every corner
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Transistors: bits against the sign of a sum beyond 15 mV, +0.5 FS, every mismatch sample
     - <= 0
     - 
     - 
     - 
     - 
     - 0 to 0 (16)
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Transistors: bits against the sign of a sum beyond 15 mV, -0.5, 0 and +0.5 FS
     - <= 0
     - 0
     - 
     - 
     - 
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Transistors: bits against the sign of a sum beyond 15 mV, EN toggled mid-run
     - <= 0
     - 0
     - 
     - 
     - 
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Transistors of the agreement bench: bits against the sign of a sum beyond 15 mV, three inputs
     - <= 0
     - 0
     - 
     - 
     - 
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Clock generator: P1 falling to P2 rising at VDD/2
     - >= 10 ns
     - 22.74
     - 26.61
     - 33.91
     - 21.64
     - 
     - schematic
     - met on the schematic
   * - Clock generator: P2 falling to P1 rising at VDD/2
     - >= 10 ns
     - 22.69
     - 26.59
     - 33.96
     - 21.61
     - 
     - schematic
     - met on the schematic
   * - Clock generator: P1D falling (SVMA2 off) to P2 rising
     - >= 5 ns
     - 11.33
     - 13.23
     - 16.81
     - 10.75
     - 
     - schematic
     - met on the schematic
   * - Clock generator: P2D falling (SVMA1 off) to P1 rising
     - >= 5 ns
     - 11.3
     - 13.2
     - 16.87
     - 10.73
     - 
     - schematic
     - met on the schematic
   * - Clock generator: strobes between EN rising and the second P1 (the first is masked)
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - 
     - schematic
     - met on the schematic
   * - Clock generator: highest of P1, P2, P1D, P2D and STRB once EN is low
     - <= 0.12 V
     - 2.688e-07
     - 7.393e-07
     - 7.384e-07
     - 7.192e-06
     - 
     - schematic
     - met on the schematic
   * - SVMA1 gain bench: operating point against the transient, largest difference
     - <= 5 mV
     - 0.886
     - 1.235
     - 1.031
     - 0.498
     - 
     - extracted svma1, other cells schematic
     - met on the schematic
   * - SVMA1 loop bench: operating point against the transient, largest difference
     - <= 5 mV
     - 0.8862
     - 1.235
     - 1.031
     - 0.498
     - 
     - extracted svma1, other cells schematic
     - met on the schematic
   * - SVMA2 loop bench: operating point against the transient, largest difference
     - <= 5 mV
     - 0.1714
     - 0.2326
     - 0.198
     - 0.1297
     - 
     - schematic
     - met on the schematic
   * - SVMA1 folded thermal noise at the modulator input, .noise estimate
     - <= -96 dBFS
     - 
     - 
     - -96.11
     - 
     - 
     - extracted svma1, other cells schematic
     - met on the schematic
   * - SVMA1 flicker noise from 1 Hz to 1 kHz at the modulator input, .noise estimate
     - <= -96 dBFS
     - 
     - 
     - -96.35
     - 
     - 
     - extracted svma1, other cells schematic
     - met on the schematic
   * - Model: SNDR, -6 dBFS tone, 1 kHz band, worst corner
     - >= 76 dB
     - 80.98
     - 81.68
     - 81.05
     - 80.74
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Model: SFDR, -6 dBFS tone, worst corner
     - >= 80 dB
     - 91.13
     - 89.46
     - 91.89
     - 91.07
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Model: SNDR, -6 dBFS tone (stretch goal)
     - >= 82 dB (stretch)
     - 80.98
     - 81.68
     - 81.05
     - 80.74
     - 
     - extracted int1_sc and svma1, other cells schematic
     - missed on the schematic (stretch)
   * - Model against transistors: DC bitstream mean at -0.5, 0 and +0.5 FS
     - <= 0.01 FS
     - 0.001894
     - 
     - 
     - 
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - SVMA1 open-loop DC gain, lowest over differential outputs within +-0.3 V
     - >= 46 dB
     - 61.57
     - 63.98
     - 55.46
     - 56.38
     - 
     - extracted svma1, other cells schematic
     - met on the schematic
   * - First integrator: settling error of a full-scale step at the end of its phase, after waking from off
     - <= 0.05 %
     - 0.001375
     - 0.01325
     - 0.004292
     - 0.004083
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - SVMA1 in its integrator loop: least phase margin of the differential and common-mode loops
     - >= 45 deg
     - 57.34
     - 56.41
     - 61.16
     - 57.95
     - 
     - extracted svma1, other cells schematic
     - met on the schematic
   * - SVMA2 in its integrator loop: least phase margin of the differential and common-mode loops
     - >= 45 deg
     - 77.34
     - 76.78
     - 77.53
     - 77.67
     - 
     - schematic
     - met on the schematic
   * - Transistors, untrimmed: triangle-weighted bitstream mean error at +0.5 FS, every corner
     - <= 0.02 FS
     - 0.001894
     - 0
     - 0
     - 0.001894
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Transistors, untrimmed: the same at +0.5 FS, every mismatch sample
     - <= 0.02 FS
     - 
     - 
     - 
     - 
     - 0 to 0.003788 (16)
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Transistors, untrimmed: bitstream mean error at -0.5, 0 and +0.5 FS
     - <= 0.02 FS
     - 0.001894
     - 
     - 
     - 
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Supply current at 1.2 V and 27 C, decimator excluded
     - <= 25 uA
     - 15.54
     - 
     - 
     - 
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - SVMA1 input offset, untrimmed, reported
     - reported
     - 
     - 
     - 
     - 
     - -1.239 to 1.374 (mean +- 3sigma of 16 samples)
     - extracted svma1, other cells schematic
     - measured on the schematic (stretch)
   * - Comparator input offset, untrimmed, reported
     - reported
     - 
     - 
     - 
     - 
     - -8.896 to 8.65 (mean +- 3sigma of 16 samples)
     - schematic
     - measured on the schematic (stretch)
   * - Decimator: self-checking bench around the model, failed checks
     - <= 0
     - 0
     - 
     - 
     - 
     - 
     - RTL and flow
     - met
   * - Decimator: passband droop at 1 kHz
     - <= 0.7 dB
     - 0.6726
     - 
     - 
     - 
     - 
     - RTL and flow
     - met
   * - Decimator: unknown output bits after reset, in Icarus
     - <= 0
     - 0
     - 
     - 
     - 
     - 
     - RTL and flow
     - met
   * - Decimator after the stock flow: worst setup slack, slow and fast corners
     - >= 0 ns
     - 1850
     - 
     - 
     - 
     - 
     - RTL and flow
     - met
   * - Decimator after the stock flow: worst hold slack, slow and fast corners
     - >= 0 ns
     - 0.125
     - 
     - 
     - 
     - 
     - RTL and flow
     - met
   * - Decimator after the stock flow: routing violations
     - <= 0
     - 0
     - 
     - 
     - 
     - 
     - RTL and flow
     - met

Drawn first integrator configuration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Verdict of the configuration in this run: SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
     - Samples (count)
     - Netlist
     - Status
   * - Drawn first integrator, extracted: settling error of a full-scale step at the end of its phase, after waking from off
     - <= 0.05 %
     - 0.001625
     - 0.01179
     - 0.003375
     - 0.003292
     - 
     - extracted, whole cell
     - met
