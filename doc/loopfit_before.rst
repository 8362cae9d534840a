.. ------------------------------------------------------------------------------
.. loopfit_before.rst
.. Loop fit against the model, written by benches/loopfit.py
.. ------------------------------------------------------------------------------

The table below is that of slow_hot, from 890 fitted cycles of the run on commit 4e73f3a (652,833 time points, 2,212,978 Newton iterations, 3,480 s of transient analysis).

.. list-table::
   :header-rows: 1
   :widths: 22 20 13 13 32

   * - Term
     - Transistors
     - Model
     - Model, no settling table
     - Model's entries
   * - *First integrator*
     -
     -
     -
     -
   * - a1 from the input
     - 0.199050 +- 0.000001
     - 0.199756
     - 0.199755
     - A1 with ``svma1_gain`` and ``svma1_beta``, less the slope of ``settling``
   * - a1 from the DAC
     - 0.199055 +- 0.000001
     - 0.199757
     - 0.199757
     - the same
   * - Leak (1e-3)
     - -1.931 +- 0.008
     - -0.202
     - -0.208
     - ``svma1_gain`` and the rows of ``settling`` from a non-zero y1
   * - Cubic term (V^-2)
     - -0.0007 +- 0.0004
     - 0.0020
     - 0.0019
     - the curvature of ``svma1_gain``
   * - Constant (uV)
     - 31.0 +- 0.3
     - -0.9
     - -0.1
     - ``svma1_offset_v`` times a1, ``settling`` at zero step
   * - Rms residue (uV)
     - 8.3
     - 1.4
     - 1.3
     - the model's terms beyond the fit
   * - One-step error of the model, rms (uV)
     - 293.2
     -
     -
     - the model's update on the transistors' states
   * - The same with the transistors' linear terms (uV)
     - 9.1
     -
     -
     - the model's gain, DAC, leak and constant terms replaced by the fit's
   * - *Second integrator*
     -
     -
     -
     -
   * - a2
     - 0.499877 +- 0.000001
     - 0.499029
     - 0.499029
     - A2 and P2 with ``svma2_gain``
   * - DAC term (1e-6)
     - -2.69 +- 0.25
     - -0.46
     - -0.46
     - none
   * - Leak (1e-3)
     - -0.680 +- 0.004
     - -0.615
     - -0.615
     - ``svma2_gain``
   * - Cubic term (V^-2)
     - -0.0002 +- 0.0002
     - -0.0017
     - -0.0017
     - the curvature of ``svma2_gain``
   * - Constant (uV)
     - 0.0 +- 0.1
     - -0.0
     - -0.0
     - none
   * - Rms residue (uV)
     - 2.6
     - 0.6
     - 0.6
     - the model's terms beyond the fit
   * - One-step error of the model, rms (uV)
     - 68.2
     -
     -
     - the model's update on the transistors' states
   * - The same with the transistors' linear terms (uV)
     - 2.8
     -
     -
     - the model's gain, DAC, leak and constant terms replaced by the fit's

The table below is that of typical, from 890 fitted cycles of the run on commit 4e73f3a (682,818 time points, 2,322,304 Newton iterations, 3,643 s of transient analysis).

.. list-table::
   :header-rows: 1
   :widths: 22 20 13 13 32

   * - Term
     - Transistors
     - Model
     - Model, no settling table
     - Model's entries
   * - *First integrator*
     -
     -
     -
     -
   * - a1 from the input
     - 0.199033 +- 0.000001
     - 0.199817
     - 0.199817
     - A1 with ``svma1_gain`` and ``svma1_beta``, less the slope of ``settling``
   * - a1 from the DAC
     - 0.199034 +- 0.000000
     - 0.199817
     - 0.199817
     - the same
   * - Leak (1e-3)
     - -2.028 +- 0.005
     - -0.153
     - -0.152
     - ``svma1_gain`` and the rows of ``settling`` from a non-zero y1
   * - Cubic term (V^-2)
     - 0.0017 +- 0.0003
     - 0.0005
     - 0.0004
     - the curvature of ``svma1_gain``
   * - Constant (uV)
     - 37.8 +- 0.2
     - -0.3
     - -0.1
     - ``svma1_offset_v`` times a1, ``settling`` at zero step
   * - Rms residue (uV)
     - 5.2
     - 0.4
     - 0.4
     - the model's terms beyond the fit
   * - One-step error of the model, rms (uV)
     - 331.3
     -
     -
     - the model's update on the transistors' states
   * - The same with the transistors' linear terms (uV)
     - 5.6
     -
     -
     - the model's gain, DAC, leak and constant terms replaced by the fit's
   * - *Second integrator*
     -
     -
     -
     -
   * - a2
     - 0.500264 +- 0.000002
     - 0.499329
     - 0.499329
     - A2 and P2 with ``svma2_gain``
   * - DAC term (1e-6)
     - -3.54 +- 0.40
     - -0.11
     - -0.11
     - none
   * - Leak (1e-3)
     - -0.365 +- 0.006
     - -0.431
     - -0.431
     - ``svma2_gain``
   * - Cubic term (V^-2)
     - 0.0011 +- 0.0003
     - -0.0004
     - -0.0004
     - the curvature of ``svma2_gain``
   * - Constant (uV)
     - 0.0 +- 0.1
     - -0.0
     - -0.0
     - none
   * - Rms residue (uV)
     - 4.3
     - 0.2
     - 0.2
     - the model's terms beyond the fit
   * - One-step error of the model, rms (uV)
     - 74.3
     -
     -
     - the model's update on the transistors' states
   * - The same with the transistors' linear terms (uV)
     - 4.5
     -
     -
     - the model's gain, DAC, leak and constant terms replaced by the fit's
