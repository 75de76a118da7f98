# anosdm datasheet

anosdm is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator on
SKY130 (sky130A). It is the telemetry ADC of a power-management chip. It samples at 5.12 MHz and
converts a 40 kHz band (OSR 64) into a bitstream, which a decimation filter outside this IP turns into
words. It sits beside buck converters, so every bias current, the common mode and the references are
kept independent of the supply.

The loop is the Boser-Wooley second-order loop with a small resonator that moves the two
noise-transfer zeros from DC to about 25 kHz. In units of the 0.8 V differential reference:

    x2[n] = x2[n-1] + b x1[n-1] - c y[n-1]
    y[n]  = sign(x2[n])
    x1[n] = x1[n-1] + a1 (u[n] - y[n-1]) - g x2[n]

with a1 = 0.4, b = 0.625, c = 0.5 and g = 1.44e-3 by design. Both integrators use a two-stage OTA
with a switched-capacitor level shift, compensation at the first stage's cascode nodes and
switched-capacitor common-mode feedback. The first OTA is drawn; the other blocks are schematics.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, common mode 0.8 V, full scale 0.8 V differential |
| refp, refn | input | references, 1.2 V and 0.4 V |
| clk | input | 5.12 MHz clock, ph1 while high and ph2 while low |
| dout | output | bitstream, high for +1, new decision at each falling edge of clk |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 105 C |
| Sampling clock | 5.12 MHz, 50% duty cycle |
| Signal band | 470 Hz to 40 kHz (the band of the SNDR figures) |
| Full scale (0 dBFS) | a sine of 0.8 V peak differential |
| Input and reference common mode | 0.8 V |

The corners judged in CI are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and
capacitors high) and fast_hot (ff, 1.98 V, 105 C, resistors and capacitors low). Every table below
gives them in that order. Rows with mismatch samples run at typical only, as the specification sets them.

## Performance

Every figure in this section comes from one run: `.ci/run` on a clean clone of commit d3b6ca3
(1 h 25 min wall, 607 CPU-min on 8 cores), which ended SIGNOFF PASS on ota1 and bias and SIGNOFF OPEN
on anosdm. The
source column says what was simulated. "Extracted" is the first OTA's extracted layout (capacitance
only) with the other blocks as schematics with estimated wire loads. A model figure comes from the
real-number model, fitted at that corner from block runs that hold the extracted first OTA.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| dc_mean, -0.5 and +0.5 of full scale | at most 0.02 | 0.00 | 0.00 | 0.00 | transistors, extracted OTA1 |
| dc_mean_mismatch, 4 samples | at most 0.02 | 0.00 to 0.01 | not run | not run | transistors, extracted OTA1 |
| supply_current | at most 1.0 mA | 0.948 mA | not run | not run | transistors, extracted OTA1 |
| ota1_dc_gain | at least 62 dB | 89.3 dB | 87.5 dB | 89.0 dB | extracted |
| ota1_phase_margin | at least 55 deg | 81.0 deg | 85.1 deg | 79.8 deg | extracted |
| ota1_cm_phase_margin | at least 45 deg | 87.0 deg | 86.1 deg | 87.1 deg | extracted |
| int1_settling, 0.05% | at most 60 ns | 35.5 ns | 44.3 ns | 23.1 ns | extracted OTA1 |
| ota2_phase_margin | at least 55 deg | 86.1 deg | 92.3 deg | 84.7 deg | schematic |
| ota2_cm_phase_margin | at least 45 deg | 84.7 deg | 83.8 deg | 84.5 deg | schematic |
| bias_supply | at most 2% | 0.37% | 0.49% | 0.32% | schematic |
| bias_startup, 1 us ramp | at most 10 us | 1.23 us | 0.26 us | 1.93 us | schematic |
| model_sndr, -6 dBFS at 9.92 kHz, worst of 8 seeds | at least 72 dB | 72.76 dB | 72.35 dB | 71.94 dB, unmet | model |
| model_agreement, -0.5 and +0.5 | at most 0.02 | 0.00 | 0.00 | 0.00 | model and transistors |
| supply_spur (stretch), 20 mV at 30 kHz | at most -80 dBFS | -89.1 dBFS | -90.2 dBFS | -86.9 dBFS | model |
| supply_spur_mismatch (stretch), 4 samples | at most -80 dBFS | -89.3 to -90.5 dBFS | not run | not run | model |
| input_noise (stretch), 470 Hz to 40 kHz | at most 40 uV | 23.6 uV | 16.5 uV | 29.1 uV | estimate from .noise, extracted OTA1 |
| input_offset (stretch), mean +- 3 sigma, 16 samples | reported | -6.1 to +4.7 mV | not run | not run | extracted OTA1 |

bias_supply at ss and 105 C with the passives low, the crossing where the bias core's cascodes have the
least headroom, reads 0.38% in the same run (bias_supply_crossing in signoff/bias.toml, schematic).

model_sndr is unmet at fast_hot by 0.06 dB in the worst of its eight noise seeds, which span 71.94 to
73.32 dB there (mean 72.50 dB). Fits that differ by under 0.5% move single seeds by up to 0.5 dB. It
stands on `signoff/pending`.

