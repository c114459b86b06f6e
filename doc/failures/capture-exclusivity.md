# Capture latch set both outputs

The first capture stage of the register cell blocked the other side only through series devices. With BP and BN both high within 0.1 ns of each other at ff_hot, both P and N set (a design-time plain ngspice run, schematic), which drives the two DAC sides in opposite directions from one bit.

Each side was its own bistable latch, and both crossed their trip points before the blocking devices took effect.

A cross-coupled PMOS pair between the two precharged capture nodes now makes the state with both set unstable. A sweep of BP to BN skew from 0 to 0.2 ns at ss_cold and ff_hot set at most one side (schematic, plain ngspice runs outside the benches). When the two arrive within about 0.05 ns of each other neither sets, so the bit reads as an undecided comparison without a flag.
