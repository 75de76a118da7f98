# Where the whole-modulator run spends its time

## What we measured

The modulator_dc deck at typical (dcin +0.5, extracted OTA1, one thread) took 343 CPU-s for
42.4 us, that is 217 clock cycles, with 58,711 time points (270 a cycle) and about 5.8 ms of device
evaluation per point. The model_agreement bench runs the same deck, so 20 of these runs made up about
half of CI's CPU time.

We ran copies of the same deck with one setting changed each (ngspice 45 on this machine, each run
alone on one core):

| Change | CPU-s | Time points | Bitstream mean |
|---|---|---|---|
| none (step limit 1 ns, reltol 1e-3) | 343 | 58,711 | 0.50 |
| step limit 2 ns | 272 | 39,426 | 0.50 |
| step limit 4 ns | 262 | 31,146 | 0.50 |
| no step limit | 504 | 98,150 | 0.50 |
| gear integration, 2 ns | 415 | 63,677 | 0.50 |
| vntol 1e-5 and abstol 1e-10, 2 ns | 265 | 39,442 | 0.50 |
| trtol 20, 2 ns | 174 | 29,257 | 0.50 |
| reltol 3e-3, 2 ns | 169 | 29,001 | 0.50 |
| device bypass, 1 ns | 298 | 58,734 | 0.50 |
| device bypass, 2 ns | 206 | 39,427 | 0.50 |
| device bypass, 3 ns | 206 | 33,776 | 0.50 |

The saved vectors (eleven nodes, and one file of dout) cost nothing that shows. Without a step limit
the run takes more points, not fewer, because long steps across the quiet part of a phase end in
rejected points at the next edge. Beyond 2 ns the step limit saves little, since most points sit on
the edges of the eight clock lines and the decisions.

## Choice

We keep reltol at 1e-3 and take device bypass with a 2 ns step limit. trtol 20 moved the common-mode
levels between cycle 16 and 215 by 21 mV (warmup_drift_mv, against 2 to 6 mV for the others), and
reltol 3e-3 allows about 3 mV of error at a summing node near 0.9 V, so neither was taken although both
are faster.

With the change, the means were 0.00 from the input at -0.5 and +0.5 at typical, slow_cold and
fast_hot (`signoff sim` of modulator_dc at each corner), and the supply current was 0.750, 0.533 and
1.122 mA, as in the clean-clone CI run of commit ae5c249. At typical, where both decks were run, the
common-mode and differential ranges of vcm, the summing nodes, x1 and x2 moved by 7 mV or less.
