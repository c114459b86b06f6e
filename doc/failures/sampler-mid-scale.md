# Sampler slow at mid-scale

The sampler's gates were sized at the ends of the input range, the NMOS near 0.5 V and the PMOS near 1.3 V. The sampler bench stepped only between the two extremes, where one device is always strong, so its settling error read 0 LSB at every corner.

A transmission gate is weakest at mid-scale, where neither device has much gate drive. With steps from each extreme to 0 V and to ±0.4 V added to the bench, a step from +0.8 V to 0 V left 0.36 LSB at the end of a 45 ns sampling phase at ss_cold (a design-time `signoff sim` run, schematic), against the project's limit of 0.25 LSB.

Both gates are now 1.5 times wider, the NMOS 6 um and the PMOS 24 um, and both clock inverters are twice as wide to drive them. The same bench gives 0.019 LSB for the step to 0 V at ss_cold, and every step is within 1/4 LSB after at most 33 ns (a design-time `signoff sim` run, schematic). The gates' charge injection grows with them, to a pedestal of 3.3 LSB at full scale. It is proportional to the input, a gain error of 0.2% that the gain fit removes.
