# Clock generator non-overlap short at fast_hot

## What failed

In the first cut of anosdm_clockgen the gap from one delayed phase falling to the other phase rising was 0.83 ns at fast_hot, below the required 1 ns, while it was 1.71 ns at slow_cold. The delay from each phase to its delayed copy was 1.49 ns at typical and 2.14 ns at slow_cold, longer than the intended 1 ns.

## Cause

The gap is made by the NOR latch, two gap inverters of L 0.5 and the output stage, and its spread from fast_hot to slow_cold is about 2.0 to 1, so the gap at fast_hot was too short for the window of 1 to 3 ns. The four inverters of L 0.8 in the fall-delay chain were longer than needed.

## Fix

The gap inverters were lengthened to L 0.9 and the fall-delay inverters shortened to L 0.55. The clockgen_phases testbench (schematic) now gives a gap of 1.31 ns at fast_hot, 1.63 ns at typical and 2.44 ns at slow_cold, and a fall delay of 0.73, 0.91 and 1.29 ns.
