# Compensation at the cascode nodes, restored

Both OTAs are compensated as the specification names it: Cc runs from each output to the source of the first-stage NMOS cascode on its own path (a1 to outn, a2 to outp), with the bottom plate on the output. The first cut rang in the hold phase because the cascode pole gm3/(Cc + C_a1) sat at the loop's crossing (see the note on hold-phase ringing). The return ratio of the held integrator then peaks near the pole pair of the loop through Cc at a height of about the crossing over the cascode pole, whatever the load, so we put the cascode pole well above twice the hold-phase crossing: the peak now stays 7.3 to 8.5 dB under unity at every corner, which puts the pole at 2.3 to 2.7 times the crossing.

The cascodes need about 2.4 times the pair's gm. The extra current enters each first-stage output through wider PMOS loads and leaves the cascode node through a long NMOS sink. PMOS sources into a1, as the CMFB injectors are, would lower the cascode current, not raise it, because the cascode carries the pair's current less whatever is injected at its source. The sinks are biased from a copy of the PMOS diode and its cascode, so they follow the loads over the corners and the CMFB keeps injecting about 20 uA. Their diode is 7.5 um wide or more: in a mirror run a 1.4 um diode moved the ratio from -8% at fast_hot to +10% at slow_cold through the narrow-width shift of its threshold.

All figures below are from `signoff sim` runs of the schematic with the loads that the extraction of the drawn Miller OTA1 put on each node, lumped to vss (sump, sumn, o1, o2, g9, g10, outputs, a1, a2, cms, tail), plus 19 fF of Cc bottom plate on each output. With the same loads the Miller schematic reads 74.8 and 78.7 degrees at typical against 76.6 and 80.5 on its extracted netlist, so the estimate errs by about 2 degrees on the safe side. OTA2 is not drawn and keeps its own estimated wire loads.

## Attempt 1: cascode pole at twice the crossing, Cc 2.1 pF

Cascodes 80/0.25 um at 120 uA (gm3 2.5 mS, gm/ID 21), loads 120 uA, sinks 4 um long from a 2.5 um diode, Cc 2.1 pF and a second stage cut from 169 to 113 uA.

- `ota1_loop`, typical: 79.5 degrees at 60.0 MHz, hold phase 76.9 degrees at 84.4 MHz, one crossing each, hold-phase gain margin 6.5 dB. At fast_hot gm3 fell with the pair's gm and the cascode pole sat at about 1.8 times the hold-phase crossing.
- `int1_settle`, typical: 21.4 ns, largest swing 54.5 ns.
- `noise`, typical: 155 uV at the summing node, 24.5 uV in band, against 116 and 18.8 uV for the Miller schematic.

Cause: above the cascode pole the loop through Cc has a pole pair near 480 MHz with a Q of about 3, and everything that injects current at o1 or a1 (cascodes, pair, loads, sinks) reaches the summing node there. The spectrum at the summing node showed 6.4 nV/rtHz at 280 MHz where the Miller design has 3.8. The loads and sinks also raise the white floor below the crossing. The sinks first drew 86 uA instead of 73 uA, through the narrow diode.

## Attempt 2: Cc 2.85 pF, cascodes at 150 uA

Cc 2.85 pF, cascodes 100/0.25 um at 150 uA (gm3 3.1 mS), loads 150 uA, sinks 8 um long at 0.45 V of Vdsat from a 5.3 um diode fed by a copy of the PMOS diode.

- `ota1_loop`: 82.7 / 87.0 / 81.4 degrees (typical, slow_cold, fast_hot), hold phase 80.4 / 81.2 / 79.6 degrees, hold-phase gain margin 8.4 to 8.6 dB, cm_error -4.9 / +1.3 / -20.3 mV.
- `int1_settle`, typical: 30.0 ns, largest swing 38.5 ns.
- `noise`: 134 / 137 / 151 uV at the summing node, 21.5 / 21.1 / 24.4 uV in band.
- `modulator_dc`, typical: 0.905 mA.

Failed on cm_error at fast_hot (row: within 20 mV). The sinks also sat 2 mV from triode at fast_hot with the bias current 1.5 times up, as the bias block gives it there.

## Attempt 3: damped first-stage outputs, wider sink diode

A 150 fF MIM from each first-stage output to vss damps the pole pair: the summing node's noise fell by about 4% and the largest step rang less after slewing. The sink diode is 7.5 um wide and the sinks run at 0.37 V of Vdsat, so they keep 110 mV above it at fast_hot with 1.5 times the bias current.

- `ota1_loop`: cm_error -9.6 mV at fast_hot.
- `int1_settle`: 30.0 / 42.9 / 21.9 ns, largest swing 36.7 / 56.4 / 22.0 ns.
- `noise`: 129 / 129 / 147 uV at the summing node, 20.9 / 20.1 / 23.9 uV in band.

Met every row, but the largest swing missed the 54 ns aim at slow_cold. There the bias block gives the second stage about 80 uA, which slewed the 0.64 V step for 28 ns into Cc and the load and left 67 mV of overshoot as o2 came back from 0.53 V.

## Attempt 4: second stage at 110 uA (the design)

The second stage goes from 100 to 110 uA nominal (44 um). The largest swing then settles in 44.7 ns at slow_cold, and the noise rises by 1%. The figures of every bench at every corner are in the comparison table of the plan's changes ("Compensation at the cascode nodes restored").

## The largest-swing figure and the solver

At the 0.3 mV tolerance of the largest swing, `int1_settle` reads a tail that the solver makes. For attempt 1 at typical, the three-case deck gave 54.5 ns at the project's reltol of 1e-4. Case C alone gave 34.6 ns at 1e-4, and the three-case deck gave 34.7 ns at reltol 1e-5, both with a tail of 0.1 mV instead of 0.4 mV. The design of attempt 4 reads 30.8 and 43.9 ns at typical at 1e-4, and 30.3 and 31.5 ns at 1e-5 (7 CPU-min). The figures here and in the plan are those of the bench as it stands, so they carry that tail.

## OTA2

OTA2 is sized the same way for its own load: cascodes 20/0.25 um at 27 uA (gm3 0.57 mS), loads 27 uA, sinks 37.3/8 um from a 10 um diode fed by a copy of its PMOS diode, and Cc 0.54 pF to the cascode node. Its hold-phase gain margin is 7.3 to 8.1 dB. All its MIMs now have the bottom plate on the low-impedance side: C_SH and C_B with the top plate on the gate side, Cc and the CMFB sense and refresh capacitors with the bottom plate on the output or vcm side.
