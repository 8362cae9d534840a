Model SNDR against tone level, corner slow_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below was made by the real-number model with the parameters of corner slow_hot (ngspice .noise estimate plus kT/C; block transients and DC at this corner), a coherent tone at bin 67 of 65536 cycles after 512 settling cycles, and seed 1.

===========  =========  =========  ====
Tone (dBFS)  SNDR (dB)  SFDR (dB)  Note
===========  =========  =========  ====
-60.0        29.9       43.1
-40.0        49.5       63.1
-20.0        68.9       78.9
-12.0        77.1       89.7
-6.0         82.0       91.7
-3.0         80.7       83.4
-1.0         70.9       71.2
0.0          44.9       46.1
===========  =========  =========  ====
