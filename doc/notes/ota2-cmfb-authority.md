# OTA2 first stage latched at power-up

The first cut of anosdm_ota2 found an operating point with both outputs at the supply, o1 and o2 near 0.25 V and the input pair in triode.
The PMOS loads of the first stage (L = 1) delivered about 19% less than their nominal 10 uA because the bias diode sat at a much larger source-drain voltage than the loads, and the CMFB tail lost the same fraction.
The reference halves of the CMFB pair could then add only 3.3 uA to each cascode node, which did not cover the pair's 11.4 uA, so the common-mode loop ran out of range and the state held.

We lengthened the PMOS mirror (bias diode, first-stage loads, CMFB tail) to L = 2 and raised the CMFB tail to 12 uA, which gives each side 3 uA of range at balance.
The typical operating point is now outputs at 0.815 V, o1 at 0.999 V and g9 at 0.703 V (vbn2 0.704 V), with 96 uA from vdd for the OTA, from the schematic in the held integrating phase of the ota2_loop testbench.
