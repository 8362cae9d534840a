.. ------------------------------------------------------------------------------
.. symmetry_before.rst
.. Symmetry record of the first integrator, by layout/symmetry.py
.. ------------------------------------------------------------------------------

Symmetry of the first integrator before the mirrored redraw
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tables below were written by ``layout/symmetry.py`` (``make symmetry``) from Magic's extraction of ``int1`` (``signoff extract signoff/int1.toml int1``) as drawn at commit 015ffb2. Only wiring capacitance is counted, not that of the devices.

Aims
^^^^

The aims and their outcome are listed below.

===============================================  ==========================  =======
Aim                                              Figure                      Outcome
===============================================  ==========================  =======
Virtual grounds within 2 %                       13.6 %                      missed
SVMA1 inputs to tp within 2 %                    57.0 %                      missed
SVMA1 inputs to tn within 2 %                    1.1 %                       met
PMOS mirror gates within 5 %                     42.9 %                      missed
NMOS mirror gates within 5 %                     45.4 %                      missed
Sampling nodes across the halves at most 1 fF    xsc_lp to xsc_ln, 26.07 fF  missed
Clock to input or virtual ground at most 0.5 fF  P1 to INN, 10.88 fF         missed
===============================================  ==========================  =======

Differential pairs
^^^^^^^^^^^^^^^^^^

Each pair's figures in fF are listed below, with their difference in per cent of the smaller. A net's figure is its total wiring capacitance, and a pair of nets gives their coupling.

==================  ==============  ======  ==============  ======  ==============  =======  =======
Pair                Positive        fF      Negative        fF      Difference (%)  Aim (%)  Outcome
==================  ==============  ======  ==============  ======  ==============  =======  =======
Virtual grounds     vgn             308.07  vgp             350.00  13.6            2        missed
SVMA1 inputs to tp  vgn to xamp_tp  46.03   vgp to xamp_tp  72.26   57.0            2        missed
SVMA1 inputs to tn  vgn to xamp_tn  3.03    vgp to xamp_tn  3.00    1.1             2        met
PMOS mirror gates   xamp_gpp        104.45  xamp_gpn        73.07   42.9            5        missed
NMOS mirror gates   xamp_gnp        137.49  xamp_gnn        94.53   45.4            5        missed
Cs1 top plates      xsc_rp          110.19  xsc_rn          116.66  5.9
Cs1 bottom plates   xsc_lp          116.51  xsc_ln          104.28  11.7
Outputs             OUTP            280.55  OUTN            275.52  1.8
==================  ==============  ======  ==============  ======  ==============  =======  =======

Couplings between the halves
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Every coupling above 0.1 fF from a net of the positive half to one of the negative half is listed below.

=========  =========  =====
Positive   Negative   fF
=========  =========  =====
OUTP       OUTN       92.78
vgn        vgp        60.21
xamp_gnp   xamp_gnn   40.30
xamp_gpp   xamp_gpn   35.08
xsc_lp     xsc_ln     26.07
xsc_rp     xsc_rn     17.76
xsc_lp     xsc_rn     15.18
INP        INN        12.04
vgn        xamp_gnn   8.02
xamp_gnp   vgp        7.52
xsc_lp     OUTN       7.12
OUTP       vgp        7.02
xamp_gnp   xamp_cnn   6.55
D          DB         5.79
xamp_gpp   xamp_cpn   5.43
xamp_xnp   xamp_xnn   4.57
vgn        OUTN       4.22
xamp_xpp   xamp_xpn   3.64
vgn        xamp_gpn   3.51
xamp_gpp   vgp        3.33
xsc_nandp  DB         3.10
xsc_dacp   xsc_nandn  2.80
INP        xsc_ln     2.51
xamp_ynp   xamp_ynn   2.39
xsc_rp     vgp        2.12
xsc_nandp  xsc_nandn  2.10
xamp_ypp   xamp_ypn   1.93
xamp_ynp   xamp_xnn   1.59
xamp_ypp   xamp_xpn   1.55
OUTP       xamp_ynn   1.37
xamp_xnp   xamp_gnn   1.33
vgn        xsc_ln     1.27
xsc_lp     vgp        1.25
OUTP       xsc_ln     1.08
OUTP       xsc_rn     1.06
xsc_dacp   xsc_dacn   1.05
vgn        xsc_rn     0.97
xsc_rp     xsc_ln     0.95
OUTP       xamp_ypn   0.79
xsc_rp     OUTN       0.71
OUTP       xamp_gnn   0.69
xamp_cpp   xamp_gpn   0.56
xamp_xpp   xamp_ypn   0.50
OUTP       xamp_xnn   0.39
xamp_xnp   xamp_ynn   0.31
xamp_cnp   xamp_gnn   0.27
xsc_dacp   xsc_x2     0.15
xsc_rp     INN        0.15
INP        xsc_rn     0.14
vgn        DB         0.14
xsc_dacp   xsc_ln     0.13
xsc_nandp  xsc_rn     0.13
xsc_lp     INN        0.11
xsc_x1     xsc_rn     0.10
INP        vgp        0.10
=========  =========  =====

Clock couplings
^^^^^^^^^^^^^^^

The coupling in fF of every clock and DAC control to each input and virtual ground is listed below.

=========  ====  =====  ====  ====
Clock      INP   INN    vgn   vgp
=========  ====  =====  ====  ====
P1         0.07  10.88  0.08  0.08
P1B        0.00  0.13   0.08  0.08
P1D        1.55  1.74   0.08  0.08
P1DB       1.84  1.75   0.08  0.09
P2         0.08  0.07   0.21  0.15
P2B        0.00  0.00   0.12  0.11
P2D        0.07  0.06   0.31  0.18
P2DB       0.00  0.00   0.03  0.24
RST        0.08  0.07   0.20  0.23
RSTB       0.00  0.00   0.10  0.08
D          0.03  0.03   0.09  0.10
DB         0.03  0.03   0.14  0.14
xsc_nandp  0.06  0.05   0.00  0.00
xsc_nandn  0.06  0.05   0.00  0.00
xsc_dacp   0.07  0.06   0.00  0.00
xsc_dacn   0.07  0.06   0.00  0.00
xsc_x1     0.07  0.06   0.00  0.00
xsc_x2     0.07  0.06   0.00  0.00
=========  ====  =====  ====  ====

Largest unmatched couplings
^^^^^^^^^^^^^^^^^^^^^^^^^^^

The couplings that differ most from their mirror image are listed below, positive half first.

========  =======  ======  ===========  ===============
Net       To       fF      Mirror (fF)  Difference (fF)
========  =======  ======  ===========  ===============
xamp_gnp  xamp_tp  34.69   8.18         +26.51
vgn       xamp_tp  46.03   72.26        -26.22
xamp_gpp  xamp_tn  18.02   1.64         +16.38
xsc_lp    xsc_rn   15.18   0.95         +14.23
xamp_gnp  VSS      39.02   26.01        +13.01
xamp_gpp  VDD      26.90   14.94        +11.95
INP       P1       0.07    10.88        -10.81
vgn       VSS      114.34  123.73       -9.39
xamp_cnp  VSS      9.70    1.41         +8.29
xamp_cpp  VDD      8.83    2.25         +6.58
xsc_lp    VSS      31.03   37.58        -6.54
xsc_rp    VSS      35.09   28.56        +6.53
========  =======  ======  ===========  ===============
