* ------------------------------------------------------------------------------
* ffsum.spice
* Passive feedforward sum at the comparator input
* ------------------------------------------------------------------------------

.subckt ffsum VDD VSS INP INN Y1P Y1N Y2P Y2N VCM SUMP SUMN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB

* ---------------------------------------------------------------- sum reset
* The sum nodes are reset to VCM in P2 and float through P1, when the bottom
* plates step to their new values. The comparator fires after P1 falls.
xm1   SUMP   P2    VCM    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ VCM node, transmission gate
xm2   SUMP   P2B   VCM    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xm3   SUMN   P2    VCM    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xm4   SUMN   P2B   VCM    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ---------------------------------------------------------------- Cff0, input path
xm5   b0p    P1    INP    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ input 0.2 to 0.8 V, transmission gate
xm6   b0p    P1B   INP    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xm7   b0p    P2D   VCM    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xm8   b0p    P2DB  VCM    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xm9   b0n    P1    INN    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xm10  b0n    P1B   INN    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xm11  b0n    P2D   VCM    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xm12  b0n    P2DB  VCM    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1

xc1   SUMP   b0p   cap_cmim  w=8.165u  l=8.165u  mm_ok=1  $ Cff0 100 fF, c0 = 1
xc2   SUMN   b0n   cap_cmim  w=8.165u  l=8.165u  mm_ok=1

* ---------------------------------------------------------------- Cff1, first integrator
* Cross-coupled: SVMA1 is off in P1 and its outputs return to VCM, so the
* bottom plate steps by -y1 when the sum is taken.
xm13  b1p    P2D   Y1N    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ y1 near VCM, transmission gate
xm14  b1p    P2DB  Y1N    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xm15  b1p    P1    VCM    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xm16  b1p    P1B   VCM    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xm17  b1n    P2D   Y1P    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xm18  b1n    P2DB  Y1P    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xm19  b1n    P1    VCM    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xm20  b1n    P1B   VCM    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1

xc3   SUMP   b1p   cap_cmim  w=18.26u  l=18.26u  mm_ok=1  $ Cff1 500 fF, c1 = 5
xc4   SUMN   b1n   cap_cmim  w=18.26u  l=18.26u  mm_ok=1

* ---------------------------------------------------------------- Cff2, second integrator
xm21  b2p    P1    Y2P    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ y2 near VCM, opens before SVMA2 turns off
xm22  b2p    P1B   Y2P    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xm23  b2p    P2D   VCM    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xm24  b2p    P2DB  VCM    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xm25  b2n    P1    Y2N    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xm26  b2n    P1B   Y2N    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xm27  b2n    P2D   VCM    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xm28  b2n    P2DB  VCM    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1

xc5   SUMP   b2p   cap_cmim  w=25.82u  l=25.82u  mm_ok=1  $ Cff2 1 pF, c2 = 10
xc6   SUMN   b2n   cap_cmim  w=25.82u  l=25.82u  mm_ok=1

* ---------------------------------------------------------------- wire loads
xw1   SUMP   VSS   cparasitic  c=10f
xw2   SUMN   VSS   cparasitic  c=10f
xw3   b0p    VSS   cparasitic  c=3f
xw4   b0n    VSS   cparasitic  c=3f
xw5   b1p    VSS   cparasitic  c=12f
xw6   b1n    VSS   cparasitic  c=12f
xw7   b2p    VSS   cparasitic  c=22f
xw8   b2n    VSS   cparasitic  c=22f

.ends ffsum