The model bench prints more figures than its rows judge:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| largest in-band spur without ripple | -89.7 dBFS | -87.5 dBFS | -89.1 dBFS |
| largest in-band spur with ripple (supply_spur) | -89.1 dBFS at 39.8 kHz | -90.2 dBFS at 38.4 kHz | -86.9 dBFS at 39.0 kHz |
| level at the ripple's bin (30 kHz) | -101.0 dBFS | -100.7 dBFS | -94.0 dBFS |
| largest sideband of the signal at 30 kHz +- 9.92 kHz | -88.9 dBFS | -98.1 dBFS | -91.6 dBFS |

With ripple, the largest in-band spur lies between 38.4 and 39.8 kHz at every corner, near the band
edge where the shaped quantization noise is highest. It is 0.7 dB above the largest spur of the record
without ripple at typical, 2.8 dB below it at slow_cold and 2.2 dB above it at fast_hot. The ripple's
own bin stays 7 to 12 dB below the largest spur. input_noise is an estimate from .noise of each
phase, because ngspice has no periodic noise analysis, and the model's noise is drawn from the same
estimate.

The project's own rows hold at every corner as well, among them the first integrator's largest swing
(59.2, 50.3 and 33.1 ns against 60 ns), a1 within 0.45% and g within 0.47% of the kit's capacitor
equation, OTA1's output common-mode error (+1.4, +14.3 and -16.0 mV against +-20 mV), the hold-phase
margins of both OTAs, the clock gaps, the quantizer and the DAC control. The held first integrator's
differential error per volt of 30 kHz ripple is 3.5e-8 on vdd and 3.0e-7 on vss (extracted OTA1,
typical, no mismatch, at most 4e-4).

## Curves

The spectrum of the model at -6 dBFS on bin 127 of 65536 (9.92 kHz), typical corner. The shaped
quantization noise rises at 40 dB per decade above the two resonator zeros near 25 kHz.

![Model output spectrum](datasheet/spectrum.png)

SNDR against input amplitude, model at the typical corner. The loop overloads above -3 dBFS.

![SNDR against amplitude](datasheet/sndr_amplitude.png)

SNDR over the 15 odd bins from 113 to 141 (8.8 to 11.0 kHz) at each corner, one noise seed. The worst
bins are 72.47 dB at typical, 72.26 dB at slow_cold and 72.46 dB at fast_hot. The spread of about
1.5 dB comes from the single-bit loop's quantization noise, which the ideal loop shows as well (72.7 to
74.2 dB), so the margin to 72 dB at the worst bin is small at every corner.

![SNDR over the input bins](datasheet/sndr_bins.png)

The in-band spur against ripple frequency, 20 mV peak on vdd with the -6 dBFS signal present, for
the typical fit and two mismatch-sample fits. The largest in-band spur stays within 3.2 dB of the
level that the record shows with no ripple (grey line, -89.7 dBFS), which is shaped quantization noise
near the band edge. It rises to -86.5 dBFS with the first mismatch fit at 11.7 kHz of ripple, and the
level at the ripple's own bin reaches -90.3 dBFS. Every point stays under the -80 dBFS limit.

![Supply ripple spur](datasheet/ripple_spur.png)

The return ratio of the first OTA in its integrating configuration, on its extracted layout, at each
corner.

![First OTA loop gain](datasheet/ota1_loop_gain.png)

The first OTA's layout, 147.4 by 246.2 um. The two capacitor quads with their dummy rings are above and
below the transistor core, and Cc sits at each side.

![First OTA layout](anosdm_ota1_layout.png)

The plots are generated by `make datasheet` (tools/datasheet_plots.py), which runs the model bench at
each corner and with two mismatch samples, and ota1_loop at each corner, through `signoff sim`. They
were made from the same model and benches as the CI run above and read the same SNDR at bin 127 and
the same phase margins at each corner.

## Real-number model

The model (model/anosdm_model.sv) is SystemVerilog with real numbers, run in Icarus. It updates its two
states once per clock cycle, in the order of the circuit's phases, and takes every coefficient from a
fit file that the model bench writes from block simulations at the same corner:

| Term | Source run |
|---|---|
| a1, the DAC coefficient, b, c, g with its sign, first-integrator offset | a 10-cycle transient of both integrators with their OTAs, the bias block, the clock generator and the DAC control, decisions held |
| settling time constant, slew rate and window of each integrator | the 0.48 V input step and the DAC step of the same transient |
| gain against output swing and clipping level of each OTA | ota1_ac and ota2_ac |
| comparator offset and hysteresis | a clocked bisection on the comparator |
| input-referred noise (kT/C of both phases, sampled OTA noise, 1/f) | noise, with the same referral as input_noise |
| additive supply coupling at each integrator's input, modulation of a1, the DAC charge, b and c by vdd | two clocked runs of both integrators with 50 mV of ripple at 427 kHz on vdd, of opposite sign, fitted for magnitude and phase |
| modulation of OTA1's gain by vdd | ota1_ac at vdd and vdd + 50 mV |

The model leaves out the summing-node parasitic in the finite-gain terms, the spectral shape of the
1/f noise (its in-band power is kept), comparator noise, and the movement of the clock edges with the
supply. The supply terms come from two clocked runs with ripple of opposite sign on vdd, fitted for
magnitude and phase. A term under its resolution (three standard errors of the fit) enters the model
at the resolution, as the worst case, and the bench prints it as unresolved.

## Open items

model_sndr is unmet at fast_hot (71.94 dB against 72 dB, worst of eight seeds), and the planted fault
that it judges is open with it. The sinc3 decimator and the lower-noise bandwidth setting that the
specification adds as later work are not built. All of these stand on `signoff/pending`.
