* ------------------------------------------------------------------------------
* svma2.spice
* Switched variable-mirror amplifier of the second integrator
* ------------------------------------------------------------------------------

.subckt svma2 VDD VSS INP INN OUTP OUTN VCM ON ONB VBN VCASN VCASP

* ---------------------------------------------------------------- input pairs
* SVMA1 scaled to a third of its current, with its mirrors at the same current
* densities, so the shared cascode gates fit. The input pairs are denser (0.25
* against 0.05 uA/sq in the NMOS pair), since their offset and noise are shaped
* by the first integrator.
xmi1   gpp    INP    tn     VSS    sg13_lv_nmos  w=5.4u   l=2u     ng=2   $ 0.67 uA, weak inversion
xmi2   gpn    INN    tn     VSS    sg13_lv_nmos  w=5.4u   l=2u     ng=2
xmi3   gnp    INP    tp     tp     sg13_lv_pmos  w=8u     l=1u     ng=2   $ 0.67 uA, bulk on source for headroom
xmi4   gnn    INN    tp     tp     sg13_lv_pmos  w=8u     l=1u     ng=2

* ---------------------------------------------------------------- tails
xmt1   tn     tail   VSS    VSS    sg13_lv_nmos  w=4u     l=1u     ng=2   $ 1.33 uA, 2:1 to the CMFB diode
xmt2   tp     tpg    VDD    VDD    sg13_lv_pmos  w=10u    l=1u     ng=2   $ 1.33 uA

* PMOS tail gate, built locally so that its switches sit at the rails
xmb3   tpg    tpg    VDD    VDD    sg13_lv_pmos  w=3u     l=1u     ng=1   $ 3:10 to xmt2, since xmbs runs 20 % high at its large VDS
xmbs   tpg    VBN    nbs    VSS    sg13_lv_nmos  w=0.5u   l=2u     ng=1   $ 0.33 uA
xmbw   nbs    ON     VSS    VSS    sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ node at VSS
xmpu   tpg    ON     VDD    VDD    sg13_lv_pmos  w=0.5u   l=0.13u  ng=1   $ cuts the tail off, node at VDD

* ---------------------------------------------------------------- common-mode feedback
xcm    VDD    VSS    OUTP   OUTN   tail   ON     ONB    VBN    cmfb

* ---------------------------------------------------------------- PMOS mirror
* Unit 0.667u/1.5u, with SVMA1's counts: A = 4 (MU), B = 2 (MZ), C = 2 (MD),
* so kz = 1, MG on ML with 4 units each, so kb = 1, and a cascode as wide as MG.
xmup   gpp    gpp    cpp    VDD    sg13_lv_pmos  w=2.667u l=1.5u   ng=4
xmzp   cpp    gpn    VDD    VDD    sg13_lv_pmos  w=1.333u l=1.5u   ng=2   $ cross-coupled, linear
xmdp   cpp    gpp    VDD    VDD    sg13_lv_pmos  w=1.333u l=1.5u   ng=2   $ own gate, linear
xmlp   xpp    gpp    VDD    VDD    sg13_lv_pmos  w=2.667u l=1.5u   ng=4
xmgp   ypp    gpp    xpp    VDD    sg13_lv_pmos  w=2.667u l=1.5u   ng=4
xmcp   OUTP   VCASP  ypp    VDD    sg13_lv_pmos  w=2.667u l=1.5u   ng=4

xmun   gpn    gpn    cpn    VDD    sg13_lv_pmos  w=2.667u l=1.5u   ng=4
xmzn   cpn    gpp    VDD    VDD    sg13_lv_pmos  w=1.333u l=1.5u   ng=2
xmdn   cpn    gpn    VDD    VDD    sg13_lv_pmos  w=1.333u l=1.5u   ng=2
xmln   xpn    gpn    VDD    VDD    sg13_lv_pmos  w=2.667u l=1.5u   ng=4
xmgn   ypn    gpn    xpn    VDD    sg13_lv_pmos  w=2.667u l=1.5u   ng=4
xmcn   OUTN   VCASP  ypn    VDD    sg13_lv_pmos  w=2.667u l=1.5u   ng=4

* ---------------------------------------------------------------- NMOS mirror
* Unit 0.333u/3u, with the same counts.
xmu2p  gnp    gnp    cnp    VSS    sg13_lv_nmos  w=1.333u l=3u     ng=4
xmz2p  cnp    gnn    VSS    VSS    sg13_lv_nmos  w=0.667u l=3u     ng=2
xmd2p  cnp    gnp    VSS    VSS    sg13_lv_nmos  w=0.667u l=3u     ng=2
xml2p  xnp    gnp    VSS    VSS    sg13_lv_nmos  w=1.333u l=3u     ng=4
xmg2p  ynp    gnp    xnp    VSS    sg13_lv_nmos  w=1.333u l=3u     ng=4
xmc2p  OUTP   VCASN  ynp    VSS    sg13_lv_nmos  w=1.333u l=3u     ng=4

xmu2n  gnn    gnn    cnn    VSS    sg13_lv_nmos  w=1.333u l=3u     ng=4
xmz2n  cnn    gnp    VSS    VSS    sg13_lv_nmos  w=0.667u l=3u     ng=2
xmd2n  cnn    gnn    VSS    VSS    sg13_lv_nmos  w=0.667u l=3u     ng=2
xml2n  xnn    gnn    VSS    VSS    sg13_lv_nmos  w=1.333u l=3u     ng=4
xmg2n  ynn    gnn    xnn    VSS    sg13_lv_nmos  w=1.333u l=3u     ng=4
xmc2n  OUTN   VCASN  ynn    VSS    sg13_lv_nmos  w=1.333u l=3u     ng=4

* ---------------------------------------------------------------- output reset
* Transmission gates, since VCM is mid-rail. They hold the outputs at VCM while off.
xmrnp  OUTP   ONB    VCM    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xmrpp  OUTP   ON     VCM    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1
xmrnn  OUTN   ONB    VCM    VSS    sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
xmrpn  OUTN   ON     VCM    VDD    sg13_lv_pmos  w=1u     l=0.13u  ng=1

* ---------------------------------------------------------------- wire loads
xcwop  OUTP   VSS    cparasitic    c=10f
xcwon  OUTN   VSS    cparasitic    c=10f
xcwip  INP    VSS    cparasitic    c=5f
xcwin  INN    VSS    cparasitic    c=5f

.ends svma2
