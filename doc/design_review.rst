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
     - ``resonator`` holds x2 at +0.4 V and -0.4 V differential with the input at the DAC level and prints
       the step of x1 per cycle, ``g_measured`` and ``g_schematic`` (row ``resonator_g``). The model bench
       fits g with its sign at every corner. The planted fault ``resonator_crossed`` (switches) must fail
       ``resonator_g``, and ``resonator_cap_crossed`` (capacitors) must fail ``model_sndr``.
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
     - ``model_sndr`` at bin 127 at every corner; the model bench also prints the SNDR at each of the 15
       bins, and the datasheet plots them.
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

Review of the first cut
-----------------------

The first cut was read block by block and its whole-modulator runs were repeated with the integrator
nodes saved. The repairs below are on the schematic; each names the bench that now shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - OTA1 latched at slow_cold. The CMFB pair's gates sat at vcm, so its common source rose to 1.51 V and
       left the CMFB tail 0.11 V.
     - serious
     - A control level vcl = 0.5 V from the reference divider. The refresh capacitors store vcm - vcl, and
       the reference gates sit at vcl, in both OTAs.
     - ``ota1_dc_gain`` and ``ota1_gain_at_swing`` at every corner, on the extracted OTA1.
   * - F2
     - At fast_hot OTA1's common mode collapsed for one to five cycles about every 11 cycles, and vcm moved
       between 0.65 and 0.89 V.
     - serious
     - Ci1 closes a positive common-mode loop through the floating summing nodes, and the tail sat 5 to
       27 mV above saturation. The Cs1 top plates are reset to vci = 0.9 V, the tail is 112/2 um and the
       pair 96/1 um, so the tail keeps at least 79 mV over a summing-node common mode of 0.8 to 1.0 V.
     - ``modulator_dc`` prints the ranges of vcm, both summing-node common modes and both output common
       modes.
   * - F3
     - int1_settling was 80.5 ns at fast_hot, the typical step was 686 mV against 482 mV, and x1 spanned
       more than the ideal loop allows.
     - serious
     - The held first integrator rang at about 400 MHz through every ph1, because the compensation loop
       through the cascode node had no phase left with the light hold-phase load. Both OTAs now use Miller
       compensation with a nulling resistor. The bench starts x1 where the loop holds it and checks that it
       rests. The error of the 0.48 V step now falls from 10% to 1% in 4.6 ns and from 1% to 0.05% in
       13 ns at typical, close to one exponential (time constant about 3.7 ns), with no slow tail; at
       slow_cold the same points come at 16.3, 23.3 and 39.3 ns (``int1_settle``, schematic).
     - ``int1_settling``, ``int1_steady_start`` and ``int1_a1`` (a1 within 2% of Cs1/Ci1) at every corner.
       ``int1_settle`` also prints b and c. ``int1_settling_swing`` read 60.01 ns at typical while the
       three cases of the bench shared one pair of references; with its own references, supply and clock
       for each case it is met at every corner (see the note on int1_settle's shared references).
   * - F4
     - The noise estimate was 81 uV, with the cascodes above the pair and a referral factor of 2.56.
     - serious
     - The noise bench reads the summing node with the ph2 switches in place, refers it by 1 + Ct/Cs1 with
       Ct measured, counts the kT/C of both phases and prints the five largest contributors. With Miller
       compensation the cascodes no longer inject at the compensation node.
     - ``input_noise`` at every corner. A known-answer case (an ideal amplifier with a 1 mV offset in a
       clocked integrator) reads back the referral factor within 2% and fails a factor of 2.
   * - F5
     - The loop-gain benches multiplied the OTA gain by a fixed feedback factor and counted Ci1's
       feedthrough as loop gain.
     - moderate
     - Return ratio by double injection at the pair gates of the held integrators, in both phases.
     - ``ota1_loop`` and ``ota2_loop``.
   * - F6
     - The AC operating points lay 34 to 50 mV from the clocked circuit's, and the output common mode sat
       49 mV above vcm.
     - moderate
     - The PMOS load diode has its own cascode, so the load current follows the diode at every corner, and
       the load width centres the CMFB injection.
     - ``ota1_op_distance``, ``ota1_hold_op_distance`` and ``ota1_cm_error`` at every corner. OTA2 has
       no such rows: its output common mode sits up to 65 mV above vcm at slow_cold and its clocked summing
       node 13 to 38 mV above the fixture's, which leaves more than 0.2 V to its 0.70 V clipping level
       at the 0.42 V x2 peak, and its margins of 78 degrees or more can't move with so small a shift.
   * - F7
     - The resonator measured 1.65e-3 at typical and 0.96e-3 at fast_hot against 1.45e-3.
     - moderate
     - The hold-phase ringing of F3 moved x1. The resonator bench starts x1 where the second integrator
       stays still and reads after ten cycles.
     - ``resonator_g`` (within 10% of Cg/Ci1 at the corner's capacitor edge growth) at every corner. The
       fault ``resonator_crossed`` takes x2 from the opposite side and must fail it.
   * - F8
     - Mismatch sample 2 settled after the 16 warm-up cycles.
     - moderate
     - The latch and ringing of F2 and F3 were the slow states.
     - ``modulator_dc`` prints ``mean_error_late`` over cycles 40 to 215 beside ``mean_error``.
   * - F9
     - No gain against output swing and no clipping level for either OTA.
     - serious
     - ``ota1_ac`` and ``ota2_ac`` print the gain at 0.1 to 0.75 V per side and the clipping level, the
       last swing with 62 dB.
     - ``ota1_gain_at_swing`` and ``ota2_gain_at_swing`` at every corner.
   * - F10
     - The clock, comparator and DAC control benches had no row and never ran.
     - moderate
     - Rows of the project's own.
     - ``clock_gap_ph1_ph2``, ``clock_gap_ph2_ph1``, ``comparator_wrong_decisions``,
       ``comparator_decision_time``, ``dacctl_select_delay`` and ``dacctl_logic`` at every corner.

Review of the changes after the first cut
-----------------------------------------

The planned changes went to reviewers who had no part in them and saw only the requirements, the plan
and the note of the changes. The first worked cases through the common-mode level, the latch mechanism,
the vcm buffer, the stability method and the noise plan (P1 to P9). The second reviewed the move to
Miller compensation (Q1 to Q6). Earlier findings on the repair plan itself are C1 to C5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With compensation at the cascode nodes the summing node's noise sat near the floor that Cc sets, and
       the cascodes gave more than the pair.
     - serious
     - Miller compensation (see F3); the noise is measured with its contributors.
     - ``input_noise`` and its five largest contributors.
   * - C2
     - The flicker line referred through a continuous amplifier read about twice too high.
     - serious
     - All OTA noise is read at the summing node and referred by 1 + Ct/Cs1.
     - The known-answer case of the noise referral.
   * - C3
     - A vcm buffer alone treats a symptom of the common-mode latch.
     - serious
     - The latch is removed at its cause (F2); vcm and vci are buffered as well.
     - ``modulator_dc`` ranges of vcm and the common modes.
   * - C4
     - Lowering the bandwidth for noise would break settling, and a slow tail set the first cut's 80 ns.
     - serious
     - The slow tail was the hold-phase ringing (F3). The loop crosses unity near 60 MHz.
     - ``int1_settling`` at every corner.
   * - C5
     - The typical step and the x1 span were 1.4 and 1.3 times the capacitor ratio's.
     - serious
     - Both came from the hold-phase ringing.
     - ``int1_a1`` and ``int1_steady_start``.
   * - P1
     - A larger Cc does not cure noise that the cascodes dominate, since their share does not depend on Cc.
     - serious
     - Miller compensation removes the cascodes' path to the summing node.
     - ``input_noise`` contributors, where the cascodes no longer appear among the five largest.
   * - P2
     - Slew of 25 V/us per side at slow_cold, the 140 uA tail and Cc of 3 pF can't fit the current budget.
     - serious
     - Settling measured at every corner replaces the slew target, with Cc of 2.1 pF.
     - ``int1_settling`` and ``int1_settling_swing``.
   * - P3
     - The larger tail alone leaves slow_cold in triode after a 0.1 V dip of the summing nodes.
     - serious
     - The Cs1 top plates are reset to vci = 0.9 V, with the cascode bias raised to keep the pair's drain
       headroom.
     - ``modulator_dc`` summing-node range and the ``ota1_loop`` margins against the common-mode latch.
   * - P4
     - A one-sided injection mixes the differential and common-mode loops, and the common-mode loop has an
       open-loop right-half-plane pole from the path through Ci1.
     - moderate
     - Antiphase probes for the differential loop and a separate probe at the CMFB sense gate; the bench
       also prints how far the CMFB can weaken before the common mode latches.
     - ``ota1_loop`` and ``ota2_loop`` (``cm_low_gain_margin_db``).
   * - P5
     - The planned vcm bench would cancel opposite-side charges, and a PMOS-input buffer lacks headroom
       when cold.
     - moderate
     - The load bench kicks with same-sign offsets of both polarities, and the buffer has an NMOS input.
     - ``vcm_load``.
   * - P6
     - Bandwidth alone does not explain the slow settling tail.
     - moderate
     - Found: the hold-phase ringing (F3).
     - ``int1_settle``.
   * - P7
     - The measured x1 span with the common-mode error approaches the swing budget.
     - moderate
     - Gain against swing is measured to 0.75 V per side; both OTAs keep 62 dB to at least 0.70 V.
     - ``ota1_gain_at_swing``, ``ota2_gain_at_swing`` and the clipping levels.
   * - P8
     - The vcl figures did not agree, and vcl is unbuffered.
     - minor
     - The operating point now reports the output common mode, within 20 mV of vcm for OTA1 at every
       corner; vcl carries only gate and refresh charge.
     - ``ota1_cm_error``.
   * - P9
     - The summing-node noise target of 160 uV rms gives 21.6 uV in band.
     - minor
     - The target is 148 uV rms at 105 C.
     - ``input_noise``.
   * - Q1
     - With Rz of 1 kohm the hold-phase loop gain flattens a few dB under unity above the zero, and the gain
       margin falls to 9 dB at slow_cold.
     - moderate
     - Rz is 0.7 kohm, inside the window between 1/(k gm9) and the shelf.
     - ``ota1_hold_phase_margin`` and ``ota1_hold_crossings``; the bench prints the gain margin.
   * - Q2
     - Cc no longer sets the noise: the second stage and Rz add terms that Cc does not scale.
     - moderate
     - The noise is measured at every corner with its contributors.
     - ``input_noise``.
   * - Q3
     - The per-side slew with Miller compensation is about 20 V/us at typical, under the 25 V/us target.
     - moderate
     - As P2.
     - ``int1_settling``.
   * - Q4
     - The note said Cc runs to the first-stage output of the other side, which would be positive feedback.
     - minor
     - The wording follows the schematic, the same path.
     - Review of the schematic.
   * - Q5
     - The note's figures were stale against the schematic.
     - minor
     - Updated, with their runs named here.
     - This table.
   * - Q6
     - The zero bound left out the level shift's division and temperature.
     - minor
     - Stated as 1/(k gm9).
     - ``ota1_loop`` at every corner.

Review of the later work
------------------------

The plan's later sections (the sinc3 decimator, the narrow-band setting and compensation at the cascode
node) went to a reviewer who had no part in them, with the requirements and the whole plan. Cases were
worked with the ideal loop and a bit-exact model of the decimator, and no circuit was simulated. No
requirement was eased. The decimator, its logic fault and the narrow setting are not built yet, so D1 to
D3 are fixes to the plan only. They stay on ``signoff/pending`` under ``bandwidth_setting``,
``sinc3_decimator``, ``fault_logic`` and ``anosdm:spec:decimator_*``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The narrow setting gated Cg on ph1d and ph2d, which also drive the input switches, the DAC selects
       (s1p = ph2d AND y1) and the non-overlap latch of the clock generator (a2 = NOR(clkp, ph1d)).
       Holding ph1d high stops ph2, and holding ph2d low opens the loop.
     - serious
     - Cg gets phase pairs of its own (ph1d OR narrow, ph2d AND NOT narrow, with their complements) from
       anosdm_dacctl on new int1 ports, and narrow is registered on a clk edge.
     - Not built (``bandwidth_setting``). The plan runs the resonator bench with narrow high (g near 0)
       and low (g as now) and ``modulator_dc`` with narrow high at every corner, and leaves
       ``clockgen_phases`` as it is.
   * - D2
     - With a free-running counter, a change from R = 256 to 64 one to three bits after a count of 63, 127
       or 191 leaves a stale third-integrator value in the oldest comb register. Nine of the 256 change
       phases then give a wrong word with valid high, and one change in each direction finds it 3.5% of
       the time.
     - moderate
     - A change of narrow restarts the counter and clears the combs.
     - Not built (``sinc3_decimator``). The plan's bench changes narrow at every counter phase in both
       directions, and ``decimator_failures`` counts the wrong words.
   * - D3
     - A flow script that runs its own STA prints setup and hold only, so the recovery and removal of the
       asynchronous reset are never judged.
     - serious
     - No configuration of kind block is added, because logic follows the project's rule of command
       benches without corners that print the flow's own figures. The SDC sets the 5% derate and keeps
       the recovery and removal checks enabled (the default of this OpenSTA), so the flow's final timing
       carries them and the script only reads the flow's reports.
     - Not built (``sinc3_decimator``). The rows ``decimator_setup_slow``, ``decimator_setup_fast``,
       ``decimator_hold_slow`` and ``decimator_hold_fast``, and the reset test in Icarus
       (``decimator_reset``).
   * - D4
     - Compensation at the cascode node had been dropped for Miller compensation with nothing on the
       pending list, although the plan's own figures put it within reach. A gm3 of about 2.4 mS, 2.7
       times the Miller design's, costs 100 to 230 uA, for 0.85 to 0.98 mA against the 1.0 mA row.
     - serious
     - The topology stays on the pending list until it lands or three recorded attempts show it out of
       reach. The cascode's gm/ID is chosen for the margin of the supply row and its extra current
       sources for low noise. Both OTA schematics now compensate at the cascode nodes, after four
       recorded attempts (see the note on compensation at the cascode nodes, restored).
     - The OTA rows of both phases, ``int1_settle``, ``noise`` and the supply current of
       ``modulator_dc`` on the cascode-node schematics with estimated loads, set beside the Miller
       design in the comparison table of the plan's changes (Compensation at the cascode nodes
       restored). The OTA1 rows are judged on the extraction of the redrawn cascode-node layout.
   * - D5
     - The last clean-clone CI run took 29 min 43 s, 17 s under the aim, and the decimator's flow, the
       reset test and the narrow runs add to it.
     - moderate
     - One fit per corner serves both settings, the whole-modulator runs are made cheaper first, and
       every added run is counted. The whole-modulator runs now use device bypass with a 2 ns step limit
       between edges. At typical with the extracted OTA1 a ``modulator_dc`` run fell from 343 to 206
       CPU-s with the same means (see the note on where the whole-modulator run spends its time).
     - The CPU and wall time of a clean-clone CI run, recorded with each set of results. The last one
       recorded, of commit ae5c249, precedes the cheaper runs.

