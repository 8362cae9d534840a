.. ------------------------------------------------------------------------------
.. symmetry.rst
.. Symmetry record of the first integrator, by layout/symmetry.py
.. ------------------------------------------------------------------------------

Symmetry of the drawn first integrator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tables below were written by ``layout/symmetry.py`` (``make symmetry``) from Magic's extraction of ``int1`` (``signoff extract signoff/int1.toml int1``) as drawn at commit 18bda4b. Only wiring capacitance is counted, not that of the devices.

Aims
^^^^

The aims and their outcome are listed below.

===============================================  =========================  =======
Aim                                              Figure                     Outcome
===============================================  =========================  =======
Virtual grounds within 2 %                       0.1 %                      met
SVMA1 inputs to tp within 2 %                    0.3 %                      met
SVMA1 inputs to tn within 2 %                    0.0 %                      met
PMOS mirror gates within 5 %                     0.4 %                      met
NMOS mirror gates within 5 %                     0.3 %                      met
Sampling nodes across the halves at most 1 fF    xsc_rp to xsc_rn, 0.82 fF  met
Clock to input or virtual ground at most 0.5 fF  P2DB to vgn, 0.39 fF       met
===============================================  =========================  =======

Differential pairs
^^^^^^^^^^^^^^^^^^

Each pair's figures in fF are listed below, with their difference in per cent of the smaller. A net's figure is its total wiring capacitance, and a pair of nets gives their coupling.

==================  ==============  ======  ==============  ======  ==============  =======  =======
Pair                Positive        fF      Negative        fF      Difference (%)  Aim (%)  Outcome
==================  ==============  ======  ==============  ======  ==============  =======  =======
Virtual grounds     vgn             481.58  vgp             481.18  0.1             2        met
SVMA1 inputs to tp  vgn to xamp_tp  60.18   vgp to xamp_tp  60.36   0.3             2        met
SVMA1 inputs to tn  vgn to xamp_tn  3.41    vgp to xamp_tn  3.41    0.0             2        met
PMOS mirror gates   xamp_gpp        135.47  xamp_gpn        136.01  0.4             5        met
NMOS mirror gates   xamp_gnp        162.41  xamp_gnn        162.95  0.3             5        met
Cs1 top plates      xsc_rp          122.65  xsc_rn          122.55  0.1
Cs1 bottom plates   xsc_lp          131.62  xsc_ln          131.53  0.1
Outputs             OUTP            456.02  OUTN            455.81  0.0
==================  ==============  ======  ==============  ======  ==============  =======  =======

Couplings between the halves
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Every coupling above 0.1 fF from a net of the positive half to one of the negative half is listed below.

