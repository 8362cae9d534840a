.. ------------------------------------------------------------------------------
.. symmetry.rst
.. Symmetry record of the first integrator, by layout/symmetry.py
.. ------------------------------------------------------------------------------

Symmetry of the drawn first integrator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tables below were written by ``layout/symmetry.py`` (``make symmetry``) from Magic's extraction of ``int1`` (``signoff extract signoff/int1.toml int1``) as drawn at commit 68e19dc. Only wiring capacitance is counted, not that of the devices.

Aims
^^^^

The aims and their outcome are listed below.

===============================================  =========================  =======
Aim                                              Figure                     Outcome
===============================================  =========================  =======
Virtual grounds within 2 %                       0.1 %                      met
SVMA1 inputs to tp within 2 %                    0.2 %                      met
SVMA1 inputs to tn within 2 %                    0.0 %                      met
PMOS mirror gates within 5 %                     0.7 %                      met
NMOS mirror gates within 5 %                     0.6 %                      met
Sampling nodes across the halves at most 1 fF    xsc_rp to xsc_rn, 0.82 fF  met
Clock to input or virtual ground at most 0.5 fF  P2DB to vgn, 0.35 fF       met
===============================================  =========================  =======

Differential pairs
^^^^^^^^^^^^^^^^^^

Each pair's figures in fF are listed below, with their difference in per cent of the smaller. A net's figure is its total wiring capacitance, and a pair of nets gives their coupling.

==================  ==============  ======  ==============  ======  ==============  =======  =======
Pair                Positive        fF      Negative        fF      Difference (%)  Aim (%)  Outcome
==================  ==============  ======  ==============  ======  ==============  =======  =======
Virtual grounds     vgn             480.26  vgp             479.89  0.1             2        met
SVMA1 inputs to tp  vgn to xamp_tp  60.19   vgp to xamp_tp  60.33   0.2             2        met
SVMA1 inputs to tn  vgn to xamp_tn  3.33    vgp to xamp_tn  3.33    0.0             2        met
PMOS mirror gates   xamp_gpp        76.87   xamp_gpn        77.43   0.7             5        met
NMOS mirror gates   xamp_gnp        98.60   xamp_gnn        99.17   0.6             5        met
Cs1 top plates      xsc_rp          122.60  xsc_rn          122.50  0.1
Cs1 bottom plates   xsc_lp          131.62  xsc_ln          131.53  0.1
Outputs             OUTP            333.58  OUTN            333.01  0.2
==================  ==============  ======  ==============  ======  ==============  =======  =======

Couplings between the halves
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Every coupling above 0.1 fF from a net of the positive half to one of the negative half is listed below.

=========  =========  =====
Positive   Negative   fF
=========  =========  =====
vgn        vgp        33.26
xamp_gnp   xamp_gnn   20.80
xamp_gpp   xamp_gpn   15.61
OUTP       OUTN       13.17
xamp_ynp   xamp_xnn   8.78
xamp_xnp   xamp_ynn   8.78
vgn        xamp_gnn   7.95
xamp_gnp   vgp        7.95
xamp_xnp   xamp_gnn   7.58
xamp_gnp   xamp_xnn   7.58
xamp_ypp   xamp_xpn   6.92
xamp_xpp   xamp_ypn   6.92
xamp_gnp   xamp_cnn   6.80
xamp_cnp   xamp_gnn   6.80
xamp_ynp   xamp_ynn   6.20
xamp_xpp   xamp_gpn   5.94
xamp_gpp   xamp_xpn   5.94
xamp_xnp   xamp_xnn   5.70
xamp_gpp   xamp_cpn   5.46
xamp_cpp   xamp_gpn   5.45
xamp_ypp   xamp_ypn   4.96
xamp_xpp   xamp_xpn   4.59
xamp_cnp   xamp_cnn   4.42
vgn        xamp_gpn   4.21
xamp_gpp   vgp        4.21
xsc_dacp   xsc_dacn   4.01
xamp_cpp   xamp_cpn   3.59
OUTP       vgp        2.81
vgn        OUTN       2.80
xsc_lp     vgp        2.17
vgn        xsc_ln     2.17
xsc_nandp  xsc_dacn   1.46
xsc_dacp   xsc_nandn  1.46
xamp_ynp   xamp_gnn   1.04
xamp_gnp   xamp_ynn   1.04
xamp_cpp   OUTN       0.88
OUTP       xamp_cpn   0.88
xsc_rp     xsc_rn     0.82
xamp_gpp   OUTN       0.70
OUTP       xamp_gpn   0.70
xamp_ypp   xamp_gpn   0.67
xamp_gpp   xamp_ypn   0.67
xamp_gnp   OUTN       0.54
OUTP       xamp_gnn   0.54
xsc_lp     xsc_ln     0.52
xamp_xpp   xamp_cpn   0.48
xamp_cpp   xamp_xpn   0.48
OUTP       xsc_ln     0.45
xsc_lp     OUTN       0.45
xsc_x1     xsc_dacn   0.38
xsc_dacp   xsc_x2     0.38
xamp_xnp   xamp_cnn   0.35
xamp_cnp   xamp_xnn   0.35
vgn        xsc_rn     0.31
xsc_rp     vgp        0.31
xsc_rp     OUTN       0.30
OUTP       xsc_rn     0.30
xsc_rp     xsc_ln     0.27
xsc_lp     xsc_rn     0.27
xamp_cnp   OUTN       0.18
OUTP       xamp_cnn   0.18
xsc_rp     xsc_dacn   0.10
xsc_dacp   xsc_rn     0.10
xamp_ypp   xamp_cpn   0.10
xamp_cpp   xamp_ypn   0.10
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
P2D        0.00  0.00  0.24  0.24
P2DB       0.00  0.00  0.35  0.35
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
vgn       VSS       289.55  288.89       +0.66
OUTP      VSS       261.30  260.68       +0.62
vgn       xamp_tp   60.19   60.33        -0.14
xamp_gnp  xamp_xnp  0.35    0.49         -0.14
xamp_xnp  xamp_ynp  0.14    0.28         -0.14
xamp_xpp  xamp_ypp  0.21    0.35         -0.14
xamp_gpp  xamp_xpp  0.73    0.87         -0.14
xamp_cnp  xamp_gnp  0.42    0.55         -0.14
xamp_cpp  xamp_gpp  0.74    0.88         -0.14
xamp_gnp  xamp_tp   21.09   21.22        -0.13
xsc_rp    VSS       74.55   74.42        +0.13
xamp_gnp  xamp_tpg  0.28    0.40         -0.12
========  ========  ======  ===========  ===============
