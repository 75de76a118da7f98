# Bias core cascodes out of saturation at ss, 105 C with the passives low

## What failed

At the slow process, 105 C, with the resistors and capacitors at their low corner, the bias_supply testbench gave a change of 2.97% from 1.62 to 1.98 V against the limit of 2%, taken against the current at 1.62 V (2.90% against ib1 at 1.8 V, 34.2 uA). The same testbench gave 0.41% at typical and 1.00% at fast_hot. The CI corners pair ss with the resistors high and cold, and the crossings ran ss hot only with typical passives, so this case was not run.

## Cause

The core current scales as 1/R^2, so the drops across Rn and Rp scale as 1/R. Hot with the resistors low, each core branch carries about 8.5 uA and the drops grow from 0.25 V to 0.36 V. At 1.62 V, vbnc rose to 1.19 V and left M4c 0.15 V of source-drain voltage, and vbpc fell to 0.63 V and left M2n 0.18 V. Both cascodes were out of saturation, so the core's mirror ratio and its current followed the supply.

An operating-point deck at 1.62 V over tt, ss and ff at -40, 27 and 105 C with the passives typical, low and high (27 corners, run outside CI) also showed M3c out of saturation at ff and 105 C by up to 38 mV. It has no supply dependence there, because M3c sits in the diode branch. M3c's source-drain voltage is Vsg3 - Vsd3, so the window that Rp has to fit is Vsg3 - Vdsat3 - Vdsat3c, and with pfet_01v8_lvt at ff and 105 C it was closed.

## Attempts

All figures in this section are from bias_supply on the schematic. The margins are Vds - Vdsat at 1.62 V from the same 27-corner sweep.

1. Rn and Rp shortened from L 50 to L 40 gave 1.4% at this case, but typical rose from 0.41% to 0.60%. Both drops shrink at every corner, which takes the margin from M1 and M3 where the current is low.
2. M1c and M2n made low-Vt, with the resistors unchanged, gave 2.75%. M1 gained 0.1 V of drain voltage, but vbnc did not move and M2n lost 85 mV.
3. With Rn then at L 30, vbnc sat 0.1 V lower and the case read 0.74%. M2n kept only 11 mV, and M3c was still out at ff and 105 C.
4. M2n back to standard Vt at W 36 gave M2n 101 mV and M2 73 mV at their worst corners.
5. Standard-Vt PMOS mirror devices under the low-Vt cascodes, to widen the M3c window, raised Vsg3 by about 0.4 V. That was far more than the window needed, and with Rp unchanged the change rose to 17%. This attempt was dropped.
6. Every PMOS cascode was widened from W 24 to W 72 at L 3 (MO1c from W 1.8 to W 5.4), which opened the window to about 70 mV. Rp then went to L 36. Rs went from L 17.5 to L 17.3, which brought the typical core current back to 5.0 uA after the cascode changes had lowered it by 1.6%.

## Fix

We kept the last state. M1c is nfet_01v8_lvt, Rn is L 30 (0.15 V at typical), M2n is nfet_01v8 W 36 L 3, Rp is L 36 (0.18 V at typical), and every PMOS cascode is W/L 24. In the 27-corner sweep the largest change is 0.58% and every core device stays saturated at 1.62 V. The smallest margins are 24 mV on M3c (ff, 105 C, passives low), 38 mV on M3, 75 mV on M2, 84 mV on M1, 87 mV on M4c and 187 mV on M2n. The sweep was run on the circuit of commit a374bb2.

The case is now the row bias_supply_crossing in signoff/bias.toml, which CI runs. The passives against the transistors at both ends of temperature (ss with the passives low, ff with the passives high) are in `make crossings` for the bias testbench. The figures of the mended block are in the README and in doc/crossings.md.
