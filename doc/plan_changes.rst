Changes to the plan after the first cut
=======================================

The first cut converted at the typical corner and failed at the other two. This note states what
changes in the architecture before the changes are built, with the measurements that led to each. All
figures come from the schematic, with ``signoff sim`` runs of the benches named, or from whole-modulator
runs of ``modulator_dc`` repeated with the integrator nodes saved.

1. Common-mode control level
----------------------------

The CMFB of each OTA is a PMOS pair whose sense device takes the capacitive sense node and whose two
reference devices feed the first stage's cascode nodes. In the first cut both the sense node and the
reference gates sat at vcm (0.8 V). At slow_cold (ss, 1.62 V, -40 C) the low-threshold PMOS devices
need about 0.71 V of source-gate voltage, so the pair's common source rose to 1.51 V and left the CMFB
tail 0.11 V: OTA1 latched with its outputs at a rail.

Change: the bias block gives a second level, vcl = 0.5 V, from a tap of the reference divider
(refn + (refp - refn)/8), decoupled by 1.8 pF. In the refresh phase each CMFB refresh capacitor is charged
between vcm (output side) and vcl (sense side), and the reference gates sit at vcl. The sense node then
equals vcl when the output common mode equals vcm, and an error in vcl moves the sense node and the
reference gates together. Both OTAs take vcl as a new port after vb01. With vcl the CMFB tail of OTA1
keeps 0.34 V of source-drain voltage at slow_cold against 0.21 V of saturation voltage (``ota1_ac``
operating point), and OTA1's gain there is 94.0 dB.

2. Common-mode latch through the integrating capacitors
-------------------------------------------------------

At fast_hot (ff, 1.98 V, 105 C) the first OTA's common mode collapsed for one to five cycles at a time,
every 11 cycles, with the input at +0.5 of full scale. In each event the summing nodes' common mode drifts
down through the hold phase (ph1, summing nodes isolated), slowly at first and then faster: from 0.83 V to
0.69 V in 70 ns and to 0.26 V in the next 20 ns, while the pair's tail falls to 0 V, the first-stage
outputs rise to 1.9 V and both outputs fall to 0.01 V.

The mechanism is a positive common-mode loop closed by Ci1. The summing nodes float, so a change of the
output common mode reaches them through Ci1 with the factor Ci1/(Ci1 + Cp), about 0.85 in ph1 and 0.6 in
ph2 (with Cs1). A higher input common mode draws more tail current, the first-stage outputs fall, the
second-stage gates follow them through C_SH, and the outputs rise: output common mode to input common
mode to output common mode is non-inverting. Its gain is the tail's output conductance over the CMFB's
transconductance, times the factor above. In the first cut the tail sat only 5, 17 and 27 mV above its
saturation voltage at slow_cold, typical and fast_hot (``ota1_ac`` operating point, gds 223, 135 and
94 uS), so a small dip of the summing-node common mode put it in triode, the loop gain passed one and the
common mode ran away. The movement of vcm in that run (0.65 to 0.89 V) follows from these events.

Change, after the review of this note:

- The Cs1 top plates are reset to vci = 0.9 V, a divider level 0.1 V above vcm, so the summing nodes
  sit there. The differential charge is unchanged, and no common-mode charge moves because the bottom
  plates see vcm in both phases.
- The tail is 112/2 um at 1.25 uA/um from an input diode of the same density and length, the pair is
  96/1 um, and the NMOS cascode bias rises by about 0.1 V so the pair keeps its drain headroom.
- Over a summing-node common mode of 0.8 to 1.0 V the tail keeps at least 79 mV and the pair at least
  55 mV above their saturation voltages at the three corners (``ota1_ac`` operating point), and the
  tail's gds stays at or below 50 uS.
- modulator_dc prints the ranges of vcm, of each integrator's summing-node common mode and of each OTA's
  output common mode over the measured window.

3. A stiff vcm
--------------

vcm comes from the middle of a 400 kohm divider from refp to refn (100 kohm Thevenin) with 10.8 pF.
Each cycle it recharges the top plates of Cs1, the reset of Cg, the output plates of the CMFB refresh
capacitors and Cd2 of the second integrator. With the common modes where they belong the average charge
is small, but any offset of the summing nodes is carried to vcm (2 Cs1 x offset x fs through 100 kohm),
and at typical vcm already moved 12 mV.

Change: vcm and vci each get a two-stage buffer after their divider taps, with an NMOS low-threshold
input pair (a PMOS pair lacks headroom when cold), a PMOS pull-up and a capacitively driven NMOS
pull-down, and 7.2 pF of MIM on each output. Both buffers and their bias diode draw 24.8 uA, and the
bias block 77.1 uA in all at typical. A block bench (``vcm_load``) loads vcm and vci with the switched
capacitors of both integrators charged from 100 mV above and below, with same-sign offsets on both sides.
Each level stays within 1.5 mV of its tap at the end of every phase at the three corners. A kick settles
to 1 mV in 22.5 to 36.8 ns, longer than the 20 ns first aimed at, which would need more current in the
pull-ups than the 80 uA budget leaves.

