# Comparator hysteresis from the SR latch load

The first cut of anosdm_comparator drove the NAND SR latch straight from the StrongARM output nodes. In comparator_decide at the typical corner, q never left its initial state for inputs of 1 mV or 100 uV and only followed the full-scale cycles.

The cause was a load that depends on the held state. The NAND whose other input is high has its lower NMOS on, so the gate of its upper NMOS sees the channel, while the other NAND's stack is cut off and its internal node floats high. The output node driving the held-low side therefore had less capacitance, fell first and repeated the old decision. The hysteresis was larger than 1 mV.

We placed one inverter on each StrongARM output and a second inverter before the latch, so each output node sees the gate of an inverter whose load never depends on q. The first inverter has a low trip point so that the common-mode dip of both nodes at the start of evaluation does not set both latch inputs. After the fix comparator_decide gives no wrong decisions at the three corners, with decide_ns 2.37 at slow_cold (schematic).
