# Resonator step does not match the capacitor ratio yet

int1_settle holds x2 at +0.4 V and at -0.4 V differential with the input at the DAC level and takes half the difference of the two per-cycle steps of x1. The sign is right (x1 steps down for positive x2), but the size is not yet reliable: one run gave g = 2.3e-3 over cycles 6 to 11 and, after the Cg correction below, another gave 0.40e-3 over cycles 10 to 15, against 1.45e-3 from the schematic's capacitors.

The two instances still drift by 0.4 to 0.7 mV per cycle on their own, as the level-shift refresh settles, and that drift is larger than the 0.58 mV per cycle being measured.

A first error was found on the way: the kit's MIM model adds 0.15 um to each side, so the 1.32 um Cg was 4.3 fF and g was 1.77e-3. Cg is now 1.18 um square (3.5 fF).
