# Bias core PMOS mirror out of saturation

## What failed

The first cut of the beta-multiplier core in anosdm_bias used pfet_01v8 mirrors (W 4, L 2) with resistor-biased cascodes. In the bias_supply testbench the distributed currents moved by 17.6% at typical, 15.0% at slow_cold and 24.3% at fast_hot from 1.62 to 1.98 V, against the limit of 2%. The schematic operating point showed a source-gate voltage of 1.25 V on the PMOS diode at 4 uA, which put vbpc at 0.16 V at 1.62 V supply and drove the NMOS cascode and the degenerated NMOS device into triode.

## Cause

The regular pfet_01v8 needs 1.28 V (typical) to 1.37 V (slow_cold) of source-gate voltage at 5 uA for W 4, L 2, so the stack of PMOS diode, cascode drop and NMOS branch does not fit in 1.62 V.

## Fix

The mirrors and cascodes use pfet_01v8_lvt (W 8, L 1 for the mirrors), which needs 0.60 V at typical and 0.79 V at slow_cold for the same current. With that change the currents moved by 1.0% to 1.4% over the supply range, and the remaining error is covered in the note on the core cascodes.
