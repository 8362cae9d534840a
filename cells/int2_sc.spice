* ------------------------------------------------------------------------------
* int2_sc.spice
* Second integrator capacitors and switches
* ------------------------------------------------------------------------------

.subckt int2_sc VDD VSS Y1P Y1N VCM VGP VGN OUTP OUTN
+ P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB

* ---------------------------------------------------------------- positive side
* Every switched node sits near VCM (y1 within 0.11 V of it), so all are
* transmission gates.
xm1   Y1P    P2D   lp     VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ samples y1 while SVMA1 is on
xm2   Y1P    P2DB  lp     VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xm3   rp     P2    VCM    VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ top plate to VCM, opens first
xm4   rp     P2B   VCM    VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xm5   lp     P1D   VCM    VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ bottom plate back to VCM
xm6   lp     P1DB  VCM    VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xm7   rp     P1    VGN    VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ virtual ground of SVMA2
xm8   rp     P1B   VGN    VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xm9   VGN    RST   VCM    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ reset only
xm10  VGN    RSTB  VCM    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1

xc1   rp     lp    cap_cmim  w=18.26u  l=18.26u  mm_ok=1  $ Cs2 0.5 pF, noise here is shaped
xc2   VGN    OUTP  cap_cmim  w=25.82u  l=25.82u  mm_ok=1  $ Ci2 1 pF, a2 = 0.5

* ---------------------------------------------------------------- negative side
xm11  Y1N    P2D   ln     VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xm12  Y1N    P2DB  ln     VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xm13  rn     P2    VCM    VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xm14  rn     P2B   VCM    VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xm15  ln     P1D   VCM    VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xm16  ln     P1DB  VCM    VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xm17  rn     P1    VGP    VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1
xm18  rn     P1B   VGP    VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1
xm19  VGP    RST   VCM    VSS  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xm20  VGP    RSTB  VCM    VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1

xc3   rn     ln    cap_cmim  w=18.26u  l=18.26u  mm_ok=1
xc4   VGP    OUTN  cap_cmim  w=25.82u  l=25.82u  mm_ok=1

* ---------------------------------------------------------------- wire loads
* Bottom plates on driven nodes, about 2 % of each capacitor plus routing.
xw1   lp     VSS   cparasitic  c=15f
xw2   ln     VSS   cparasitic  c=15f
xw3   rp     VSS   cparasitic  c=8f
xw4   rn     VSS   cparasitic  c=8f
xw5   VGN    VSS   cparasitic  c=10f
xw6   VGP    VSS   cparasitic  c=10f
xw7   OUTP   VSS   cparasitic  c=25f
xw8   OUTN   VSS   cparasitic  c=25f

.ends int2_sc
