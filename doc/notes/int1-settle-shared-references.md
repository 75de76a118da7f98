# First-integrator settling read long on a shared reference

## What failed

The int1_settle testbench ran its three cases (the 0.48 V step, the second integrator's DAC step and
the largest swing) from one supply network, one pair of references (10 ohm and 1 nF each) and one
clock source. Every case switches its Cs1 onto refp and refn at the same ph2 edge, so the references
carried three times the charge that one integrator draws in the modulator, and their recovery added
a slow part to each case's tail. At typical the step read 33.5 ns and the largest swing 60.01 ns
against the 60 ns row on the extracted OTA1.

The model's transient fit, which holds one integrator pair on its own networks, read 24.7 ns for the
same step, and two copies of the typical deck showed the cause: case A alone on separate references
settled in 29.4 ns, and with its own supply and clock as well in 25.7 ns.

## Fix

Each case now has its own supply network, references and clock source, as one integrator has in the
modulator. The decision lines stay shared, since they are DC sources. At typical, with the extracted
OTA1, settle_ns reads 29.9 ns and settle_swing_ns 59.2 ns (`signoff sim` of int1_settle at typical).
The largest-swing figure still sits close to its limit, because the output common mode recovers
through the CMFB loop after the 0.64 V step.
