* ------------------------------------------------------------------------------
* bias.spice
* Tail and cascode bias for both SVMAs
* ------------------------------------------------------------------------------

.subckt bias VDD VSS IBIAS VBN VCASN VCASP

* ---------------------------------------------------------------- reference
* VBN reaches the tails through an RC low-pass (an always-on NMOS and 1 pF), so
* the gate kicks of the switched tails in both SVMAs stay off the diode.
xmn0   IBIAS  IBIAS  VSS    VSS    sg13_lv_nmos  w=1.5u   l=2u     ng=3   $ three tail units at 1 uA
xmr    IBIAS  VDD    VBN    VSS    sg13_lv_nmos  w=0.3u   l=2u     ng=1   $ filter resistor, carries no DC current
xcbn   VBN    VSS    cap_cmim      w=26u     l=26u    mm_ok=1         $ 1 pF

* ---------------------------------------------------------------- PMOS reference for the NMOS cascode branch
xmn1   vbp    VBN    VSS    VSS    sg13_lv_nmos  w=1.5u   l=2u     ng=3   $ 1 uA
xmp0   vbp    vbp    VDD    VDD    sg13_lv_pmos  w=9u     l=1u     ng=3   $ three PMOS tail units

* ---------------------------------------------------------------- NMOS cascode gate
* Series association of mirror units. Eight in series leave 0.23 to 0.31 V
* across the output composite of each mirror at rest, so that it stays saturated
* at the class-AB peak. With five it fell into triode as the current rose.
xmp1   VCASN  vbp    VDD    VDD    sg13_lv_pmos  w=9u     l=1u     ng=3   $ 1 uA
xma1   VCASN  VCASN  na1    VSS    sg13_lv_nmos  w=1u     l=3u     ng=1   $ NMOS mirror unit
xma2   na1    VCASN  na2    VSS    sg13_lv_nmos  w=1u     l=3u     ng=1
xma3   na2    VCASN  na3    VSS    sg13_lv_nmos  w=1u     l=3u     ng=1
xma4   na3    VCASN  na4    VSS    sg13_lv_nmos  w=1u     l=3u     ng=1
xma5   na4    VCASN  na5    VSS    sg13_lv_nmos  w=1u     l=3u     ng=1
xma6   na5    VCASN  na6    VSS    sg13_lv_nmos  w=1u     l=3u     ng=1
xma7   na6    VCASN  na7    VSS    sg13_lv_nmos  w=1u     l=3u     ng=1
xma8   na7    VCASN  VSS    VSS    sg13_lv_nmos  w=1u     l=3u     ng=1
xccn   VCASN  VSS    cap_cmim      w=18u     l=18u    mm_ok=1         $ 0.5 pF

* ---------------------------------------------------------------- PMOS cascode gate
xmn2   VCASP  VBN    VSS    VSS    sg13_lv_nmos  w=1.5u   l=2u     ng=3   $ 1 uA
xmb1   VCASP  VCASP  pa1    VDD    sg13_lv_pmos  w=2u     l=1.5u   ng=1   $ PMOS mirror unit
xmb2   pa1    VCASP  pa2    VDD    sg13_lv_pmos  w=2u     l=1.5u   ng=1
xmb3   pa2    VCASP  pa3    VDD    sg13_lv_pmos  w=2u     l=1.5u   ng=1
xmb4   pa3    VCASP  pa4    VDD    sg13_lv_pmos  w=2u     l=1.5u   ng=1
xmb5   pa4    VCASP  pa5    VDD    sg13_lv_pmos  w=2u     l=1.5u   ng=1
xmb6   pa5    VCASP  pa6    VDD    sg13_lv_pmos  w=2u     l=1.5u   ng=1
xmb7   pa6    VCASP  pa7    VDD    sg13_lv_pmos  w=2u     l=1.5u   ng=1
xmb8   pa7    VCASP  VDD    VDD    sg13_lv_pmos  w=2u     l=1.5u   ng=1
xccp   VDD    VCASP  cap_cmim      w=18u     l=18u    mm_ok=1         $ 0.5 pF

.ends bias
