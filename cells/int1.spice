* ------------------------------------------------------------------------------
* int1.spice
* First integrator: SVMA1 with its capacitors and switches
* ------------------------------------------------------------------------------

.subckt int1 VDD VSS INP INN VREFP VREFN VCM OUTP OUTN D DB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB VBN VCASN VCASP

* SVMA1 is on while P2D is high, so it wakes with the integration phase and
* turns off only after the P2 switches have opened.
xamp  VDD VSS vgp vgn OUTP OUTN VCM P2D P2DB VBN VCASN VCASP  svma1
xsc   VDD VSS INP INN VREFP VREFN VCM vgp vgn OUTP OUTN D DB
+     P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB  int1_sc

.ends int1
