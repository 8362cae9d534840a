* ------------------------------------------------------------------------------
* modulator.spice
* Second-order switched-capacitor delta-sigma modulator, top level
* ------------------------------------------------------------------------------

.subckt modulator VDD VSS INP INN VREFP VREFN VCM IBIAS CLK EN DOUT

* ---------------------------------------------------------------- clocks and bias
xclk  VDD VSS CLK EN p1 p1b p1d p1db p2 p2b p2d p2db strb rst rstb  clkgen
xbias VDD VSS IBIAS vbn vcasn vcasp  bias

* ---------------------------------------------------------------- first integrator
xint1 VDD VSS INP INN VREFP VREFN VCM y1p y1n d db
+     p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vbn vcasn vcasp  int1

* ---------------------------------------------------------------- second integrator
* SVMA2 is on while P1D is high, in the half-cycle when SVMA1 is off.
xamp2 VDD VSS v2gp v2gn y2p y2n VCM p1d p1db vbn vcasn vcasp  svma2
xint2 VDD VSS y1p y1n VCM v2gp v2gn y2p y2n
+     p1 p1b p1d p1db p2 p2b p2d p2db rst rstb  int2_sc

* ---------------------------------------------------------------- sum and quantizer
xsum  VDD VSS INP INN y1p y1n y2p y2n VCM sump sumn
+     p1 p1b p1d p1db p2 p2b p2d p2db  ffsum
* The latch preset follows the synchronised enable, so it is released on a clock edge.
xcmp  VDD VSS sump sumn strb rstb d db DOUT  comparator

* ---------------------------------------------------------------- wire loads
* Long runs: the phases across both integrators, the bit to the DAC gates,
* and the integrator outputs to the next stage and the sum.
xw1   p1    VSS  cparasitic  c=20f
xw2   p1b   VSS  cparasitic  c=20f
xw3   p1d   VSS  cparasitic  c=20f
xw4   p1db  VSS  cparasitic  c=20f
xw5   p2    VSS  cparasitic  c=20f
xw6   p2b   VSS  cparasitic  c=20f
xw7   p2d   VSS  cparasitic  c=20f
xw8   p2db  VSS  cparasitic  c=20f
xw9   d     VSS  cparasitic  c=10f
xw10  db    VSS  cparasitic  c=10f
xw11  y1p   VSS  cparasitic  c=15f
xw12  y1n   VSS  cparasitic  c=15f
xw13  y2p   VSS  cparasitic  c=10f
xw14  y2n   VSS  cparasitic  c=10f

.ends modulator
