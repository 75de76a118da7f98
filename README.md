# anosdm

anosdm is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator on
SKY130 (sky130A). It is the telemetry ADC of a power-management chip and converts a 40 kHz band at
5.12 MHz sampling (OSR 64), with 72 dB SNDR as its main figure. It sits beside buck converters, so the
circuits keep every bias, the common mode and the references independent of the supply.

Every block is a hand-written SPICE subcircuit on the kit's devices (capacitors cap_mim_m3_1, the
reference resistor res_high_po). Both integrators use a two-stage OTA with an all-NMOS signal path, a
switched-capacitor level shift between the stages (the Feldman, Boser and Gray paper, section V),
compensation from each output to the cascode source of its own first-stage path, and switched-capacitor
common-mode feedback
through a PMOS inversion pair whose gates work at a control level of 0.5 V. The first integrator's
summing nodes sit at 0.9 V (vci), 0.1 V above the common mode of the input and the outputs, so the
input pair's tail keeps its headroom at every corner. The bias block buffers vcm and vci.

## Block diagram

```
             ph1/ph2 family                         ph2
   clk --> [anosdm_clockgen] ------------+----------------+
                                         |                |
   inp/inn --> [anosdm_int1] --x1--> [anosdm_int2] --x2--> [anosdm_comparator] --q/qb--+
   refp/refn     ^  Cs1, Cg, OTA1          ^  Cs2, Cd2, OTA2                            |
                 |                         |                                            v
                 +------ s1p/s1n (y1) -----+------ s2p/s2n (y) ------------- [anosdm_dacctl] --> dout
                                 x2 --Cg--> int1 (resonator)
   [anosdm_bias]: beta multiplier, cascoded mirrors (ib1, ib2), vbn2 replica, vb01, vci, vcm and vcl
                  from refp/refn, with buffers on vci and vcm
```

The loop is x2[n] = x2[n-1] + b x1[n-1] - c y[n-1], y[n] = sign(x2[n]),
x1[n] = x1[n-1] + a1 (u[n] - y[n-1]) - g x2[n], with a1 = 0.4, b = 0.625, c = 0.5, g = 1.44e-3, in units of
the 0.8 V differential reference.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, common mode 0.8 V, full scale 0.8 V differential |
| refp, refn | input | references, 1.2 V and 0.4 V |
| clk | input | 5.12 MHz clock; ph1 while high, ph2 while low |
| dout | output | bitstream, high for +1 |

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit d3b6ca3 (2026-12-24,
1 h 25 min wall, 607 CPU-min on 8 cores), which ended SIGNOFF PASS on ota1 and bias and SIGNOFF
OPEN on anosdm, whose open items are all on `signoff/pending`. The first OTA is drawn: every bench
that holds it simulates its extracted netlist (Magic, capacitance only), and the other blocks are
schematics with estimated wire loads. A model figure comes from the real-number model, fitted at its
corner from block runs of the same netlists. The corners are typical (tt, 1.8 V, 27 C), slow_cold
(ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 105 C), given in that order. The datasheet (doc/datasheet.md) has the same figures with
its curves.

| Row | Limit | Figure | Source | State |
|---|---|---|---|---|
| dc_mean_typical | at most 0.02 | 0.00 at -0.5 and +0.5 | extracted OTA1 | met |
| dc_mean | at most 0.02 | 0.00 at every corner and both inputs | extracted OTA1 | met |
| dc_mean_mismatch | at most 0.02 | 0.00 to 0.01 over 4 samples | extracted OTA1 | met |
| supply_current | at most 1.0 mA | 0.948 mA | extracted OTA1 | met |
| ota1_dc_gain | at least 62 dB | 89.3 / 87.5 / 89.0 dB | extracted | met |
| ota1_phase_margin | at least 55 deg | 81.0 / 85.1 / 79.8 deg | extracted | met |
| ota1_cm_phase_margin | at least 45 deg | 87.0 / 86.1 / 87.1 deg | extracted | met |
| int1_settling | at most 60 ns | 35.5 / 44.3 / 23.1 ns | extracted OTA1 | met |
| ota2_phase_margin | at least 55 deg | 86.1 / 92.3 / 84.7 deg | schematic | met |
| ota2_cm_phase_margin | at least 45 deg | 84.7 / 83.8 / 84.5 deg | schematic | met |
| bias_supply | at most 2% | 0.37 / 0.49 / 0.32% | schematic | met |
| bias_supply_crossing, ss, 105 C, passives low | at most 2% | 0.38% | schematic | met |
| bias_startup, 1 us ramp | at most 10 us | 1.23 / 0.26 / 1.93 us | schematic | met |
| model_sndr | at least 72 dB | 72.76 / 72.35 / 71.94 dB, worst of eight noise seeds | model | **unmet at fast_hot, pending** |
| model_agreement | at most 0.02 | 0.00 at every corner and both inputs | model and extracted OTA1 | met |
| supply_spur (stretch) | at most -80 dBFS | -89.1 / -90.2 / -86.9 dBFS | model | met |
| supply_spur_mismatch (stretch) | at most -80 dBFS | -89.3 to -90.5 dBFS over 4 samples | model | met |
| input_noise (stretch) | at most 40 uV | 23.6 / 16.5 / 29.1 uV, estimates from .noise | extracted OTA1 | met |
| input_offset (stretch) | reported | -6.1 to +4.7 mV (mean +- 3 sigma of 16 samples) | extracted OTA1 | reported |
| ota1_dc_gain, ota1 configuration | at least 62 dB | 89.3 / 87.5 / 89.0 dB, DRC and LVS clean | extracted | met |

