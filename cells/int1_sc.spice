* ------------------------------------------------------------------------------
* int1_sc.spice
* First integrator capacitors, switches and DAC gating
* ------------------------------------------------------------------------------

.subckt int1_sc VDD VSS INP INN VREFP VREFN VCM VGP VGN OUTP OUTN D DB
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB

* ---------------------------------------------------------------- DAC gating
* dacp = P2D and D, dacn = P2D and DB; nandp and nandn are their inverses.
xm1   nandp  P2D   x1     VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum logic
xm2   x1     D     VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xm3   nandp  P2D   VDD    VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xm4   nandp  D     VDD    VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xm5   dacp   nandp VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xm6   dacp   nandp VDD    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1

xm7   nandn  P2D   x2     VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xm8   x2     DB    VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xm9   nandn  P2D   VDD    VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xm10  nandn  DB    VDD    VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
xm11  dacn   nandn VSS    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xm12  dacn   nandn VDD    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ---------------------------------------------------------------- positive side
* Input and VCM nodes sit near 0.5 V, where neither device alone conducts well
* at 1.08 V slow and cold, so they use transmission gates (about 20 kohm there).
xm13  INP    P1D   lp     VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=2  $ input gate, INP 0.2 to 0.8 V
xm14  INP    P1DB  lp     VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=2
xm15  rp     P1    VCM    VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=2  $ top plate to VCM, opens first
xm16  rp     P1B   VCM    VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=2
xm17  lp     nandp VREFP  VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ VREFP at 0.8 V, PMOS alone
xm18  lp     dacn  VREFN  VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=2  $ VREFN at 0.2 V, NMOS alone
xm19  rp     P2    VGN    VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=2  $ virtual ground near VCM
xm20  rp     P2B   VGN    VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=2
xm21  VGN    RST   VCM    VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=2  $ with SVMA1's output switches clears Ci1, tau about 1.6 us at slow_cold
xm22  VGN    RSTB  VCM    VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=2

* Unit capacitors of 1 pF, one instance per drawn unit
xc1a  rp     lp    cap_cmim  w=25.77u  l=25.77u  mm_ok=1  $ Cs1 2 pF, kT/C share of the budget
xc1b  rp     lp    cap_cmim  w=25.77u  l=25.77u  mm_ok=1
xc2a  VGN    OUTP  cap_cmim  w=25.77u  l=25.77u  mm_ok=1  $ Ci1 10 pF, a1 = 0.2
xc2b  VGN    OUTP  cap_cmim  w=25.77u  l=25.77u  mm_ok=1
xc2c  VGN    OUTP  cap_cmim  w=25.77u  l=25.77u  mm_ok=1
xc2d  VGN    OUTP  cap_cmim  w=25.77u  l=25.77u  mm_ok=1
xc2e  VGN    OUTP  cap_cmim  w=25.77u  l=25.77u  mm_ok=1
xc2f  VGN    OUTP  cap_cmim  w=25.77u  l=25.77u  mm_ok=1
xc2g  VGN    OUTP  cap_cmim  w=25.77u  l=25.77u  mm_ok=1
xc2h  VGN    OUTP  cap_cmim  w=25.77u  l=25.77u  mm_ok=1
xc2i  VGN    OUTP  cap_cmim  w=25.77u  l=25.77u  mm_ok=1
xc2j  VGN    OUTP  cap_cmim  w=25.77u  l=25.77u  mm_ok=1

* ---------------------------------------------------------------- negative side
xm23  INN    P1D   ln     VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=2
xm24  INN    P1DB  ln     VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=2
xm25  rn     P1    VCM    VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=2
xm26  rn     P1B   VCM    VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=2
xm27  ln     nandn VREFP  VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=2
xm28  ln     dacp  VREFN  VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=2
xm29  rn     P2    VGP    VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=2
xm30  rn     P2B   VGP    VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=2
xm31  VGP    RST   VCM    VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=2
xm32  VGP    RSTB  VCM    VDD  sg13_lv_pmos  w=4u    l=0.13u  ng=2

xc3a  rn     ln    cap_cmim  w=25.77u  l=25.77u  mm_ok=1
xc3b  rn     ln    cap_cmim  w=25.77u  l=25.77u  mm_ok=1
xc4a  VGP    OUTN  cap_cmim  w=25.77u  l=25.77u  mm_ok=1
xc4b  VGP    OUTN  cap_cmim  w=25.77u  l=25.77u  mm_ok=1
xc4c  VGP    OUTN  cap_cmim  w=25.77u  l=25.77u  mm_ok=1
xc4d  VGP    OUTN  cap_cmim  w=25.77u  l=25.77u  mm_ok=1
xc4e  VGP    OUTN  cap_cmim  w=25.77u  l=25.77u  mm_ok=1
xc4f  VGP    OUTN  cap_cmim  w=25.77u  l=25.77u  mm_ok=1
xc4g  VGP    OUTN  cap_cmim  w=25.77u  l=25.77u  mm_ok=1
xc4h  VGP    OUTN  cap_cmim  w=25.77u  l=25.77u  mm_ok=1
xc4i  VGP    OUTN  cap_cmim  w=25.77u  l=25.77u  mm_ok=1
xc4j  VGP    OUTN  cap_cmim  w=25.77u  l=25.77u  mm_ok=1

.ends int1_sc
