.. ------------------------------------------------------------------------------
.. loopfit.rst
.. Loop fit against the model, written by benches/loopfit.py
.. ------------------------------------------------------------------------------

The table below is that of slow_hot, from 890 fitted cycles of the run on commit 24b72da (644,800 time points, 2,156,839 Newton iterations, 5,085 s of transient analysis).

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
     - 0.200180 +- 0.000005
     - 0.199996
     - 0.199962
     - A1 with ``svma1_gain`` and ``svma1_beta``, less the slope of ``settling``
   * - a1 from the DAC
     - 0.200171 +- 0.000003
     - 0.199987
     - 0.199967
     - the same
   * - Leak (1e-3)
     - -2.441 +- 0.037
     - 0.035
     - -0.043
     - ``svma1_gain`` and the rows of ``settling`` from a non-zero y1
   * - Cubic term (V^-2)
     - 0.0138 +- 0.0023
     - 0.0037
     - 0.0047
     - the curvature of ``svma1_gain``
   * - Constant (uV)
     - 0.8 +- 1.2
     - 0.0
     - 0.0
     - ``svma1_offset_v`` times a1, ``settling`` at zero step
   * - Rms residue (uV)
     - 37.0
     - 2.4
     - 3.0
     - the model's terms beyond the fit
   * - One-step error of the model, rms (uV)
     - 255.9
     -
     -
     - the model's update on the transistors' states
   * - The same with the transistors' linear terms (uV)
     - 38.8
     -
     -
     - the model's gain, DAC, leak and constant terms replaced by the fit's
   * - *Second integrator*
     -
     -
     -
     -
   * - a2
     - 0.500816 +- 0.000002
     - 0.499916
     - 0.499916
     - A2 and P2 with ``svma2_gain``
   * - DAC term (1e-6)
     - -0.71 +- 0.30
     - -0.66
     - -0.66
     - none
   * - Leak (1e-3)
     - -0.083 +- 0.005
     - -0.039
     - -0.039
     - ``svma2_gain``
   * - Cubic term (V^-2)
     - -0.0019 +- 0.0003
     - -0.0028
     - -0.0028
     - the curvature of ``svma2_gain``
   * - Constant (uV)
     - -0.2 +- 0.1
     - 0.0
     - 0.0
     - none
   * - Rms residue (uV)
     - 3.0
     - 0.8
     - 0.8
     - the model's terms beyond the fit
   * - One-step error of the model, rms (uV)
     - 69.2
     -
     -
     - the model's update on the transistors' states
   * - The same with the transistors' linear terms (uV)
     - 3.0
     -
     -
     - the model's gain, DAC, leak and constant terms replaced by the fit's

The table below is that of typical, from 890 fitted cycles of the run on commit 24b72da (671,981 time points, 2,272,124 Newton iterations, 5,271 s of transient analysis).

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
     - 0.200126 +- 0.000003
     - 0.199982
     - 0.199983
     - A1 with ``svma1_gain`` and ``svma1_beta``, less the slope of ``settling``
   * - a1 from the DAC
     - 0.200098 +- 0.000002
     - 0.199986
     - 0.199983
     - the same
   * - Leak (1e-3)
     - -2.323 +- 0.016
     - -0.018
     - -0.017
     - ``svma1_gain`` and the rows of ``settling`` from a non-zero y1
   * - Cubic term (V^-2)
     - -0.0035 +- 0.0008
     - 0.0001
     - 0.0004
     - the curvature of ``svma1_gain``
   * - Constant (uV)
     - 0.3 +- 0.6
     - -0.0
     - -0.0
     - ``svma1_offset_v`` times a1, ``settling`` at zero step
   * - Rms residue (uV)
     - 18.1
     - 0.7
     - 0.2
     - the model's terms beyond the fit
   * - One-step error of the model, rms (uV)
     - 232.3
     -
     -
     - the model's update on the transistors' states
   * - The same with the transistors' linear terms (uV)
     - 19.0
     -
     -
     - the model's gain, DAC, leak and constant terms replaced by the fit's
   * - *Second integrator*
     -
     -
     -
     -
   * - a2
     - 0.500927 +- 0.000001
     - 0.499949
     - 0.499949
     - A2 and P2 with ``svma2_gain``
   * - DAC term (1e-6)
     - -1.70 +- 0.19
     - -0.07
     - -0.07
     - none
   * - Leak (1e-3)
     - 0.007 +- 0.003
     - -0.031
     - -0.031
     - ``svma2_gain``
   * - Cubic term (V^-2)
     - 0.0011 +- 0.0002
     - -0.0004
     - -0.0004
     - the curvature of ``svma2_gain``
   * - Constant (uV)
     - -0.1 +- 0.1
     - 0.0
     - 0.0
     - none
   * - Rms residue (uV)
     - 1.9
     - 0.1
     - 0.1
     - the model's terms beyond the fit
   * - One-step error of the model, rms (uV)
     - 78.4
     -
     -
     - the model's update on the transistors' states
   * - The same with the transistors' linear terms (uV)
     - 2.1
     -
     -
     - the model's gain, DAC, leak and constant terms replaced by the fit's