model_sndr misses 72 dB at fast_hot by 0.06 dB in its worst seed. The eight seeds there span 71.94
to 73.32 dB (mean 72.50 dB), and the model's in-band noise on the redrawn OTA1 is 23.6 / 16.5 /
29.1 uV, about 10% above that of the earlier Miller drawing. Fits that differ by under 0.5% move
single seeds by up to 0.5 dB, so the worst seed lies within that draw of the limit at every corner.
The row stands on `signoff/pending` with the fault that it judges (the resonator's capacitors
crossed), which cannot be caught while the row fails without it.

Rows of the project's own, at every corner: the hold-phase margins (OTA1 78.2 / 78.9 / 77.4 deg, OTA2
80.3 / 80.7 / 79.9 deg) with one unity-gain crossing in each phase, OTA1's operating-point distance
(at most 3.2 mV) and output common-mode error (+1.4 / +14.3 / -16.0 mV against +-20 mV), gain at
0.45 V per side (OTA1 at least 83.6 dB, OTA2 at least 99.4 dB), the settling of the largest swing
(59.2 / 50.3 / 33.1 ns against 60 ns), a1 within 0.45% of Cs1/Ci1, g within 0.47% of Cg/Ci1, vcm and
vci within 1.6 mV of their taps under the switched load, the clock gaps (1.31 to 2.44 ns), the
quantizer (no wrong decision, 2.9 ns at 100 uV at most) and the DAC control (0.40 ns at most), all met.
On the extracted OTA1 at typical without mismatch, the held first integrator's differential
summing-node error per volt of 30 kHz ripple is 3.5e-8 on vdd and 3.0e-7 on vss (int1_supply_vdd and
int1_supply_vss, at most 4e-4). The model's sampled supply coupling is resolved to 99 / 95 / 130 ppm
per volt, and 92 to 136 ppm over the mismatch samples (supply_resolution, at most 300 ppm). The
planted faults (the resonator's switches crossed, which must fail resonator_g, and two drains of the
input pair crossed in the layout, which must fail LVS) were caught. The third (the resonator's
capacitors crossed, which must fail model_sndr) is open with model_sndr.

The largest swing at typical keeps 0.8 ns of its 60 ns, short of the 54 ns that the design aimed for
(see the note on the common-mode recovery after the largest step).

The layout of anosdm_ota1 is 147.4 by 246.2 um (36,288 um2), most of it in the capacitor quads and
their dummy rings:

![anosdm_ota1 layout](doc/anosdm_ota1_layout.png)

The crossings of the specification's ranges (ss at 105 C, ff at -40 C and 1.62 V, typical with the
passives high and low) are in doc/crossings.md, with the bias block's testbench also run at ss with the
passives low and ff with the passives high, each at -40 and 105 C. Every block's shortest bench met its
rows there. The bias block's worst case, ss at 105 C with the passives low, is also the row
bias_supply_crossing of signoff/bias.toml, which CI runs. The sinc3 decimator and the lower-noise
bandwidth setting, which the specification adds as later work, are not built and stand on
`signoff/pending`.

## Set-up and use

The project needs ngspice, the sky130A kit under `PDK_ROOT` (default /opt/pdk), Python 3 with numpy,
scipy, pytest and gdstk, Icarus Verilog (iverilog and vvp) for the real-number model, Magic, netgen and
KLayout for the drawn OTA's checks, GNU make, and the sign-off command `signoff`. `make datasheet`
also needs matplotlib. `signoff` judges every row of the
specification; only a last line SIGNOFF PASS is signed off, and SIGNOFF OPEN means that all that
failed is on `signoff/pending`.

On a fresh machine:

```
make tables modulator     # sizing tables, then the whole modulator at the typical corner
bash .ci/run              # installs the Python packages, builds, runs signoff on every configuration and the tests
```

`make test` is the test command that `.ci/run` calls: it builds the tables and the OTA1 layout, runs
`signoff run` on each configuration in `signoff/`, prints `signoff/pending` and runs the project's own
tests with pytest. `make crossings` runs each block's shortest bench at the crossings of the
specification's ranges, outside CI, and writes doc/crossings.md.

## Layout of the tree

| Path | Content |
|---|---|
| analog/ | one subcircuit per block, and the parents anosdm_int1, anosdm_int2 and anosdm |
| benches/ | ngspice testbenches, one per row group or block check |
| signoff/ | the configurations (anosdm.toml of kind models for the whole design, ota1.toml of kind analog for the drawn first OTA, bias.toml of kind models for the bias block at a crossing of the ranges), their locked limits and the pending list |
| layout/ | the gdstk script of the drawn first OTA (`make layout` writes build/gds/anosdm_ota1.gds, never committed) and the generator of its picture |
| tables/ | gm/ID and delay table generators (`make tables` writes build/tables) |
| model/ | the real-number SystemVerilog model of the modulator and its testbench, run in Icarus |
| analysis/ | Python package that takes a bitstream to its spectrum, SNDR and largest in-band spur |
| tools/ | measurement code used by the benches, and the datasheet's plot generator |
| tests/ | tests of the measurement, loop-gain, noise-referral, crossings, table, analysis and model code and of the layout's centroid check; planted faults in tests/faults |
| crossings/ | the configuration of the crossing corners, run outside CI by `make crossings` |
| doc/ | the datasheet and its plots, design review, the changes to the plan after the first cut, the crossings report and notes on each design failure |