=========  =========  =====
Positive   Negative   fF
=========  =========  =====
OUTP       OUTN       55.88
xamp_gnp   xamp_gnn   34.12
vgn        vgp        33.50
xamp_gpp   xamp_gpn   26.12
xamp_ynp   OUTN       20.48
OUTP       xamp_ynn   20.48
xamp_ynp   xamp_xnn   19.37
xamp_xnp   xamp_ynn   19.37
xamp_xnp   xamp_gnn   18.14
xamp_gnp   xamp_xnn   18.14
xamp_gnp   xamp_cnn   17.47
xamp_cnp   xamp_gnn   17.46
xamp_ypp   OUTN       16.03
OUTP       xamp_ypn   16.03
xamp_ypp   xamp_xpn   15.15
xamp_xpp   xamp_ypn   15.15
xamp_xpp   xamp_gpn   14.16
xamp_gpp   xamp_xpn   14.16
xamp_gpp   xamp_cpn   13.88
xamp_cpp   xamp_gpn   13.87
xamp_ynp   xamp_ynn   12.62
xamp_xnp   xamp_xnn   12.02
xamp_cnp   xamp_cnn   10.87
xamp_ypp   xamp_ypn   9.99
xamp_xpp   xamp_xpn   9.52
xamp_cpp   xamp_cpn   8.67
vgn        xamp_gnn   7.94
xamp_gnp   vgp        7.94
vgn        xamp_gpn   4.21
xamp_gpp   vgp        4.21
xsc_dacp   xsc_dacn   4.01
OUTP       vgp        3.14
vgn        OUTN       3.14
OUTP       xamp_gnn   2.28
xamp_gnp   OUTN       2.28
xsc_lp     vgp        2.17
vgn        xsc_ln     2.17
OUTP       xamp_gpn   1.54
xamp_gpp   OUTN       1.54
xsc_nandp  xsc_dacn   1.46
xsc_dacp   xsc_nandn  1.46
xsc_rp     xsc_rn     0.82
OUTP       xamp_cpn   0.53
xamp_cpp   OUTN       0.53
xsc_lp     xsc_ln     0.52
OUTP       xsc_ln     0.45
xsc_lp     OUTN       0.45
xsc_x1     xsc_dacn   0.38
xsc_dacp   xsc_x2     0.38
OUTP       xamp_cnn   0.37
xamp_cnp   OUTN       0.37
vgn        xsc_rn     0.31
xsc_rp     vgp        0.31
xsc_rp     OUTN       0.30
OUTP       xsc_rn     0.30
xsc_rp     xsc_ln     0.27
xsc_lp     xsc_rn     0.27
xamp_xpp   OUTN       0.25
OUTP       xamp_xpn   0.25
xamp_xnp   OUTN       0.24
OUTP       xamp_xnn   0.24
xamp_ynp   xamp_cnn   0.20
xamp_ypp   xamp_cpn   0.20
xamp_cnp   xamp_ynn   0.19
xamp_cpp   xamp_ypn   0.19
xamp_xnp   xamp_cnn   0.19
xamp_cnp   xamp_xnn   0.19
xamp_xpp   xamp_cpn   0.19
xamp_cpp   xamp_xpn   0.18
xamp_ynp   xamp_gnn   0.15
xamp_gnp   xamp_ynn   0.15
xamp_ypp   xamp_gpn   0.15
xamp_gpp   xamp_ypn   0.15
xamp_gpp   xamp_gnn   0.10
xamp_gnp   xamp_gpn   0.10
xsc_rp     xsc_dacn   0.10
xsc_dacp   xsc_rn     0.10
=========  =========  =====

Clock couplings
^^^^^^^^^^^^^^^

The coupling in fF of every clock and DAC control to each input and virtual ground is listed below.

=========  ====  ====  ====  ====
Clock      INP   INN   vgn   vgp
=========  ====  ====  ====  ====
P1         0.00  0.00  0.05  0.05
P1B        0.00  0.00  0.04  0.04
P1D        0.06  0.06  0.06  0.06
P1DB       0.08  0.08  0.06  0.06
P2         0.00  0.00  0.07  0.07
P2B        0.00  0.00  0.09  0.09
P2D        0.00  0.00  0.35  0.34
P2DB       0.00  0.00  0.39  0.38
RST        0.00  0.00  0.05  0.05
RSTB       0.00  0.00  0.07  0.07
D          0.00  0.00  0.00  0.00
DB         0.00  0.00  0.00  0.00
xsc_nandp  0.00  0.00  0.09  0.00
xsc_nandn  0.00  0.00  0.00  0.09
xsc_dacp   0.00  0.00  0.05  0.06
xsc_dacn   0.00  0.00  0.06  0.05
xsc_x1     0.00  0.00  0.00  0.00
xsc_x2     0.00  0.00  0.00  0.00
=========  ====  ====  ====  ====

Largest unmatched couplings
^^^^^^^^^^^^^^^^^^^^^^^^^^^

The couplings that differ most from their mirror image are listed below, positive half first.

========  ========  ======  ===========  ===============
Net       To        fF      Mirror (fF)  Difference (fF)
========  ========  ======  ===========  ===============
vgn       VSS       287.66  287.02       +0.64
OUTP      VSS       279.46  278.84       +0.62
vgn       xamp_tp   60.18   60.36        -0.18
vgn       xamp_tpg  0.42    0.57         -0.14
xamp_xpp  xamp_ypp  0.47    0.60         -0.14
OUTP      xamp_ynp  0.32    0.45         -0.14
xamp_xnp  xamp_ynp  0.32    0.46         -0.14
OUTP      xamp_ypp  0.45    0.59         -0.14
xamp_gnp  xamp_xnp  0.67    0.81         -0.14
xamp_gpp  xamp_xpp  1.43    1.57         -0.14
xamp_gnp  xamp_tp   21.14   21.28        -0.13
xamp_cpp  xamp_gpp  1.55    1.68         -0.13
========  ========  ======  ===========  ===============
