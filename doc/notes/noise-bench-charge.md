# Noise bench under-read kT/C

## What failed

The noise bench read 18.7 uV in band at the typical corner in the CI run of ae5c249, where the design
review (Review of the built modulator, B7) estimated 20.1 to 21.6 uV from the netlist. The sampling phase was fed from a noiseless 50 ohm source inside the
sampling loop, which leaves the switches R/(R + 50) of kT/C. The integrating phase read the
summing-node voltage, which the OTA holds, so the noise of the reference and top-plate switches that
moves charge through Cs1 was not seen, and its integral stopped at 1 GHz, near the pole of the
switches with Cs1.

## Fix

Both phases now read charge. A 0 V source on the far side of the closed top-plate switch carries
the charge that the top plate gives (ph2) or keeps (ph1), and a noiseless current-controlled source
copies its current into a 1 pF read-out capacitor. The charge divided by Cs1 is the input-referred
noise. ph1 is fed by an ideal source, so only the switches sit in the sampling loop, and the white
noise is integrated to 1 THz.

With the kit's switches the ph1 figure lies a little under kT (Cs1 + Ct), since their noise at zero
drain-source voltage is somewhat under 4kT/R. The read-out on the far side of the closed switch
counts the switch's whole channel with the top plate, a little more than the share that reaches the
summing node when the switch opens, so the ph2 figure errs high.

The test runs the bench's own deck on ideal 100 ohm switches and a noiseless amplifier. Both
phases must give kT (Cs1 + Ct) within 2%, and a 50 ohm noiseless source in the sampling loop reads
18% low and fails.
