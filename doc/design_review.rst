Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the
plan and worked concrete cases through it. The table keeps each finding, how severe it is, what was changed
and which run now covers it. Runs named here are benches of ``signoff/anosdm.toml``; a row marked
"pending" is on ``signoff/pending`` with its measured figure.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The resonator capacitor crossed to the other side gives +g x2. The local loop then has real roots
       near 1 +- 0.03, SQNR falls to about 65 dB, and the DC rows still pass.
     - serious
     - Cg shares the top-plate node of Cs1 on the same side, is reset to vcm in ph1 and has its bottom plate
       on x2 in ph2, which subtracts.
     - ``int1_settle`` holds x2 at +0.4 V and -0.4 V differential with the input at the DAC level and prints
       the step of x1 per cycle (``resonator_step_mv``), ``g_measured`` and ``g_schematic``. The sign is
       right; the size does not match the capacitors yet, because each instance still drifts by more than
       the step (see the note on the resonator step measurement).
   * - R2
     - CMFB sense node driving the PMOS device that feeds the input devices closes a positive loop, and the
       output common mode latches to a rail at power-up.
     - serious
     - The sense device of the inversion pair drains to vss through a diode; the two devices on vcm feed the
       cascode nodes. A rising output common mode then lowers the outputs.
     - ``ota1_loop`` and ``ota2_loop`` kick the output common mode in a clocked transient and print
       ``cm_settle_ns`` and ``cm_error_mv``, beside ``cm_phase_margin_deg``.
   * - R3
     - First-integrator settling misses 60 ns at slow_cold once the loop is treated as two poles and the
       constant-gm bias halves the slew current.
     - serious
     - x1 scaled by 0.8 (a1 = 0.4, Ci1 = 2.5 pF, b = 0.625, c = 0.5, Cd2 added), OTA1 sized for a fast loop
       with 70 to 80 degrees of margin.
     - ``int1_settling`` at every corner; 24.6 ns at typical and 80.5 ns at fast_hot in the clean-clone
       CI run of commit da50991, no value at slow_cold where OTA1 latches (pending).
   * - R4
     - An input pair sized for a small summing node has twice the 1/f budget at 105 C.
     - serious
     - The pair is 48 um2 per device, and Ci1 = 2.5 pF keeps the feedback factor near 0.6 with the pair and
       switch junctions at the summing node.
     - ``input_noise`` (stretch) at every corner, an estimate from ``.noise``.
   * - R5
     - The SQNR claim was the median tone; the worst of 15 tones leaves no margin for noise.
     - serious
     - Budgets are set against the loop's ceiling, and the model bench uses bin 127.
     - ``model_sndr``, pending until the real-number model exists.
   * - R6
     - AC benches of a switched-capacitor OTA have no operating point; a large resistor moves with junction
       leakage at fast_hot and its noise swamps ``.noise``.
     - serious
     - Floating nodes get their DC from noiseless fixtures on the internal nodes: the averaged resistor
       1/(fs C) of each refresh capacitor, with the level-shift voltage vb01 - vbn2 in series, and 1 GH
       inductors for the differential feedback. DC gain is read on the plateau at 10 Hz.
     - ``ota1_ac``, ``ota1_loop`` and ``ota2_loop`` print ``op_distance_mv`` against a clocked transient at
       the end of the same phase.
   * - R7
     - DC gain at fast_hot falls by up to a third per stage under the constant-gm bias.
     - serious
     - Long channels in the PMOS loads and a cascoded first stage give about 100 dB at typical.
     - ``ota1_dc_gain`` at every corner.
   * - M1
     - A whole-modulator run costs about 7 CPU minutes, and twenty of them exceed the CI aim.
     - moderate
     - ``modulator_dc`` starts from its operating point with the clock running and limits the step to 1 ns;
       the typical runs serve three rows.
     - CPU time of each run, recorded with each change.
   * - M2
     - OTA1's swing was equal to the x1 peak at 1.62 V.
     - moderate
     - The x1 scaling brings the peak to 0.44 V per side.
     - ``ota1_ac`` prints ``dc_gain_swing_db`` with the outputs at +-0.45 V per side.
   * - M3
     - A signed mean error meets a lone maximum by its sign.
     - moderate
     - ``mean_error`` is the absolute difference.
     - ``tools/bitstream_mean.py`` and its tests with -0.01 and +0.01 in both orders.
