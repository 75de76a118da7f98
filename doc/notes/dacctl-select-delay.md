# Slow turn-off of the DAC selects

In the first cut of anosdm_dacctl each select was a NAND with W 2 devices, a W 4/8 output inverter for the true line and a W 1/2 inverter followed by a W 4/8 inverter for the complement. In dacctl_timing at slow_cold the worst delay from ph1d or ph2d to a select was 0.555 ns, above the 0.5 ns that the 1 ns non-overlap allows.

The slow edge was the falling phase. The NAND output had to rise through its PMOS alone while that device was only just turned on by the falling clock, and it carried both output inverters. Wider output inverters gained only 7 ps, since they loaded the NAND further.

We widened the NAND (NMOS W 5, PMOS W 8) and the middle inverter of the complement path (W 3/6) and kept the output inverters at W 6/12. The worst delay at slow_cold is now 0.395 ns with 0.091 ns of true-to-complement skew (schematic, dacctl_timing). The cost is about 26 um of gate width on each of ph1d and ph2d, which the clock generator must drive.
