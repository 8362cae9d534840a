.. ------------------------------------------------------------------------------
.. results.rst
.. Result tables of one sign-off run, written by doc/results.py
.. ------------------------------------------------------------------------------

The tables below were written by ``doc/results.py`` from the clean-clone run of .ci/run on commit 18bda4b, 2026-12-25 (SIGNOFF PASS for both configurations). Each corner column holds the worst value at that corner, over the inputs that the row names, and the samples column the least and greatest of the mismatch samples. The status is signoff's own wording, which says 'on the schematic' wherever any cell of the bench was simulated from its schematic, and the netlist column names the cells that were simulated from their extraction.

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
   * - SVMA1: peak output current over its tail current, outputs at VCM, vid to +-0.3 V
     - >= 1.3
     - 1.48
     - 1.485
     - 1.428
     - 1.446
     - 
     - extracted svma1, other cells schematic
     - met on the schematic
   * - SVMA2: peak output current over its tail current, outputs at VCM, vid to +-0.3 V
     - >= 1.3
     - 1.471
     - 1.468
     - 1.469
     - 1.483
     - 
     - schematic
     - met on the schematic
   * - First integrator: settling error after waking from off, slow and hot at 1.32 V
     - <= 0.05 %
     - 
     - 
     - 0.005917
     - 
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - SVMA1 in its integrator loop, fast and cold at 1.32 V: least phase margin of the differential and common-mode loops
     - >= 45 deg
     - 
     - 
     - 
     - 45.83
     - 
     - extracted int1_sc and svma1, other cells schematic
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
     - 0.3198
     - 0.3933
     - 0.3102
     - 0.2295
     - 
     - extracted svma1, other cells schematic
     - met on the schematic
   * - SVMA1 loop bench: operating point against the transient, largest difference
     - <= 5 mV
     - 0.3186
     - 0.3924
     - 0.3043
     - 0.2175
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - SVMA2 loop bench: operating point against the transient, largest difference
     - <= 5 mV
     - 0.1672
     - 0.2317
     - 0.1871
     - 0.105
     - 
     - schematic
     - met on the schematic
   * - SVMA1 folded thermal noise at the modulator input, .noise estimate
     - <= -96 dBFS
     - 
     - 
     - -98.77
     - 
     - 
     - extracted svma1, other cells schematic
     - met on the schematic
   * - SVMA1 flicker noise from 1 Hz to 1 kHz at the modulator input, .noise estimate
     - <= -96 dBFS
     - 
     - 
     - -97.42
     - 
     - 
     - extracted svma1, other cells schematic
     - met on the schematic
   * - Model: SNDR, -6 dBFS tone, 1 kHz band, worst corner
     - >= 76 dB
     - 82.19
     - 82.16
     - 81.54
     - 81.42
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Model: SFDR, -6 dBFS tone, worst corner
     - >= 80 dB
     - 92.03
     - 90.25
     - 90.19
     - 89.28
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Model: SNDR, -6 dBFS tone (stretch goal)
     - >= 82 dB (stretch)
     - 82.19
     - 82.16
     - 81.54
     - 81.42
     - 
     - extracted int1_sc and svma1, other cells schematic
     - missed on the schematic (stretch)
   * - Model against transistors: DC bitstream mean at -0.5, 0 and +0.5 FS
     - <= 0.01 FS
     - 1.388e-17
     - 
     - 
     - 
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - SVMA1 open-loop DC gain, lowest over differential outputs within +-0.3 V
     - >= 46 dB
     - 70.19
     - 74.7
     - 62.2
     - 62.99
     - 
     - extracted svma1, other cells schematic
     - met on the schematic
   * - First integrator: settling error of a full-scale step at the end of its phase, after waking from off
     - <= 0.05 %
     - 0.003542
     - 0.0008917
     - 0.01358
     - 0.0055
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - SVMA1 in its integrator loop: least phase margin of the differential and common-mode loops
     - >= 45 deg
     - 50.39
     - 57.76
     - 56.08
     - 47.96
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - SVMA2 in its integrator loop: least phase margin of the differential and common-mode loops
     - >= 45 deg
     - 67.13
     - 67.62
     - 72.62
     - 63.23
     - 
     - schematic
     - met on the schematic
   * - Transistors, untrimmed: triangle-weighted bitstream mean error at +0.5 FS, every corner
     - <= 0.02 FS
     - 0
     - 0
     - 0
     - 0
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Transistors, untrimmed: the same at +0.5 FS, every mismatch sample
     - <= 0.02 FS
     - 
     - 
     - 
     - 
     - 0 to 0.001894 (16)
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Transistors, untrimmed: bitstream mean error at -0.5, 0 and +0.5 FS
     - <= 0.02 FS
     - 6.939e-18
     - 
     - 
     - 
     - 
     - extracted int1_sc and svma1, other cells schematic
     - met on the schematic
   * - Supply current at 1.2 V and 27 C, decimator excluded
     - <= 25 uA
     - 16.06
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
     - -0.8024 to 0.8218 (mean +- 3sigma of 16 samples)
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
     - 0.005417
     - 0.003271
     - 0.01346
     - 0.008875
     - 
     - extracted, whole cell
     - met
