# Supply coupling of the model under its fit's resolution

## What failed

The transient fit took the supply terms from two runs of its ten-cycle integrator transient, at
vdd and at vdd + 50 mV. Their difference resolved only reltol over the step, 2.8e-3 per volt, which
puts 20 mV of ripple at -83 dBFS, so a coupling under it could not be told from none. The additive
coupling came from an .ac of the held integrators at 30 kHz, which cannot see the charge that
vdd-high clocks inject, and two modulation terms under the floor entered the model as if resolved
and without their phase.

## Fix

Two clocked runs of both integrators with the bias block, the clock generator, the DAC control and
the comparator go through a fixed pattern of inputs and held decisions: u steps by +-0.5 in pairs
and y alternates. One run has 50 mV of ripple on vdd at 427 kHz, one period in the 12-cycle record,
and the other has the same ripple inverted. Half their difference is odd in the ripple, so the
rectified part of the ripple drops out. A run without ripple beside one with it kept that part and
left three times the scatter.

The per-cycle steps of x1 and x2 are fitted by least squares to the ripple's sine and cosine times
1, u and y at each integrator. That gives magnitude and phase of the additive coupling at each
integrator's input and of the modulation of a1, the DAC charge, b and c. The resolution of a term is
three standard errors from the scatter that the fit leaves, and a term under it enters the model at
the resolution, with the phase that was read. The scatter grows in proportion to the ripple, so a
larger ripple does not resolve more. OTA1's gain modulation stays with ota1_ac's two operating
points: at 97 dB its share of a step is about 1e-5, far under any transient's resolution.

The ripple is read at 427 kHz, not at the 30 kHz of the spur rows. An .ac of the held integrators
from 10 kHz to 1 MHz (typical corner, one mismatch draw) showed the continuous part of the coupling
at the first summing node rising from 3.4e-5 at 30 kHz to 4.0e-5 at 427 kHz, so the fit does not
understate it at 30 kHz. A term whose phase comes from a delay within the cycle is applied at 30 kHz
with the phase read at 427 kHz.

The test plants a switched capacitor that samples vdd beside Cs1, and one beside Cs2, in ideal
integrators. The fit must return each coupling within 10% and at the phase of its sampling instant,
and the same capacitor on the other side must turn the phase by 180 degrees.
