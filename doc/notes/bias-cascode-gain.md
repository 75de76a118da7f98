# Supply sensitivity of the bias core cascodes

## What failed

With pfet_01v8_lvt cascodes of L 1 the bias_supply testbench gave a change of 1.04% at typical, 1.23% at slow_cold and 1.44% at fast_hot. The limit is 2%, but the target is 1%.

## Cause

In the beta-multiplier core two cascodes see the whole supply change across their own drain-source voltage: the PMOS cascode of the mirror output that feeds the NMOS diode, and the NMOS cascode under the PMOS diode. With gm ro of about 20 the mirror sources moved by 4 to 15 mV, the PMOS mirror ratio changed by 0.4%, and the core loop amplified this into a change of about 1% in the reference current.

## Fix

The PMOS cascodes were lengthened to W 24, L 3 and the NMOS cascode of the degenerated branch to W 12, L 3. The change was then 0.41% at typical, 0.46% at slow_cold and 1.00% at fast_hot (bias_supply, schematic). The cascodes were resized later for their headroom, as the note on the bias core cascodes out of saturation at ss, 105 C with the passives low describes.
