# Common-mode recovery after the largest step

On the first extraction of the redrawn OTA1 the largest swing of int1_settle settled in 61.4 ns at typical, against the row's 60 ns (`signoff sim signoff/anosdm.toml int1_settle --corner typical`). The schematic, with its devices written as the drawn fingers, gave 49.0 ns on the same bench (`--schematic`).

## What we saw

A copy of the bench's deck with probes inside the third integrator showed the cause. The step kicks the OTA1 output common mode by about 48 mV at 20 ns, and the CMFB loop brings it back with a time constant of 20 to 25 ns (11 mV left at 40 ns, 1.4 mV at 80 ns). The summing nodes' differential voltage has settled to 0.02 mV by 40 ns, but the first-stage and level-shift differential voltages follow the common mode down, and x1 carries a tail of -0.59 mV at 40 ns against a band of 0.32 mV. The schematic shows the same tail at -0.38 mV.

## Attempts

All on the extracted OTA1 at typical, largest-swing settling against 60 ns:

| Change | Settling | Run |
|---|---|---|
| redrawn layout, CMFB tail 80 uA, sinks 102 uA | 61.4 ns | int1_settle |
| sense capacitors 300 fF | 61.8 ns | copy of the deck, extracted netlist edited |
| sense capacitors 400 fF | 63.0 ns | copy of the deck, extracted netlist edited |
| sense capacitors 300 fF and CMFB tail 100 uA | 51.8 ns | copy of the deck, extracted netlist edited |
| CMFB tail 100 uA, sinks 107 uA | 59.3 ns | int1_settle, redrawn layout |
| the same with sense capacitors 300 fF | 60.1 ns | int1_settle, redrawn layout |

The 51.8 ns case leaves the sinks at 102 uA, so the injectors carry 5 uA more than the cascode nodes need and the CMFB pair sits off balance. It was not kept, because that offset moves the output common mode the way that the fast_hot corner already leans (-16.0 mV against the -20 mV row with the sinks re-centred).

## Fix

OTA1's CMFB tail goes from 80 to 100 uA and the sinks from 102 to 107 uA, so the injectors stay at their balance. The sense capacitors stay at 200 fF. The largest swing then settles in 59.3, 50.1 and 35.4 ns at typical, slow_cold and fast_hot, and the common-mode error is +1.4, +14.3 and -16.0 mV (int1_settle and ota1_loop on the extracted layout). The supply current rises by 20 uA.

The margin at typical is 0.7 ns, short of the 54 ns that we aimed for. A faster common-mode loop needs more CMFB current than the supply row leaves, or a smaller common-mode kick from the second stage, and neither was tried.