4. Stability in both phases, measured as a return ratio
-------------------------------------------------------

The first cut checked only the integrating phase, and with a test source on the summing node and a fixed
feedback factor of 2.5/4.1. That method counts Ci1's feedthrough as loop gain: above 300 MHz it reads a
flat -2.4 dB at -180 degrees, and it shows a peak of +5 dB near 180 MHz. In the hold phase (ph1) the first
integrator's summing node carries only Ci1, the pair and the wiring (feedback factor about 0.85) and its
output only the wiring and the CMFB sense, so the hold phase has less margin than the integrating one. A
whole-modulator run with a wider input pair oscillated at about 40 MHz in ph1.

Change: the return ratio of each held integrator (OTA1 with Cs1, Cg, the switches and Cs2 of the next
stage in ph2, and with the isolated summing node and its light load in ph1; OTA2 likewise) is measured by
Tian's double injection at the gates of the input pair, on the cell's own netlist, schematic or
extracted. Both phases must have 55 degrees or more (the specification's limit for the integrating phase,
and a row of the project's own for the hold phase), with no second crossing of unity gain.

5. Miller compensation in place of compensation at the cascode nodes
---------------------------------------------------------------------

The first integrator rang in its hold phase. A transient of the held int1 at typical shows x1 oscillating
at about 400 MHz with 0.4 V peak to peak through every ph1, and settling in ph2. The first cut had the
same fault, which explains the step of 686 mV where 482 mV was expected (the bench read x1 1 ns before
ph2, inside the ringing) and the excess x1 span. With the loop broken between Ci1 and the pair gates, the
hold-phase return ratio crosses unity at 60 MHz with 83 degrees, rises again above 200 MHz and crosses
twice more near 420 and 600 MHz with -152 and -246 degrees.

The cause is the compensation loop itself. Cc feeds the output back to the cascode source, whose
conductance gm3 (about 0.9 mS) puts a pole at gm3/(Cc + C_a1), near 45 MHz with Cc = 2.9 pF and
near 85 MHz with the first cut's 1.48 pF. Above that pole the loop from the output through Cc, the
cascode, C_SH and the second stage holds two integrators (the first-stage output and the output node),
and with the light hold-phase load it crosses unity near 490 MHz with no phase left. A wider cascode, more
capacitance at the cascode node or at the first-stage output, and a resistor in series with Cc each
left 11 dB or more of peaking.

Change: each Cc (2.1 pF) runs from the output back to the first-stage output of the same path, that is
around the second stage and its level shift, in series with a nulling resistor Rz of 0.7 kohm
(res_high_po). The zero stays in the left half-plane while Rz exceeds 1/(k gm9), where k (about 0.87) is
the level shift's division; that bound is 0.42 to 0.55 kohm over the corners. Above the zero the
hold-phase loop gain flattens near beta gm1 (Rz - 1/(k gm9)), so Rz is kept low enough that this shelf
stays 6 dB under unity at slow_cold. The return ratio then crosses unity once in both phases at every
corner, and the held int1 settles with no ringing in ph1 (``ota1_loop``, ``int1_settle``; figures in the
review table). With the Miller capacitor the cascodes are degenerated by the pair's output resistance, so
their noise no longer reaches the summing node directly; the second stage and Rz now join the pair among
the largest contributors.

6. Noise, compensation and current
----------------------------------

For a two-pole loop with compensation at the cascode nodes the summing node's thermal noise was about
2kT beta gamma nf / Cc, independent of the current, where nf counts the noise current of every
first-stage device over the pair's. With Miller compensation the second stage and Rz add terms that Cc
does not scale, so the noise is measured, not derived from Cc alone. The first cut's
Cc of 1.48 pF gives 54 to 66 uV for the pair alone, and the measured 402 uV is dominated by the NMOS
cascodes. The rework finds the cascodes' share first, then chooses Cc, the first-stage current and the
second-stage current together: Cc of 2.1 pF, a loop unity-gain frequency near 60 MHz for settling to
0.05% in 60 ns with the measured step at slow_cold, and the summing node within 148 uV rms at 105 C, all
within the 1.0 mA row at typical. Settling measured at every corner replaces the per-side slew target,
which Miller compensation with the CMFB share of the load current cannot reach at this current.

The in-band error on x1 is the summing node's noise times 1 + (Ct + Cg)/Cs1, where Ct is the top-plate
node with its switch junctions (1.09 to 1.13 as measured at the three corners), and the noise bench counts
the kT/C of both phases.

7. Compensation at the cascode nodes restored
---------------------------------------------

Both OTAs are compensated at the first stage's cascode nodes again, as the specification names it. Each Cc
(2.85 pF in OTA1, 0.54 pF in OTA2) runs from an output to the cascode source on its own path, with its
bottom plate on the output. The return ratio of the held integrator peaks near the pole pair of the loop
through Cc at about the crossing over the cascode pole gm3/(Cc + C_a1), and the load does not change that
height, so the hold phase needs no extra load. The cascode pole is placed at 2.3 to 2.7 times the
hold-phase crossing, which keeps that peak 7.3 to 8.5 dB under unity at every corner.

Change:

- The OTA1 cascodes carry 150 uA each (100/0.25 um, gm/ID 21, gm3 3.1 mS) and the OTA2 cascodes 27 uA. The
  extra current enters each first-stage output through wider PMOS loads and leaves the cascode node through
  a long NMOS sink at 0.37 V of Vdsat. PMOS sources into the cascode node would lower the cascode current,
  not raise it. The sinks are biased from a copy of the PMOS diode, so the CMFB keeps injecting its nominal
  current at every corner.
- A 150 fF MIM on each first-stage output of OTA1 damps the pole pair, which cuts the summing node's noise
  between 100 and 500 MHz and its total by about 4%.
- OTA1's second stage runs at 110 uA nominal instead of 150 uA. The changes add 0.18 mA in all, 0.14 mA of
  it in OTA1, so the typical supply current is 0.928 mA.
- Every MIM of both OTAs has its bottom plate on the low-impedance side. C_SH, C_B and the CMFB refresh and
  sense capacitors have their top plates on the gate side, Cc and Ci1 their bottom plates on the output.
- OTA1 is redrawn for this schematic (see the note on matched halves in the drawn first OTA), and its
  schematic lists each device as the drawn fingers, since the kit's models are binned by finger width.
- On the extracted layout the largest swing settled in 61.4 ns at typical against 60 ns. The step kicks the
  output common mode by about 50 mV, and the CMFB loop brought it back with a time constant near 25 ns,
  which left a differential tail of 0.6 mV at 40 ns. OTA1's CMFB tail goes from 80 to 100 uA, and the
  sinks from 102 to 107 uA so that the injectors keep their balance (see the note on the common-mode
  recovery after the largest step).

The two designs on the same benches are below. The Miller figures are from ``signoff sim`` runs of the
project's configuration, that is the extracted drawn OTA1 and the OTA2 schematic. The first cascode-node
column is from the same benches on the schematics at commit 7a0d2cc, OTA1 carrying the node capacitances
of the Miller layout's extraction as estimated loads and its devices as single wide ones, OTA2 its own
estimated wire loads. The last column is the final design on the redrawn, extracted OTA1 (CMFB tail
100 uA, sinks 107 uA), from the clean-clone CI run of commit de4b28c. Corners are typical, slow_cold and
fast_hot, in that order. The attempts that led here, and why the first three were not kept, are in the
note on compensation at the cascode nodes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Miller, extracted OTA1
     - Cascode node, schematic with estimated loads
     - Cascode node, extracted OTA1, final
   * - OTA1 phase margin, integrating phase (deg)
     - ``ota1_loop``
     - 76.6 / 89.7 / 69.9
     - 80.7 / 84.9 / 79.5
     - 81.0 / 85.1 / 79.8
   * - OTA1 phase margin, hold phase (deg)
     - ``ota1_loop``
     - 80.5 / 91.0 / 71.2
     - 78.1 / 78.7 / 77.3
     - 78.2 / 78.9 / 77.4
   * - OTA1 crossings, integrating and hold (MHz)
     - ``ota1_loop``
     - 52.6 / 56.2 / 49.3 and 74.4 / 82.4 / 68.8
     - 43.4 / 46.1 / 41.7 and 60.8 / 63.0 / 58.5
     - 43.0 / 45.4 / 41.5 and 60.2 / 62.0 / 58.2
   * - OTA1 hold-phase gain margin (dB)
     - ``ota1_loop``
     - 16.9 / 13.7 / 16.8
     - 8.5 / 8.4 / 8.5
     - 8.3 / 8.2 / 8.3
   * - OTA2 phase margin, integrating phase (deg)
     - ``ota2_loop``
     - 84.3 / 95.1 / 78.8
     - 86.1 / 92.3 / 84.7
     - 86.1 / 92.3 / 84.7
   * - OTA2 phase margin, hold phase (deg)
     - ``ota2_loop``
     - 87.0 / 96.0 / 77.9
     - 80.3 / 80.7 / 79.9
     - 80.3 / 80.7 / 79.9
   * - OTA2 hold-phase gain margin (dB)
     - ``ota2_loop``
     - 17.3 / 15.0 / 19.8
     - 7.7 / 7.3 / 8.1
     - 7.7 / 7.3 / 8.1
   * - Unity-gain crossings, both OTAs and phases
     - ``ota1_loop``, ``ota2_loop``
     - 1 everywhere
     - 1 everywhere
     - 1 everywhere
   * - OTA1 output common-mode error (mV)
     - ``ota1_loop``
     - -0.2 / +9.2 / -13.8
     - +0.3 / +4.0 / -9.6
     - +1.4 / +14.3 / -16.0
   * - Settling, step of 0.48 V (ns)
     - ``int1_settle``
     - 29.9 / 41.3 / 16.6
     - 30.8 / 43.2 / 22.3
     - 35.5 / 44.1 / 22.6
   * - Settling, largest swing (ns)
     - ``int1_settle``
     - 59.2 / 50.5 / 19.4
     - 43.9 / 44.7 / 25.8
     - 59.3 / 50.1 / 35.4
   * - OTA1 gain at 0.45 V per side (dB)
     - ``ota1_ac``
     - 94.9 / 92.3 / 94.3
     - 86.8 / 83.5 / 86.8
     - 86.8 / 83.6 / 86.4
   * - Summing-node white noise (uV rms)
     - ``noise``
     - 115.0 / 116.6 / 131.8
     - 130.4 / 131.2 / 148.8
     - read as charge since the noise bench changed: 154.7 / 113.1 / 170.3
   * - In-band input noise (uV rms)
     - ``noise``
     - 18.7 / 18.0 / 21.4
     - 20.9 / 20.2 / 23.8
     - 23.6 / 16.5 / 29.1
   * - Supply current, typical (mA)
     - ``modulator_dc``
     - 0.750
     - 0.928
     - 0.945
   * - Summing-node error per volt on vdd, typical, at 30 kHz, 300 kHz, 1 MHz, 2.5 MHz
     - ``int1_supply``
     - 7.2e-8, 1.0e-6, 4.1e-6, 1.2e-5
     - 2.2e-8, 2.8e-7, 1.2e-6, 4.5e-6
     - 3.5e-8 at 30 kHz
   * - The same per volt on vss
     - ``int1_supply``
     - 7.9e-8, 2.5e-6, 4.5e-6, 2.9e-5
     - 1.3e-7, 1.3e-6, 7.8e-6, 5.6e-5
     - 3.1e-7 at 30 kHz
   * - The same on vdd, mismatch sample 1
     - ``int1_supply``
     - 1.6e-5, 1.6e-5, 1.4e-5, 1.1e-5
     - 1.7e-4, 1.7e-4, 1.6e-4, 1.2e-4
     - not run
   * - The same on vss, mismatch sample 1
     - ``int1_supply``
     - 1.3e-5, 1.9e-5, 3.8e-5, 3.1e-5
     - 2.8e-4, 1.9e-4, 4.1e-4, 7.0e-4
     - not run

On the schematics the cascode-node design met every row at every corner on these benches, and its DC means stay within
0.01 at both inputs at every corner and over two mismatch samples (``modulator_dc``). The cascode-node design
settles its largest step 15 ns sooner at typical, and its common mode settles from a kick in 8 ns
against 33 to 36 ns (``ota1_loop``). It costs 0.18 mA, about 12% more summing-node noise (0.1 dB of SNDR against the
quantization noise) and the hold-phase gain margin, which falls from 14 to 20 dB to 7 to 8.5 dB. A
mismatch sample draws differently in the two netlists, so one sample compares them only roughly. In the
second sample the cascode-node design reads 7.3e-5 to 1.0e-4 per volt on vdd and 8.5e-5 to 3.6e-4 on
vss, the Miller design 1.2e-4 on vdd and 4.6e-5 to 1.5e-4 on vss. We have not traced the route. The cascode-node
design's first-stage branches carry three times the current of the Miller design's, and moving its
damping capacitors from vss to between o1 and o2 left both samples as they were. The row on 30 kHz ripple (4e-4) holds in every sample of either design.

On the redrawn, extracted OTA1 the final design meets every row of these benches at every corner, with
the largest swing at typical 0.7 ns inside its 60 ns. Its in-band noise is 13% above the schematic's,
and the model's SNDR at slow_cold falls 0.02 dB short of 72 dB in the worst of its eight noise seeds,
which stands on the pending list. The supply current is 0.945 mA.


Unchanged
---------

Signal flow and coefficients (a1 = 0.4, b = 0.625, c = 0.5, g = 1.44e-3), timing, the OTA topology
(NMOS pair with NMOS cascodes and cascoded PMOS loads, switched-capacitor level shift, NMOS second stage),
Cs1 = 1.0 pF and Ci1 = 2.5 pF, the references and the common mode of the input and of both OTA outputs
(vcm = 0.8 V).
