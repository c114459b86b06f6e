# Ready buffers could not trip high enough

The ready detector's buffers must trip above 0.7 VDD, so that the common level that both comparator outputs pass through while the latch is still balanced never reads as a decision. They were first plain skewed inverters, and no skew brought the rising trip to 0.7 VDD at ss and -40 C.

A skewed inverter's trip point is set by the ratio of its NMOS and PMOS currents near the thresholds, and at the cold slow corner the PMOS threshold leaves too little room above the trip.

Each buffer is now a half Schmitt trigger. A weak NMOS at the bottom of the stack fights a feedback device from VDD, which lifts the rising trip to 0.83 to 0.85 VDD at every corner (a design-time `signoff sim` run, schematic).