Review of the built modulator
-----------------------------

The design at commit eab9bf3 was reviewed once it met every row of the specification. Its clean-clone
CI was run again, the first OTA's schematic, layout script and extraction were read, and the noise and
SNDR figures were recomputed by other means (a hand calculation from the netlist, copies of the noise
deck and periodograms of the model's bitstream). Layout figures come from the extraction of the drawn
OTA1 at that commit.

OTA1 has since been redrawn for the cascode-node schematic, and the fixes of B1 to B5 are in that
layout.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The pair's p+ guard ring is also the vss return of the bias mirror (about 190 uA) and, through the
       core ring, of the second stage and the CMFB diode (over 300 uA). The switch ring is joined to the
       core ring in metal, there is no quiet tie and no n-well ring, and the capacitors lie over untied
       substrate. sump and sumn see 6.41 and 7.14 fF to vss, so substrate noise reaches the input
       differentially.
     - serious
     - Every NMOS band of the redrawn OTA1 has its own p+ ring. The pair's ring carries no current and
       meets the mirror's ring at one point, and the sinks, the second stage with the CMFB diode and the
       switches each return to the vss pin on their own met3. The capacitor arrays have dummy rings on
       vss.
     - ``int1_supply_vdd`` and ``int1_supply_vss`` (``int1_supply`` on the extracted OTA1 at typical),
       where ripple on vss moves the chip against the board's references as ground bounce and substrate
       noise do.
   * - B2
     - C_SH has its bottom plate (met3) on g9 and g10, so 17 fF of g9's 37 fF goes to the substrate,
       which divides the level shift and couples substrate noise to the second-stage gate. C_B's bottom
       plate is switched onto g9 in ph2, and Cc's sits on the Rz side, not on the output. Only Ci1 is
       the right way round.
     - serious
     - Every MIM has its bottom plate on the low-impedance side, in both OTA schematics and in the
       redrawn OTA1. C_SH, C_B and the CMFB refresh and sense capacitors have their top plates on the
       gate side, Cc and Ci1 their bottom plates on the output.
     - LVS of the ``ota1`` configuration against the plate order of ``analog/anosdm_ota1.spice``. The
       kit's LVS setup declares no permutation for cap_mim_m3_1, so LVS tells the plates apart.
   * - B3
     - Only the pair is matched. The CMFB injectors into a1 and a2 sit at opposite ends of their row
       (centroids -5.04 and +5.04 um), the loads m5 and m6 are separate two-finger islands without
       dummies, and every bias trunk runs on one side. g10 sees 1.57 fF to vcl against 0.14 fF for g9,
       g9 sees 1.31 fF to cd against none for g10, and sumn 0.62 fF to ib against 0.23 fF. Mismatch
       between the halves is the plan's first route for supply ripple.
     - serious
     - The redrawn OTA1 places the pair, the loads and the injectors in common-centroid rows with
       dummies, and doubles every bias trunk about the pair's axis.
     - The layout script asserts the common centroid of each array, ``tests/test_layout_centroid.py``
       (a reordered finger list must fail), and ``int1_supply_vdd`` and ``int1_supply_vss``.
   * - B4
     - sump runs 36.05 um and sumn 33.37 um, side by side, with sumn's drops crossing sump. Ci1 and C_SH
       are single plates per side 91 and 102 um apart, mirrored but not common-centroid, with no unit
       cells or dummy plates.
     - serious
     - The summing-node tracks swap sides at the pair's centre and leave it at mirrored points for
       mirrored feeds into the Ci1 array. Ci1 and C_SH are cross-coupled quads of unit cells inside
       dummy rings.
     - The layout script's centroid assertions on the Ci1 and C_SH arrays,
       ``tests/test_layout_centroid.py``, and the ``int1_supply`` rows.
   * - B5
     - Nothing measured the layout's asymmetry. LVS merges fingers and the script asserted no centroid
       (AAAABBBB would pass every check), the extraction is capacitance only, and the drawn
       configuration's row is DC gain, which wiring capacitance cannot move.
     - serious
     - Rows on the drawn halves' asymmetry, and centroid assertions in the layout script.
     - ``int1_supply_vdd`` and ``int1_supply_vss``, at most 4e-4 V/V at 30 kHz on the extracted OTA1
       without mismatch, and ``tests/test_layout_centroid.py``.
   * - B6
     - The transient fit resolved only 2.8e-3 per volt (reltol over a 50 mV step). An additive coupling
       at that floor puts 20 mV of ripple at -83 dBFS, 3 dB from the stretch limit, so the -90 dBFS of
       ``supply_spur`` rested on the .ac of the held circuit, which cannot see charge injected by
       vdd-high clocks. Two modulation terms under the floor (supply_a1_per_v -1.1e-4,
       supply_dac_per_v 8.3e-4) were used as if resolved, and the additive term's phase was dropped.
     - serious
     - Two clocked runs of both integrators with ripple of opposite sign on vdd at 427 kHz, fitted for
       the magnitude and phase of each term. A term under its resolution (three standard errors) enters
       the model at the resolution, with the phase that was read (see the note on the supply coupling
       of the model under its fit's resolution).
     - ``supply_resolution`` and ``supply_resolution_mismatch``, at most 300 ppm, from the ripple fit of
       ``benches/fit_transient.py``. ``tests/test_supply_fit.py`` plants a sampling capacitor on vdd at
       each integrator and must recover it within 10% and at its phase.
   * - B7
     - A noiseless 50 ohm source in the sampling loop left the switches R_sw/(R_sw + 50) of kT/C, and the
       ph2 noise was read as the summing-node voltage, which the OTA holds, not as the charge that leaves
       Cs1. The bench read 18.7 uV in band (typical, extracted OTA1, CI run of ae5c249) where a hand
       calculation from the netlist gives 20.1 to 21.6 uV, and the model inherited it.
     - moderate
     - Both phases read charge through a 0 V source beyond the closed top-plate switch, ph1 is fed by an
       ideal source, and the white noise is integrated to 1 THz (see the note on the noise bench's
       under-read kT/C).
     - ``input_noise``. ``tests/test_noise_referral.py`` runs the bench's own deck on ideal 100 ohm
       switches, where both phases must read kT (Cs1 + Ct) within 2%.
   * - B8
     - ``model_sndr`` was one noise realization. Seeds 2 to 9 give 72.80 to 73.98 dB (mean 73.34,
       sigma 0.35) against 73.55 dB for seed 1 (model, typical), and the worst of the 15 bins lies about
       2 sigma above 72 dB.
     - serious
     - ``model_sndr`` reads the worst of eight noise seeds at bin 127, and the model bench prints their
       mean and spread beside it.
     - ``model_sndr`` (``sndr_db`` of ``benches/model_bench.py``), the worst-seed test in
       ``tests/test_supply_fit.py`` and the seed test in ``tests/test_model.py``.
   * - B9
     - The supply fit referred OTA2's coupling with b = 0.625 and c = 0.5 typed in, while the same run
       fitted 0.632 and 0.5045. The clip levels were points of a typed grid, and clip2 was its top
       (0.75 V) with 82.8 dB of gain still there.
     - moderate
     - The supply fit takes b and c from the same run. Each clip level is interpolated where the gain
       falls to 62 dB, and the gain sweep goes on past the bench's grid in 50 mV steps until it does.
     - The model bench prints ``fit_b``, ``fit_c``, ``fit_clip1_v`` and ``fit_clip2_v``.
       ``tests/test_model.py`` checks the interpolation, the error for a curve that never falls to
       62 dB and the sweep past the grid.
   * - B10
     - Miller compensation with a nulling resistor stood where the specification names the cascode node,
       with no pending row.
     - serious
     - As D4.
     - As D4.
   * - B11
     - At ss, 105 C with the passives low, M4c and M2n leave saturation at 1.62 V and the bias currents
       move 2.97% over supply.
     - serious
     - Low-Vt M1c, smaller drops, wider PMOS cascodes.
     - ``bias_supply_crossing`` in ``signoff/bias.toml``.
