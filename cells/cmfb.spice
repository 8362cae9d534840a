* ------------------------------------------------------------------------------
* cmfb.spice
* Switched-capacitor common-mode feedback of an SVMA
* ------------------------------------------------------------------------------

.subckt cmfb VDD VSS OUTP OUTN TAIL ON ONB VBN

* ---------------------------------------------------------------- sense capacitors
xccp   cm     OUTP   cap_cmim      w=13u     l=13u    mm_ok=1         $ 0.25 pF, top plate on the floating node
xccn   cm     OUTN   cap_cmim      w=13u     l=13u    mm_ok=1

* ---------------------------------------------------------------- offset reference
* The diode sets Vcmfb0, which the capacitors sample against VCM while the SVMA is off.
xmb    ref    ref    VDD    VDD    sg13_lv_pmos  w=1u     l=3u     ng=1   $ matched to xmf
xmrs   ref    VBN    VSS    VSS    sg13_lv_nmos  w=1u     l=2u     ng=2   $ 0.67 uA, two NMOS tail units

* Transmission gate: cm sits near VDD - 0.5 V, where neither device alone is
* strong at 1.08 V, slow and cold.
xmsn   cm     ONB    ref    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xmsp   cm     ON     ref    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1

* ---------------------------------------------------------------- tail drive
* One inversion between the sense node and the NMOS tail. A tail gate that
* followed the output common mode directly would be positive feedback, since
* the NMOS pair's current reaches the outputs as PMOS-mirror source current.
xmf    TAIL   cm     sf     VDD    sg13_lv_pmos  w=1u     l=3u     ng=1   $ strong inversion, lower gm for 60 deg of CM margin
xmfs   sf     ONB    VDD    VDD    sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ source switch, node at VDD
xmd    TAIL   TAIL   VSS    VSS    sg13_lv_nmos  w=2u     l=1u     ng=2   $ 1:6 to svma1's tail
xmpd   TAIL   ONB    VSS    VSS    sg13_lv_nmos  w=0.3u   l=0.13u  ng=1   $ cuts the tail off, node at VSS

.ends cmfb
