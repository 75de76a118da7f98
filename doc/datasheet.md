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

Every figure in this section comes from one run: `.ci/run` on a clean clone of commit ae5c249
(29 min 43 s wall, 209 CPU-min), which ended SIGNOFF PASS on both configurations. The source column
says what was simulated. "Extracted" is the first OTA's extracted layout (capacitance only) with the
other blocks as schematics with estimated wire loads. A model figure comes from the real-number model,
fitted at that corner from block runs that hold the extracted first OTA.

| Row | Limit | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|---|
| dc_mean, -0.5 and +0.5 of full scale | at most 0.02 | 0.00 | 0.00 | 0.00 | transistors, extracted OTA1 |
| dc_mean_mismatch, 4 samples | at most 0.02 | 0.00 to 0.01 | not run | not run | transistors, extracted OTA1 |
| supply_current | at most 1.0 mA | 0.750 mA | 0.533 mA, not bounded | 1.122 mA, not bounded | transistors, extracted OTA1 |
| ota1_dc_gain | at least 62 dB | 97.3 dB | 96.1 dB | 96.8 dB | extracted |
| ota1_phase_margin | at least 55 deg | 76.6 deg | 89.7 deg | 69.9 deg | extracted |
| ota1_cm_phase_margin | at least 45 deg | 85.4 deg | 86.4 deg | 83.9 deg | extracted |
| int1_settling, 0.05% | at most 60 ns | 29.9 ns | 41.3 ns | 16.6 ns | extracted OTA1 |
| ota2_phase_margin | at least 55 deg | 84.3 deg | 95.1 deg | 78.8 deg | schematic |
| ota2_cm_phase_margin | at least 45 deg | 85.0 deg | 85.1 deg | 84.1 deg | schematic |
| bias_supply | at most 2% | 0.41% | 0.46% | 1.00% | schematic |
| bias_startup, 1 us ramp | at most 10 us | 0.67 us | 0.86 us | 0.00 us | schematic |
| model_sndr, -6 dBFS at 9.92 kHz | at least 72 dB | 73.5 dB | 74.0 dB | 73.1 dB | model |
| model_agreement, -0.5 and +0.5 | at most 0.02 | 0.00 | 0.00 | 0.00 | model and transistors |
| supply_spur (stretch), 20 mV at 30 kHz | at most -80 dBFS | -90.0 dBFS | -89.6 dBFS | -88.3 dBFS | model |
| supply_spur_mismatch (stretch), 4 samples | at most -80 dBFS | -89.8 to -93.0 dBFS | not run | not run | model |
| input_noise (stretch), 470 Hz to 40 kHz | at most 40 uV | 18.7 uV | 18.0 uV | 21.4 uV | estimate from .noise, extracted OTA1 |
| input_offset (stretch), mean +- 3 sigma, 16 samples | reported | -4.6 to +3.8 mV | not run | not run | extracted OTA1 |

The model bench prints more figures than its rows judge:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| worst SNDR over the 15 bins from 8.8 to 11.0 kHz | 72.7 dB | 72.2 dB | 72.4 dB |
| largest in-band spur without ripple | -88.0 dBFS | -90.8 dBFS | -85.2 dBFS |
| level at the ripple's bin (30 kHz) | -96.2 dBFS | -101.6 dBFS | -98.1 dBFS |
| largest sideband of the signal at 30 kHz +- 9.92 kHz | -92.2 dBFS | -94.3 dBFS | -88.3 dBFS |

With ripple, the largest in-band spur lies between 38 and 40 kHz at each corner, where the shaped
quantization noise is highest in the band, and it is within 1.2 dB of the largest spur of the same
tone without ripple. The ripple's own bin stays 6 to 12 dB below it, and the signal's sidebands up to
5 dB below. The supply_spur figures are therefore set by the modulator's own noise near the band edge,
and they bound the ripple's spur rather than measure it. input_noise is an
estimate from .noise of each phase, because ngspice has no periodic noise analysis, and the model's
noise is drawn from the same estimate.

The project's own rows hold at every corner as well, among them the first integrator's largest swing
(59.2, 50.5 and 19.4 ns against 60 ns), a1 within 0.22% and g within 0.18% of the kit's capacitor
equation, the hold-phase margins of both OTAs, the clock gaps, the quantizer and the DAC control.

## Curves

The spectrum of the model at -6 dBFS on bin 127 of 65536 (9.92 kHz), typical corner. The shaped
quantization noise rises at 40 dB per decade above the two resonator zeros near 25 kHz.

![Model output spectrum](datasheet/spectrum.png)

SNDR against input amplitude, model at the typical corner. The loop overloads above -3 dBFS.

![SNDR against amplitude](datasheet/sndr_amplitude.png)

SNDR over the 15 odd bins from 113 to 141 (8.8 to 11.0 kHz) at each corner. The spread of about 1 dB
comes from the single-bit loop's quantization noise, which the ideal loop shows as well (72.7 to
74.2 dB), so the margin to 72 dB at the worst bin is small at every corner.

![SNDR over the input bins](datasheet/sndr_bins.png)

The in-band spur against ripple frequency, 20 mV peak on vdd with the -6 dBFS signal present, for
the typical fit and two mismatch-sample fits. The largest in-band spur stays at the level that the
record shows with no ripple (grey line), which is shaped quantization noise near the band edge, and
the level at the ripple's own bin stays within a few decibels of the same bins without ripple. At this
ripple level the model's supply coupling is below what a 65536-point record resolves.

![Supply ripple spur](datasheet/ripple_spur.png)

The return ratio of the first OTA in its integrating configuration, on its extracted layout, at each
corner.

![First OTA loop gain](datasheet/ota1_loop_gain.png)

The first OTA's layout, 126.4 by 120.9 um.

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
| additive supply coupling at the input of each integrator | an .ac at 30 kHz from vdd through the bias block and both held integrators |
| modulation of a1, of the DAC charge and of OTA1's gain by vdd | the transient and ota1_ac at vdd and vdd + 50 mV |

The model leaves out the summing-node parasitic in the finite-gain terms, the spectral shape of the
1/f noise (its in-band power is kept), comparator noise, and the movement of the clock edges with the
supply. The supply modulation terms of the transient fit lie below its resolution of 2.8e-3 per volt
(reltol over a 50 mV step), so they are not resolved, and the spur figures carry them as they were read.

## Open items

No row of the specification is open. The sinc3 decimator and the lower-noise bandwidth setting that the
specification adds as later work are not built, and they stand on `signoff/pending`.
