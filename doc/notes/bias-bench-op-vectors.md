# Operating-point values lost after the supply sweep

## What failed

The first bias_supply testbench computed the change of each current against vectors made in the operating-point plot after the DC sweep had run. ngspice switches to the new plot after `dc`, so those vectors were missing, the expressions failed with an error, and the run was void.

## Fix

The testbench now copies the operating-point currents into control variables with `set` before the sweep and uses those variables in the change expressions.
