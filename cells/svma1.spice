* ------------------------------------------------------------------------------
* svma1.spice
* Switched variable-mirror amplifier of the first integrator
* ------------------------------------------------------------------------------

.subckt svma1 VDD VSS INP INN OUTP OUTN VCM ON ONB VBN VCASN VCASP

* ---------------------------------------------------------------- input pairs
* Weak inversion. Areas set by the flicker entry of the noise budget at
* slow_hot, checked with the svma1_noise bench.
xmi1   gpp    INP    tn     VSS    sg13_lv_nmos  w=80u    l=2u     ng=16  $ 2 uA, 0.05 uA/sq
xmi2   gpn    INN    tn     VSS    sg13_lv_nmos  w=80u    l=2u     ng=16
xmi3   gnp    INP    tp     tp     sg13_lv_pmos  w=186u   l=2u     ng=24  $ 2 uA, bulk on source for headroom, 2.33 times the NMOS area at 2.7 times its flicker per area
xmi4   gnn    INN    tp     tp     sg13_lv_pmos  w=186u   l=2u     ng=24

* ---------------------------------------------------------------- tails
xmt1   tn     tail   VSS    VSS    sg13_lv_nmos  w=12u    l=1u     ng=6   $ 4 uA, wide for a low saturation voltage
xmt2   tp     tpg    VDD    VDD    sg13_lv_pmos  w=30u    l=1u     ng=6   $ 4 uA, ten PMOS tail units

* PMOS tail gate, built locally so that its switches sit at the rails
xmb3   tpg    tpg    VDD    VDD    sg13_lv_pmos  w=9u     l=1u     ng=3   $ 3:10 to xmt2, since xmbs runs 20 % high at its large VDS
xmbs   tpg    VBN    nbs    VSS    sg13_lv_nmos  w=1.5u   l=2u     ng=3   $ 1 uA
xmbw   nbs    ON     VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ node at VSS
xmpu   tpg    ON     VDD    VDD    sg13_lv_pmos  w=0.5u   l=0.13u  ng=1   $ cuts the tail off, node at VDD

* Trickle current into the PMOS pair's source while the tail is off, so that tp
* stays near its on-state level instead of leaking towards VSS in a long reset.
xmtk   tp     ON     VDD    VDD    sg13_lv_pmos  w=0.3u   l=30u    ng=1

* ---------------------------------------------------------------- common-mode feedback
xcm    VDD    VSS    OUTP   OUTN   tail   ON     ONB    VBN    cmfb

* ---------------------------------------------------------------- PMOS mirror
* Unit 4u/3u, at the W/L of the bias block's cascode unit. A = 4 (MU), B = 2 (MZ),
* C = 2 (MD), so kz = 1, and MG on ML with 4 units each, so kb = 1. The units are
* twice their former count so that the output composite stays in moderate
* inversion at the class-AB peak of 1.5 times the tail. A larger kz lowered the
* phase margin and left a slow settling tail (design notes, Section 1.9).
* The cascode is as wide as MG, not MG/2, so that its gate-source voltage rises
* little at the peak and leaves the composite in saturation.
xmup   gpp    gpp    cpp    VDD    sg13_lv_pmos  w=16u    l=3u     ng=4
xmzp   cpp    gpn    VDD    VDD    sg13_lv_pmos  w=8u     l=3u     ng=2   $ cross-coupled, linear
xmdp   cpp    gpp    VDD    VDD    sg13_lv_pmos  w=8u     l=3u     ng=2   $ own gate, linear
xmlp   xpp    gpp    VDD    VDD    sg13_lv_pmos  w=16u    l=3u     ng=4
xmgp   ypp    gpp    xpp    VDD    sg13_lv_pmos  w=16u    l=3u     ng=4
xmcp   OUTP   VCASP  ypp    VDD    sg13_lv_pmos  w=16u    l=3u     ng=4

xmun   gpn    gpn    cpn    VDD    sg13_lv_pmos  w=16u    l=3u     ng=4
xmzn   cpn    gpp    VDD    VDD    sg13_lv_pmos  w=8u     l=3u     ng=2
xmdn   cpn    gpn    VDD    VDD    sg13_lv_pmos  w=8u     l=3u     ng=2
xmln   xpn    gpn    VDD    VDD    sg13_lv_pmos  w=16u    l=3u     ng=4
xmgn   ypn    gpn    xpn    VDD    sg13_lv_pmos  w=16u    l=3u     ng=4
xmcn   OUTN   VCASP  ypn    VDD    sg13_lv_pmos  w=16u    l=3u     ng=4

* ---------------------------------------------------------------- NMOS mirror
* Unit 1.4u/4.2u, at the W/L of the bias block's cascode unit, with the same
* counts as the PMOS mirror.
xmu2p  gnp    gnp    cnp    VSS    sg13_lv_nmos  w=5.6u   l=4.2u   ng=4
xmz2p  cnp    gnn    VSS    VSS    sg13_lv_nmos  w=2.8u   l=4.2u   ng=2
xmd2p  cnp    gnp    VSS    VSS    sg13_lv_nmos  w=2.8u   l=4.2u   ng=2
xml2p  xnp    gnp    VSS    VSS    sg13_lv_nmos  w=5.6u   l=4.2u   ng=4
xmg2p  ynp    gnp    xnp    VSS    sg13_lv_nmos  w=5.6u   l=4.2u   ng=4
xmc2p  OUTP   VCASN  ynp    VSS    sg13_lv_nmos  w=5.6u   l=4.2u   ng=4

xmu2n  gnn    gnn    cnn    VSS    sg13_lv_nmos  w=5.6u   l=4.2u   ng=4
xmz2n  cnn    gnp    VSS    VSS    sg13_lv_nmos  w=2.8u   l=4.2u   ng=2
xmd2n  cnn    gnn    VSS    VSS    sg13_lv_nmos  w=2.8u   l=4.2u   ng=2
xml2n  xnn    gnn    VSS    VSS    sg13_lv_nmos  w=5.6u   l=4.2u   ng=4
xmg2n  ynn    gnn    xnn    VSS    sg13_lv_nmos  w=5.6u   l=4.2u   ng=4
xmc2n  OUTN   VCASN  ynn    VSS    sg13_lv_nmos  w=5.6u   l=4.2u   ng=4

* ---------------------------------------------------------------- load
* The loop's non-dominant poles lie close to its crossover, so the differential
* load is raised by 5.6 pF a side. That takes the crossover low enough for 45 deg
* of phase margin at fast and cold, 1.32 V, with the next stage on the outputs,
* and lowers the noise bandwidth. Two capacitors across the outputs, with their
* plates swapped, leave the common mode unloaded and give both outputs the same
* plate parasitics.
xclp   OUTP   OUTN   cap_cmim      w=30.6u   l=30.6u  mm_ok=1         $ 1.41 pF
xcln   OUTN   OUTP   cap_cmim      w=30.6u   l=30.6u  mm_ok=1

* ---------------------------------------------------------------- output reset
* Transmission gates, since VCM is mid-rail. They hold the outputs at VCM while off.
xmrnp  OUTP   ONB    VCM    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xmrpp  OUTP   ON     VCM    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
xmrnn  OUTN   ONB    VCM    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xmrpn  OUTN   ON     VCM    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1

.ends svma1
