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
* Unit 0.67u/1.5u. A = 2 (MU), B = 1 (MZ), C = 1 (MD), so kz = 1.
* Output composite MG on ML, 2 units each, so kb = 1. Cascode MC = MG/2.
xmup   gpp    gpp    cpp    VDD    sg13_lv_pmos  w=1.33u  l=1.5u   ng=2
xmzp   cpp    gpn    VDD    VDD    sg13_lv_pmos  w=0.667u l=1.5u   ng=1   $ cross-coupled, linear
xmdp   cpp    gpp    VDD    VDD    sg13_lv_pmos  w=0.667u l=1.5u   ng=1   $ own gate, linear
xmlp   xpp    gpp    VDD    VDD    sg13_lv_pmos  w=1.33u  l=1.5u   ng=2
xmgp   ypp    gpp    xpp    VDD    sg13_lv_pmos  w=1.33u  l=1.5u   ng=2
xmcp   OUTP   VCASP  ypp    VDD    sg13_lv_pmos  w=0.667u l=1.5u   ng=1

xmun   gpn    gpn    cpn    VDD    sg13_lv_pmos  w=1.33u  l=1.5u   ng=2
xmzn   cpn    gpp    VDD    VDD    sg13_lv_pmos  w=0.667u l=1.5u   ng=1
xmdn   cpn    gpn    VDD    VDD    sg13_lv_pmos  w=0.667u l=1.5u   ng=1
xmln   xpn    gpn    VDD    VDD    sg13_lv_pmos  w=1.33u  l=1.5u   ng=2
xmgn   ypn    gpn    xpn    VDD    sg13_lv_pmos  w=1.33u  l=1.5u   ng=2
xmcn   OUTN   VCASP  ypn    VDD    sg13_lv_pmos  w=0.667u l=1.5u   ng=1

* ---------------------------------------------------------------- NMOS mirror
* Unit 0.33u/3u.
xmu2p  gnp    gnp    cnp    VSS    sg13_lv_nmos  w=0.667u l=3u     ng=2
xmz2p  cnp    gnn    VSS    VSS    sg13_lv_nmos  w=0.333u l=3u     ng=1
xmd2p  cnp    gnp    VSS    VSS    sg13_lv_nmos  w=0.333u l=3u     ng=1
xml2p  xnp    gnp    VSS    VSS    sg13_lv_nmos  w=0.667u l=3u     ng=2
xmg2p  ynp    gnp    xnp    VSS    sg13_lv_nmos  w=0.667u l=3u     ng=2
xmc2p  OUTP   VCASN  ynp    VSS    sg13_lv_nmos  w=0.333u l=3u     ng=1

xmu2n  gnn    gnn    cnn    VSS    sg13_lv_nmos  w=0.667u l=3u     ng=2
xmz2n  cnn    gnp    VSS    VSS    sg13_lv_nmos  w=0.333u l=3u     ng=1
xmd2n  cnn    gnn    VSS    VSS    sg13_lv_nmos  w=0.333u l=3u     ng=1
xml2n  xnn    gnn    VSS    VSS    sg13_lv_nmos  w=0.667u l=3u     ng=2
xmg2n  ynn    gnn    xnn    VSS    sg13_lv_nmos  w=0.667u l=3u     ng=2
xmc2n  OUTN   VCASN  ynn    VSS    sg13_lv_nmos  w=0.333u l=3u     ng=1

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
